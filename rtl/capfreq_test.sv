// Reciprocal counter of the capacitance-to-period converter. The oscillator's own edges open a gate for
// exactly 2^periods_log2 periods (16 to 4096), after two discarded ones, and the bench clock is counted
// while the synchronised gate is high. start is a level held until done, and periods_log2 is read on the
// clock edge that first sees start high. A length outside 4 to 12 is refused with count zero and pass
// low, and a time-out of 2^(periods_log2 + 8) - 1 clocks ends a measurement whose oscillator is flat.
`timescale 1ns / 1ps

module capfreq_test #(
    parameter int WIDTH = 18,
    parameter int DISCARD = 2,
    parameter int MIN_LOG2 = 4,
    parameter int MAX_LOG2 = 12,
    parameter int TIMEOUT_SHIFT = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             osc,
    input  logic [3:0]       periods_log2,
    input  logic [WIDTH-1:0] window_low,
    input  logic [WIDTH-1:0] window_high,
    output logic [WIDTH-1:0] count,
    output logic             done,
    output logic             pass
);

    localparam int EDGE_BITS = $clog2(DISCARD + (1 << MAX_LOG2) + 1);
    localparam int TIMER_BITS = MAX_LOG2 + TIMEOUT_SHIFT;
    localparam logic [EDGE_BITS-1:0] FIRST = EDGE_BITS'(DISCARD);
    localparam logic [WIDTH-1:0] FULL = '1;

    // reset: asserted at once, released on the clock
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // Start as a register, so that the oscillator side's clear has no glitch. The clock side keeps its
    // own copy (started), because run is that clear and should drive nothing else.
    logic run, started;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            run     <= 1'b0;
            started <= 1'b0;
        end else begin
            run     <= start;
            started <= start;
        end
    end

    // The length is loaded on the edge that raises run and held until start falls, so the oscillator
    // side, which reads it from its third edge on, only ever sees a steady value.
    logic [3:0] length;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)      length <= 4'(MIN_LOG2);
        else if (!started) length <= periods_log2;
    end

    // Last edge and time-out of the length. timer_end is 2^(length + 8) - 2, the timer's value on the
    // clock that ends the time-out. A length out of range opens no gate.
    logic                  valid;
    logic [EDGE_BITS-1:0]  last;
    logic [TIMER_BITS-1:0] timer_end;

    always_comb begin
        valid = length >= 4'(MIN_LOG2) && length <= 4'(MAX_LOG2);
        if (valid) begin
            last      = FIRST + (EDGE_BITS'(1) << length);
            timer_end = ~({TIMER_BITS{1'b1}} << (5'(length) + 5'(TIMEOUT_SHIFT))) - 1'b1;
        end else begin
            last      = FIRST;
            timer_end = '1;
        end
    end

    // oscillator side
    logic                 start_meta, start_seen;
    logic [EDGE_BITS-1:0] edges, next_edge;
    logic                 gate;

    assign next_edge = edges + 1'b1;

    always_ff @(posedge osc or negedge run) begin
        if (!run) begin
            start_meta <= 1'b0;
            start_seen <= 1'b0;
            edges      <= '0;
            gate       <= 1'b0;
        end else begin
            start_meta <= 1'b1;
            start_seen <= start_meta;
            if (start_seen && edges != last) begin
                edges <= next_edge;
                gate  <= next_edge >= FIRST && next_edge < last;
            end
        end
    end

    // gate synchroniser and clock counter
    logic                  gate_meta, gate_sync, gate_seen;
    logic [WIDTH-1:0]      clocks;
    logic                  overflow;
    logic [TIMER_BITS-1:0] timer;
    logic                  in_window;

    assign in_window = clocks >= window_low && clocks <= window_high;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_seen <= 1'b0;
            clocks    <= '0;
            overflow  <= 1'b0;
            timer     <= '0;
            count     <= '0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else if (!start) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_seen <= 1'b0;
            clocks    <= '0;
            overflow  <= 1'b0;
            timer     <= '0;
            count     <= '0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else if (!done) begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            timer     <= timer + 1'b1;

            if (gate_sync) begin
                gate_seen <= 1'b1;
                if (clocks == FULL) overflow <= 1'b1;
                else                clocks   <= clocks + 1'b1;
            end

            // The length is checked a clock after start is seen, because it is loaded on that edge.
            if (started && !valid) begin
                done  <= 1'b1;
                count <= '0;
                pass  <= 1'b0;
            end else if (gate_seen && !gate_sync) begin
                done  <= 1'b1;
                count <= clocks;
                pass  <= in_window && !overflow;
            end else if (timer == timer_end) begin
                done  <= 1'b1;
                count <= clocks;
                pass  <= 1'b0;
            end
        end
    end

endmodule
