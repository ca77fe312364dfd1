// Self-checking bench of the test counter around the converter's model period
`timescale 1ns / 1ps

module capfreq_test_tb;

    // period of the model at 5 pF with nominal parameters, set by the bench's runner
    parameter real NOMINAL_NS = 3000.0;

    localparam real CLOCK_NS = 100.0;
    localparam int WIDTH = 18;
    localparam logic [WIDTH-1:0] FULL = '1;
    localparam int SHORT = 4;
    localparam int LONG = 12;

    // a 10 pF sensor at ss_cold
    localparam real SLOW_COLD_NS = 6200.0;

    logic             clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             start = 1'b0;
    logic             osc = 1'b0;
    logic [3:0]       periods_log2 = 4'(SHORT);
    logic [WIDTH-1:0] window_low;
    logic [WIDTH-1:0] window_high;
    logic [WIDTH-1:0] count;
    logic             done, pass;

    capfreq_test dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // Oscillator: a square wave at period_ns, or flat while running is low. Its edges keep an offset
    // from the clock's grid, so that no edge meets a clock edge and every count is exact. With
    // trim_every set, every such period is trim_ns shorter, so that any trim_every periods in a row
    // add up to the same whole number of clocks. While settling is above zero, each period is
    // settling_ns longer, as after a select change.
    real period_ns = NOMINAL_NS;
    bit  running = 1'b1;
    int  trim_every = 0;
    real trim_ns = 0.0;
    int  cycles = 0;
    int  settling = 0;
    real settling_ns = 0.0;

    initial #12.345 forever begin
        if (running) begin
            #(period_ns / 2 + (settling > 0 ? settling_ns : 0.0)) osc = 1'b1;
            cycles++;
            if (settling > 0) settling--;
            #(period_ns / 2 - (trim_every > 0 && cycles % trim_every == 0 ? trim_ns : 0.0)) osc = 1'b0;
        end else begin
            osc = 1'b0;
            #(CLOCK_NS);
        end
    end

    function automatic int periods(input int length);
        return 1 << length;
    endfunction

    function automatic int timeout_clocks(input int length);
        return (1 << (length + 8)) - 1;
    endfunction

    function automatic int counts(input real period, input int length);
        return int'(periods(length) * period / CLOCK_NS);
    endfunction

    // pass window of +-3 %, widened by the one count that the gate's synchroniser can add or lose
    function automatic logic [WIDTH-1:0] low_bound(input real period, input int length);
        return WIDTH'(int'($floor(0.97 * periods(length) * period / CLOCK_NS)));
    endfunction

    function automatic logic [WIDTH-1:0] high_bound(input real period, input int length);
        return WIDTH'(int'($ceil(1.03 * periods(length) * period / CLOCK_NS)));
    endfunction

    task automatic set_window(input real period, input int length);
        window_low = low_bound(period, length);
        window_high = high_bound(period, length);
    endtask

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

    // One measurement from start to done at the present length. It checks pass and, where expected is
    // positive, the count within tolerance, and leaves the time from start to done in took_ns.
    real took_ns;

    task automatic measure(input string name, input real period, input bit expect_pass, input int expected,
                           input int tolerance = 1);
        bit finished;
        real rose;
        period_ns = period;
        #(3 * period);
        @(negedge clk) start = 1'b1;
        rose = $realtime;
        wait_done(finished, (timeout_clocks(periods_log2) + 10) * CLOCK_NS);
        took_ns = $realtime - rose;
        check(finished, name, "done never rose");
        check(pass === expect_pass, name, $sformatf("pass %b, count %0d", pass, count));
        if (expected > 0)
            check(count >= expected - tolerance && count <= expected + tolerance, name,
                  $sformatf("count %0d, expected %0d", count, expected));
        release_start();
        check(done === 1'b0 && pass === 1'b0, name, "done or pass held after start fell");
    endtask

    bit finished;
    real rose_at;

    initial begin
        // reset
        set_window(NOMINAL_NS, SHORT);
        #(CLOCK_NS);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // 16 periods, nominal and offsets: inside +-3 % pass, 10 % off fail
        measure("nominal", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));
        measure("plus_3pct", NOMINAL_NS * 1.03, 1'b1, counts(NOMINAL_NS * 1.03, SHORT));
        measure("minus_3pct", NOMINAL_NS * 0.97, 1'b1, counts(NOMINAL_NS * 0.97, SHORT));
        measure("plus_10pct", NOMINAL_NS * 1.10, 1'b0, counts(NOMINAL_NS * 1.10, SHORT));
        measure("minus_10pct", NOMINAL_NS * 0.90, 1'b0, counts(NOMINAL_NS * 0.90, SHORT));

        // a start pulse of one clock begins nothing and leaves nothing behind
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_done(finished, 30 * NOMINAL_NS);
        check(!finished && count == 0 && pass == 1'b0, "one_clock_start", "a one-clock start gave a result");
        measure("after_one_clock_start", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));

        // start raised in the middle of a period
        @(posedge osc);
        #(0.4 * NOMINAL_NS);
        measure("start_mid_period", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));

        // a one-clock low on start after done begins a fresh measurement, on a good die
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        @(negedge clk) start = 1'b0;
        @(negedge clk) start = 1'b1;
        check(done === 1'b0, "restart_good_die", "done still high after start fell");
        rose_at = $realtime;
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        check(finished && pass === 1'b1 && count >= counts(NOMINAL_NS, SHORT) - 1
              && count <= counts(NOMINAL_NS, SHORT) + 1,
              "restart_good_die", $sformatf("done %b, pass %b, count %0d", finished, pass, count));
        check($realtime - rose_at >= (2 + periods(SHORT)) * NOMINAL_NS, "restart_good_die",
              $sformatf("done after %0.0f ns, shorter than a whole measurement", $realtime - rose_at));
        release_start();

        // the same on a 23 us die, which times out with its gate still open
        period_ns = 23000.0;
        #(3 * period_ns);
        @(negedge clk) start = 1'b1;
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "slow_die", $sformatf("done %b, pass %b", finished, pass));
        @(negedge clk) start = 1'b0;
        @(negedge clk) start = 1'b1;
        rose_at = $realtime;
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "restart_slow_die", $sformatf("done %b, pass %b, count %0d",
              finished, pass, count));
        check($realtime - rose_at >= (timeout_clocks(SHORT) - 2) * CLOCK_NS, "restart_slow_die",
              $sformatf("done after %0.0f ns, before the time-out", $realtime - rose_at));
        release_start();

        // a flat oscillator ends by the time-out of 4095 clocks
        running = 1'b0;
        #(CLOCK_NS);
        @(negedge clk) start = 1'b1;
        rose_at = $realtime;
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        check(finished && pass === 1'b0, "flat_oscillator", $sformatf("done %b, pass %b", finished, pass));
        check($realtime - rose_at >= (timeout_clocks(SHORT) - 2) * CLOCK_NS, "flat_oscillator",
              $sformatf("done after %0.0f ns, before the time-out", $realtime - rose_at));
        release_start();
        running = 1'b1;

        // Sixteen periods cannot reach the 18-bit limit before the time-out, so this slow die runs at
        // 2048 periods. It saturates the counter and fails even with the widest window.
        periods_log2 = 4'd11;
        window_low = '0;
        window_high = FULL;
        measure("saturated", 14000.0, 1'b0, FULL);
        periods_log2 = 4'(SHORT);

        // a fast die (a shorted sensor) counts low
        set_window(NOMINAL_NS, SHORT);
        measure("fast_die", 300.0, 1'b0, counts(300.0, SHORT));

        // Counts exactly at the window's bounds pass. The period is a whole number of clocks and its
        // edges fall between clock edges, so the count is exact.
        window_low = WIDTH'(counts(NOMINAL_NS, SHORT));
        window_high = WIDTH'(counts(NOMINAL_NS, SHORT));
        measure("count_at_both_bounds", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));
        window_low = WIDTH'(counts(NOMINAL_NS, SHORT) + 1);
        window_high = FULL;
        measure("count_below_low_bound", NOMINAL_NS, 1'b0, counts(NOMINAL_NS, SHORT));
        window_low = '0;
        window_high = WIDTH'(counts(NOMINAL_NS, SHORT) - 1);
        measure("count_above_high_bound", NOMINAL_NS, 1'b0, counts(NOMINAL_NS, SHORT));
        set_window(NOMINAL_NS, SHORT);

        // reset in the middle of a measurement
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        #(8 * NOMINAL_NS);
        @(negedge clk) rst_n = 1'b0;
        #1;
        check(done === 1'b0 && pass === 1'b0 && count === '0, "reset_mid_measurement",
              $sformatf("done %b, pass %b, count %0d under reset", done, pass, count));
        @(negedge clk) start = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        measure("after_reset", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));

        // a length change while start is high is ignored until the next measurement
        period_ns = NOMINAL_NS;
        @(negedge clk) start = 1'b1;
        #(5 * NOMINAL_NS);
        periods_log2 = 4'(LONG);
        wait_done(finished, (timeout_clocks(SHORT) + 10) * CLOCK_NS);
        check(finished && pass === 1'b1 && count >= counts(NOMINAL_NS, SHORT) - 1
              && count <= counts(NOMINAL_NS, SHORT) + 1, "length_held_while_started",
              $sformatf("done %b, pass %b, count %0d", finished, pass, count));
        release_start();

        // The length is read on the clock edge that first sees start, so it may change with start.
        periods_log2 = 4'(SHORT);
        set_window(NOMINAL_NS, SHORT + 1);
        period_ns = NOMINAL_NS;
        #(3 * NOMINAL_NS);
        @(negedge clk) begin
            start = 1'b1;
            periods_log2 = 4'(SHORT + 1);
        end
        wait_done(finished, (timeout_clocks(SHORT + 1) + 10) * CLOCK_NS);
        check(finished && pass === 1'b1 && count >= counts(NOMINAL_NS, SHORT + 1) - 1
              && count <= counts(NOMINAL_NS, SHORT + 1) + 1, "length_with_start",
              $sformatf("done %b, pass %b, count %0d", finished, pass, count));
        release_start();

        // 4096 periods, nominal and offsets
        periods_log2 = 4'(LONG);
        set_window(NOMINAL_NS, LONG);
        measure("nominal_4096", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, LONG));
        measure("plus_3pct_4096", NOMINAL_NS * 1.03, 1'b1, counts(NOMINAL_NS * 1.03, LONG));
        measure("minus_3pct_4096", NOMINAL_NS * 0.97, 1'b1, counts(NOMINAL_NS * 0.97, LONG));
        measure("plus_10pct_4096", NOMINAL_NS * 1.10, 1'b0, counts(NOMINAL_NS * 1.10, LONG));
        measure("minus_10pct_4096", NOMINAL_NS * 0.90, 1'b0, counts(NOMINAL_NS * 0.90, LONG));

        // A select change between two measurements, from the 5 pF sensor to the 2.5 pF reference. The
        // change comes in the high phase, so the period in progress is a partial one, and the three after
        // it are each made half a period longer. Start rises at once, so these four fall in the start
        // synchroniser's period and the two discarded ones, and a fifth would be counted. With one
        // period fewer discarded, the count would come out 8 clocks high.
        window_low = '0;
        window_high = FULL;
        measure("select_change_before", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, LONG));
        @(posedge osc);
        #(0.2 * NOMINAL_NS);
        period_ns = NOMINAL_NS / 2;
        settling_ns = NOMINAL_NS / 4;
        settling = 4;
        set_window(NOMINAL_NS / 2, LONG);
        @(negedge clk) start = 1'b1;
        wait_done(finished, (timeout_clocks(LONG) + 10) * CLOCK_NS);
        check(finished && pass === 1'b1 && count >= counts(NOMINAL_NS / 2, LONG) - 1
              && count <= counts(NOMINAL_NS / 2, LONG) + 1, "select_change_after",
              $sformatf("done %b, pass %b, count %0d, expected %0d", finished, pass, count,
                        counts(NOMINAL_NS / 2, LONG)));
        release_start();

        // A 10 pF sensor at ss_cold ends with the gate after 4098 periods, far inside the time-out, and
        // its 253,952 clocks fit in the 18 bits.
        set_window(SLOW_COLD_NS, LONG);
        measure("slow_cold_10pf", SLOW_COLD_NS, 1'b1, counts(SLOW_COLD_NS, LONG));
        check(took_ns >= (2 + periods(LONG)) * SLOW_COLD_NS && took_ns <= (5 + periods(LONG)) * SLOW_COLD_NS,
              "slow_cold_10pf", $sformatf("done after %0.0f ns", took_ns));

        // a flat oscillator still ends by the time-out at 4096 periods
        running = 1'b0;
        #(CLOCK_NS);
        @(negedge clk) start = 1'b1;
        rose_at = $realtime;
        wait_done(finished, (timeout_clocks(LONG) + 10) * CLOCK_NS);
        check(finished && pass === 1'b0 && count === '0, "flat_oscillator_4096",
              $sformatf("done %b, pass %b, count %0d", finished, pass, count));
        check($realtime - rose_at >= (timeout_clocks(LONG) - 2) * CLOCK_NS
              && $realtime - rose_at <= (timeout_clocks(LONG) + 2) * CLOCK_NS, "flat_oscillator_4096",
              $sformatf("done after %0.0f ns, time-out at %0d clocks", $realtime - rose_at,
                        timeout_clocks(LONG)));
        release_start();
        running = 1'b1;

        // The 18-bit limit. 4096 periods of 64 clocks, one of them a clock short, count exactly 2^18 - 1
        // and pass; without the short period the count reaches 2^18, saturates and fails.
        window_low = FULL;
        window_high = FULL;
        cycles = 0;
        trim_every = periods(LONG);
        trim_ns = CLOCK_NS;
        measure("last_passing_count", 6400.0, 1'b1, FULL, 0);
        trim_every = 0;
        measure("saturated_4096", 6400.0, 1'b0, FULL, 0);

        // Lengths out of range are refused: done two clocks after start, count zero, pass low, no gate.
        window_low = '0;
        window_high = FULL;
        period_ns = NOMINAL_NS;
        for (int length = 0; length < 16; length++) begin
            if (length >= SHORT && length <= LONG) continue;
            periods_log2 = 4'(length);
            @(negedge clk) start = 1'b1;
            rose_at = $realtime;
            wait_done(finished, 10 * CLOCK_NS);
            check(finished && $realtime - rose_at <= 3 * CLOCK_NS, $sformatf("out_of_range_%0d", periods_log2),
                  $sformatf("done %b after %0.0f ns", finished, $realtime - rose_at));
            #(25 * NOMINAL_NS);
            check(done === 1'b1 && pass === 1'b0 && count === '0 && dut.gate === 1'b0,
                  $sformatf("out_of_range_%0d", periods_log2),
                  $sformatf("done %b, pass %b, count %0d, gate %b", done, pass, count, dut.gate));
            release_start();
            check(done === 1'b0 && pass === 1'b0, $sformatf("out_of_range_%0d", periods_log2),
                  "done or pass held after start fell");
        end
        periods_log2 = 4'(SHORT);
        set_window(NOMINAL_NS, SHORT);
        measure("after_out_of_range", NOMINAL_NS, 1'b1, counts(NOMINAL_NS, SHORT));

        $display("window = %0d to %0d at 16 periods, %0d to %0d at 4096, nominal count %0d and %0d",
                 low_bound(NOMINAL_NS, SHORT), high_bound(NOMINAL_NS, SHORT), low_bound(NOMINAL_NS, LONG),
                 high_bound(NOMINAL_NS, LONG), counts(NOMINAL_NS, SHORT), counts(NOMINAL_NS, LONG));
        $display("checks = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
