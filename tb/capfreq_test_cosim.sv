// Test counter for ngspice's d_cosim: ports taken in the order declared, most significant bit first
`timescale 1ns / 1ps

// The Icarus shim keeps at most 32 bits of a port, so the 40 input bits come in as three ports.
module capfreq_test_cosim (
    input  logic [3:0]  controls,
    input  logic [17:0] window_low,
    input  logic [17:0] window_high,
    output logic [20:0] outputs
);

    logic [17:0] count;
    logic        done, pass;

    // production test: 16 periods
    capfreq_test dut (
        .clk(controls[3]),
        .rst_n(controls[2]),
        .start(controls[1]),
        .osc(controls[0]),
        .periods_log2(4'd4),
        .window_low(window_low),
        .window_high(window_high),
        .count(count),
        .done(done),
        .pass(pass)
    );

    // the oscillator-side gate is brought out so that the bench can find the periods it counted
    assign outputs = {count, done, pass, dut.gate};

endmodule
