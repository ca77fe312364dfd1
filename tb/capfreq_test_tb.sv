// Self-checking bench of the test counter around the converter's model period
`timescale 1ns / 1ps

module capfreq_test_tb;

    // period of the model at 5 pF with nominal parameters, set by the bench's runner
    parameter real NOMINAL_NS = 3000.0;

    localparam real CLOCK_NS = 100.0;
    localparam int PERIODS = 16;
    localparam int TIMEOUT = 4095;
    localparam int NOMINAL_COUNT = int'(PERIODS * NOMINAL_NS / CLOCK_NS);

    // pass window of +-3 %, widened by the one count that the gate's synchroniser can add or lose
    localparam logic [10:0] LOW = 11'(int'($floor(0.97 * PERIODS * NOMINAL_NS / CLOCK_NS)));
    localparam logic [10:0] HIGH = 11'(int'($ceil(1.03 * PERIODS * NOMINAL_NS / CLOCK_NS)));

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        osc = 1'b0;
    logic [10:0] window_low = LOW;
    logic [10:0] window_high = HIGH;
    logic [10:0] count;
    logic        done, pass;

    capfreq_test dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // Oscillator: a square wave at period_ns, or flat while running is low. Its edges keep an offset
    // from the clock's grid, so that no edge meets a clock edge and every count is exact.
    real period_ns = NOMINAL_NS;
    bit  running = 1'b1;

    initial #12.345 forever begin
        if (running) #(period_ns / 2) osc = ~osc;
        else begin
            osc = 1'b0;
            #(CLOCK_NS);
        end
    end

    int failures = 0;
    int cases = 0;

    task automatic check(input bit condition, input string name, input string detail);
        cases++;
        if (!condition) begin
            failures++;
            $display("miss: %s (%s)", name, detail);
        end
    endtask

    task automatic wait_done(output bit finished, input real limit_ns);
        real deadline;
        deadline = $realtime + limit_ns;
        finished = 1'b0;
        while (!finished && $realtime < deadline) begin
            @(posedge clk);
            finished = done;
        end
    endtask

    task automatic release_start();
        @(negedge clk) start = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    // one measurement from start to done; checks pass and, where expected is positive, the count
    task automatic measure(input string name, input real period, input bit expect_pass, input int expected);
        bit finished;
        period_ns = period;
        #(3 * period);
        @(negedge clk) start = 1'b1;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        check(finished, name, "done never rose");
        check(pass === expect_pass, name, $sformatf("pass %b, count %0d", pass, count));
        if (expected > 0)
            check(count >= expected - 1 && count <= expected + 1, name,
                  $sformatf("count %0d, expected %0d", count, expected));
        release_start();
        check(done === 1'b0 && pass === 1'b0, name, "done or pass held after start fell");
    endtask

    function automatic int counts(input real period);
        return int'(PERIODS * period / CLOCK_NS);
    endfunction

    bit finished;
    real rose_at;

    initial begin
        // reset
        #(CLOCK_NS);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // nominal and offsets: inside +-3 % pass, 10 % off fail
        measure("nominal", NOMINAL_NS, 1'b1, NOMINAL_COUNT);
        measure("plus_3pct", NOMINAL_NS * 1.03, 1'b1, counts(NOMINAL_NS * 1.03));
        measure("minus_3pct", NOMINAL_NS * 0.97, 1'b1, counts(NOMINAL_NS * 0.97));
        measure("plus_10pct", NOMINAL_NS * 1.10, 1'b0, counts(NOMINAL_NS * 1.10));
        measure("minus_10pct", NOMINAL_NS * 0.90, 1'b0, counts(NOMINAL_NS * 0.90));

        // a start pulse of one clock begins nothing and leaves nothing behind
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_done(finished, 30 * NOMINAL_NS);
        check(!finished && count == 0 && pass == 1'b0, "one_clock_start", "a one-clock start gave a result");
        measure("after_one_clock_start", NOMINAL_NS, 1'b1, NOMINAL_COUNT);

        // start raised in the middle of a period
        @(posedge osc);
        #(0.4 * NOMINAL_NS);
        measure("start_mid_period", NOMINAL_NS, 1'b1, NOMINAL_COUNT);

        // a one-clock low on start after done begins a fresh measurement, on a good die
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        @(negedge clk) start = 1'b0;
        @(negedge clk) start = 1'b1;
        check(done === 1'b0, "restart_good_die", "done still high after start fell");
        rose_at = $realtime;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        check(finished && pass === 1'b1 && count >= NOMINAL_COUNT - 1 && count <= NOMINAL_COUNT + 1,
              "restart_good_die", $sformatf("done %b, pass %b, count %0d", finished, pass, count));
        check($realtime - rose_at >= (2 + PERIODS) * NOMINAL_NS, "restart_good_die",
              $sformatf("done after %0.0f ns, shorter than a whole measurement", $realtime - rose_at));
        release_start();

        // the same on a 23 us die, which times out with its gate still open
        period_ns = 23000.0;
        #(3 * period_ns);
        @(negedge clk) start = 1'b1;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "slow_die", $sformatf("done %b, pass %b", finished, pass));
        @(negedge clk) start = 1'b0;
        @(negedge clk) start = 1'b1;
        rose_at = $realtime;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "restart_slow_die", $sformatf("done %b, pass %b, count %0d",
              finished, pass, count));
        check($realtime - rose_at >= (TIMEOUT - 2) * CLOCK_NS, "restart_slow_die",
              $sformatf("done after %0.0f ns, before the time-out", $realtime - rose_at));
        release_start();

        // a flat oscillator ends by the time-out
        running = 1'b0;
        #(CLOCK_NS);
        @(negedge clk) start = 1'b1;
        wait_done(finished, (TIMEOUT + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "flat_oscillator", $sformatf("done %b, pass %b", finished, pass));
        release_start();
        running = 1'b1;

        // a slow die saturates the counter and fails even with the widest window
        window_low = 11'd0;
        window_high = 11'h7ff;
        measure("saturated", 14000.0, 1'b0, 2047);

        // a fast die (a shorted sensor) counts low
        window_low = LOW;
        window_high = HIGH;
        measure("fast_die", 300.0, 1'b0, counts(300.0));

        // Counts exactly at the window's bounds pass. The period is a whole number of clocks and its
        // edges fall between clock edges, so the count is exact.
        window_low = 11'(NOMINAL_COUNT);
        window_high = 11'(NOMINAL_COUNT);
        measure("count_at_both_bounds", NOMINAL_NS, 1'b1, NOMINAL_COUNT);
        window_low = 11'(NOMINAL_COUNT + 1);
        window_high = 11'h7ff;
        measure("count_below_low_bound", NOMINAL_NS, 1'b0, NOMINAL_COUNT);
        window_low = 11'd0;
        window_high = 11'(NOMINAL_COUNT - 1);
        measure("count_above_high_bound", NOMINAL_NS, 1'b0, NOMINAL_COUNT);
        window_low = LOW;
        window_high = HIGH;

        // reset in the middle of a measurement
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        #(8 * NOMINAL_NS);
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(done === 1'b0 && pass === 1'b0 && count === 11'd0, "reset_mid_measurement",
              $sformatf("done %b, pass %b, count %0d under reset", done, pass, count));
        @(negedge clk) start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        measure("after_reset", NOMINAL_NS, 1'b1, NOMINAL_COUNT);

        $display("window = %0d to %0d, nominal count %0d, %0d checks", LOW, HIGH, NOMINAL_COUNT, cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
