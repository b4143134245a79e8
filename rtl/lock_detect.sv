// Lock monitor, armed in LOCKED. The frequency half runs back-to-back counts over 4096
// reference cycles, each held to 16384 within 2. A slot slip keeps the count on target,
// so the slip half watches the retimed flop decision instead: in lock the slow gear
// turns it over at least once every few SLOW_K cycles, and a slipped slot holds it on
// one sign until the slow gear has walked the oscillator to its lock edge.

`timescale 1ns / 1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        arm,
    input  logic        count_done,
    input  logic [15:0] count,
    input  logic        decision,
    input  logic [9:0]  slow_k,
    output logic        count_start,
    output logic        lost,
    output logic        slipped
);

    localparam logic [15:0] TARGET = 16'd16384;
    localparam logic [15:0] TOLERANCE = 16'd2;

    // frequency
    logic        waiting;
    logic [15:0] error;

    assign error = count > TARGET ? count - TARGET : TARGET - count;
    assign count_start = arm && !waiting;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            waiting <= 1'b0;
            lost    <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!arm) begin
                waiting <= 1'b0;
            end else if (count_start) begin
                waiting <= 1'b1;
            end else if (waiting && count_done) begin
                waiting <= 1'b0;
                lost    <= error > TOLERANCE;
            end
        end

    // Slot slip. The longest run of one decision in lock is 2 K + 12 cycles (396 at the
    // default K of 192) over the model's cold starts and 1 ms thermal ramps with the tt,
    // slow and fast sets. We allow 4 K + 64, about twice that, so the default limit is
    // 832 cycles (10.6 us).
    logic [12:0] run, run_limit;
    logic        previous;

    assign run_limit = {1'b0, slow_k, 2'b00} + 13'd64;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run      <= '0;
            previous <= 1'b0;
            slipped  <= 1'b0;
        end else begin
            previous <= decision;
            slipped  <= 1'b0;
            if (!arm || decision != previous) begin
                run <= '0;
            end else if (run == run_limit) begin
                run     <= '0;
                slipped <= 1'b1;
            end else begin
                run <= run + 1'b1;
            end
        end

endmodule
