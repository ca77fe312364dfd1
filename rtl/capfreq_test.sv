// Production test counter of the capacitance-to-period converter. The oscillator's own edges open a
// gate for exactly 16 periods, after two discarded ones, and the bench clock is counted while the
// synchronised gate is high. start is a level held until done; taking it low clears the
// oscillator side at once and the clock side at the next edge, so every start begins afresh.
`timescale 1ns / 1ps

module capfreq_test #(
    parameter int WIDTH = 11,
    parameter int DISCARD = 2,
    parameter int PERIODS = 16,
    parameter int TIMEOUT = 4095
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             osc,
    input  logic [WIDTH-1:0] window_low,
    input  logic [WIDTH-1:0] window_high,
    output logic [WIDTH-1:0] count,
    output logic             done,
    output logic             pass
);

    localparam int EDGES = DISCARD + PERIODS;
    localparam int EDGE_BITS = $clog2(EDGES + 1);
    localparam int TIMER_BITS = $clog2(TIMEOUT + 1);
    localparam logic [EDGE_BITS-1:0] FIRST = EDGE_BITS'(DISCARD);
    localparam logic [EDGE_BITS-1:0] LAST = EDGE_BITS'(EDGES);
    localparam logic [TIMER_BITS-1:0] TIMER_END = TIMER_BITS'(TIMEOUT - 1);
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

    // start as a register, so that the oscillator side's clear has no glitch
    logic run;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) run <= 1'b0;
        else          run <= start;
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
            if (start_seen && edges != LAST) begin
                edges <= next_edge;
                gate  <= next_edge >= FIRST && next_edge < LAST;
            end
        end
    end

    // gate synchroniser and clock counter
    logic                 gate_meta, gate_sync, gate_seen;
    logic [WIDTH-1:0]     clocks;
    logic                 overflow;
    logic [TIMER_BITS-1:0] timer;
    logic                 in_window;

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

            if (gate_seen && !gate_sync) begin
                done  <= 1'b1;
                count <= clocks;
                pass  <= in_window && !overflow;
            end else if (timer == TIMER_END) begin
                done  <= 1'b1;
                count <= clocks;
                pass  <= 1'b0;
            end
        end
    end

endmodule
