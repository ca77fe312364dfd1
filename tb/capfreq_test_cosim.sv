// Test counter for ngspice's d_cosim: one input vector and one output vector, most significant bit first
`timescale 1ns / 1ps

module capfreq_test_cosim (
    input  logic [25:0] inputs,
    output logic [13:0] outputs
);

    logic [10:0] count;
    logic        done, pass;

    capfreq_test dut (
        .clk(inputs[25]),
        .rst_n(inputs[24]),
        .start(inputs[23]),
        .osc(inputs[22]),
        .window_low(inputs[21:11]),
        .window_high(inputs[10:0]),
        .count(count),
        .done(done),
        .pass(pass)
    );

    // the oscillator-side gate is brought out so that the bench can find the periods it counted
    assign outputs = {count, done, pass, dut.gate};

endmodule
