// Frequency counter of the divided output against clk_logic. Whole 1.25 GHz cycles
// are counted as div_i edges in the div_i domain and cross into clk_logic in Gray code,
// together with div_i and div_q, which give the two fractional bits. A copy of the
// whole count on div_i's falling edge is used while div_q is low, so that the count
// read never sits on the edge that div_i is making at the moment of sampling.

`timescale 1ns / 1ps

module freq_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_rst_n,
    input  logic        div_i,
    input  logic        div_q,
    input  logic        start,
    input  logic [1:0]  window,
    output logic [15:0] count,
    output logic        done,
    output logic        busy
);

    // div_i domain: rising and falling edge counts in Gray code
    // The reset is released on a falling edge of div_i, so both counts start from the
    // low half of the cycle and the rising count leads the falling one by one while
    // div_i is high.
    logic [1:0]  div_reset_sync;
    logic        div_reset_n;
    logic [13:0] rises, falls;
    logic [13:0] rises_gray, falls_gray;
    logic [13:0] rises_next, falls_next;

    always_ff @(negedge div_i or negedge div_rst_n)
        if (!div_rst_n) div_reset_sync <= 2'b00;
        else            div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_reset_n = div_reset_sync[1];
    assign rises_next  = rises + 1'b1;
    assign falls_next  = falls + 1'b1;

    always_ff @(posedge div_i or negedge div_reset_n)
        if (!div_reset_n) begin
            rises      <= '0;
            rises_gray <= '0;
        end else begin
            rises      <= rises_next;
            rises_gray <= rises_next ^ (rises_next >> 1);
        end

    always_ff @(negedge div_i or negedge div_reset_n)
        if (!div_reset_n) begin
            falls      <= '0;
            falls_gray <= '0;
        end else begin
            falls      <= falls_next;
            falls_gray <= falls_next ^ (falls_next >> 1);
        end

    // crossing into clk_logic
    // Both counts and both phases are sampled by the same edge, so the second stage
    // holds one consistent snapshot.
    logic [29:0] sample_first, sample;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sample_first <= '0;
            sample       <= '0;
        end else begin
            sample_first <= {rises_gray, falls_gray, div_i, div_q};
            sample       <= sample_first;
        end

    function automatic logic [13:0] binary(input logic [13:0] gray);
        logic [13:0] value;
        value[13] = gray[13];
        for (int k = 12; k >= 0; k--) value[k] = value[k + 1] ^ gray[k];
        return value;
    endfunction

    logic [13:0] rises_seen, falls_seen, whole;
    logic        i_seen, q_seen;
    logic [1:0]  fraction;
    logic [15:0] total;

    assign rises_seen = binary(sample[29:16]);
    assign falls_seen = binary(sample[15:2]);
    assign i_seen     = sample[1];
    assign q_seen     = sample[0];

    // Johnson phases after a rising edge of div_i: 10, 11, 01, 00
    always_comb begin
        case ({i_seen, q_seen})
            2'b10:   fraction = 2'd0;
            2'b11:   fraction = 2'd1;
            2'b01:   fraction = 2'd2;
            default: fraction = 2'd3;
        endcase
    end

    // The rising count changes while div_q is low, the falling count while it is high.
    assign whole = q_seen ? rises_seen : (i_seen ? falls_seen + 1'b1 : falls_seen);
    assign total = {whole, fraction};

    // window of 64, 128 or 1024 clk_logic cycles (256, 512 or 4096 reference cycles)
    // A start while busy begins a new window, so a user never waits on a count that
    // another user left running.
    localparam logic [1:0] WINDOW_SHORT = 2'd0;
    localparam logic [1:0] WINDOW_REFINE = 2'd1;

    logic [15:0] first;
    logic [9:0]  cycles, last_cycle;
    logic [1:0]  window_count;

    always_comb begin
        case (window_count)
            WINDOW_SHORT:  last_cycle = 10'd63;
            WINDOW_REFINE: last_cycle = 10'd127;
            default:       last_cycle = 10'd1023;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            busy       <= 1'b0;
            done       <= 1'b0;
            window_count <= WINDOW_SHORT;
            cycles     <= '0;
            first      <= '0;
            count      <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                window_count <= window;
                cycles     <= '0;
                first      <= total;
            end else if (busy && cycles == last_cycle) begin
                busy  <= 1'b0;
                done  <= 1'b1;
                count <= total - first;
            end else if (busy) begin
                cycles <= cycles + 1'b1;
            end
        end

endmodule
