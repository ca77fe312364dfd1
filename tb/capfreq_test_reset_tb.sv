// Reset test of the test counter: outputs that are unknown once reset has acted
`timescale 1ns / 1ps

module capfreq_test_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        osc = 1'b0;
    logic [3:0]  periods_log2 = 4'd4;
    logic [17:0] window_low = 18'd465;
    logic [17:0] window_high = 18'd495;
    logic [17:0] count;
    logic        done, pass;

    capfreq_test dut (.*);

    function automatic int unknown();
        return int'($isunknown(count)) + int'($isunknown(done)) + int'($isunknown(pass));
    endfunction

    int at_start, under_reset, after_release;

    initial begin
        // Reset with no clock edge yet: the outputs must be known from the asynchronous reset alone.
        #10 at_start = unknown();
        rst_n = 1'b0;
        #10 under_reset = unknown();

        // clocks under reset, then the synchronous release
        repeat (4) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
        rst_n = 1'b1;
        repeat (4) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
        after_release = unknown();

        $display("unknown before reset = %0d", at_start);
        $display("unknown under reset = %0d, after release = %0d", under_reset, after_release);
        $display("unknown_outputs = %0d", under_reset > after_release ? under_reset : after_release);
        $finish;
    end

endmodule
