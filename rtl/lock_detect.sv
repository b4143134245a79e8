// Frequency monitor: while armed, back-to-back counts over 4096 reference cycles,
// each held to 16384 within 2.

`timescale 1ns / 1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        arm,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic        lost
);

    localparam logic [15:0] TARGET = 16'd16384;
    localparam logic [15:0] TOLERANCE = 16'd2;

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

endmodule
