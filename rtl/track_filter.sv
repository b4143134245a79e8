// Tracking filter of the frequency-tracking loop, from the sampling flop's early/late
// decisions to the varactor DAC code. A fast gear steps the code one LSB once every
// `latency` decisions, so that each step acts on a decision that has seen the step before
// it, and once a window of decisions shows the code dithering about its target a slow
// +-K accumulator steps it once per overflow. An early decision raises the code, which
// lowers the oscillator frequency. While enable is low, or in reset, the code is the
// preset and the filter is in the fast gear.

`timescale 1ns / 1ps

module track_filter #(
    parameter int WINDOW = 64,
    parameter int MAX_EXCURSION = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       enable,
    input  logic [9:0] preset,
    input  logic [3:0] latency,
    input  logic [9:0] slow_k,
    output logic [9:0] code,
    output logic       slow_gear
);

    // A fast gear that steps every L decisions in a loop that answers in time dithers
    // in runs of L equal decisions, WINDOW / L sign changes a window. Half of that,
    // rounded up, is asked for, which a beat in runs of 2 L + 1 decisions does not
    // reach at the default sizes. A latency of 0 acts as 1.
    localparam int COUNT_BITS = $clog2(WINDOW);

    logic [3:0]          step_interval;
    logic [COUNT_BITS:0] min_changes;

    assign step_interval = latency == 4'd0 ? 4'd1 : latency;

    always_comb begin
        min_changes = (COUNT_BITS + 1)'(WINDOW / 2);
        for (int l = 1; l < 16; l++)
            if (step_interval == 4'(l)) min_changes = (COUNT_BITS + 1)'((WINDOW + 2 * l - 1) / (2 * l));
    end

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // decision retiming
    logic [1:0] early_sync;
    logic       decision;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) early_sync <= 2'b00;
        else          early_sync <= {early_sync[0], early};

    assign decision = early_sync[1];

    // Tracking starts one cycle after enable, so that the code register first loads the
    // preset even when enable is already high as reset is released. The output follows the
    // register only from then on, so the register's reset value never reaches the DAC.
    logic active, enabled;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enabled <= 1'b0;
        else          enabled <= enable;

    assign active = enable && enabled;

    // fast gear pace
    logic [3:0] pace;
    logic       pace_end;

    assign pace_end = pace == step_interval - 4'd1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                              pace <= '0;
        else if (!active || slow_gear || pace_end) pace <= '0;
        else                                       pace <= pace + 1'b1;

    // code step, saturating at both ends
    logic       step;
    logic [9:0] code_register;
    logic [9:0] code_moved;
    logic [9:0] code_next;

    assign code_moved = (decision && code_register != 10'd1023) ? code_register + 10'd1 :
                        (!decision && code_register != 10'd0)   ? code_register - 10'd1 : code_register;
    assign code_next  = step ? code_moved : code_register;

    // gear change window
    logic [COUNT_BITS-1:0] decisions;
    logic [COUNT_BITS:0]   changes;
    logic                  previous;
    logic [9:0]            lowest, highest;
    logic [9:0]            lowest_next, highest_next;
    logic                  window_end, too_wide, settled;

    assign lowest_next  = (code_next < lowest)  ? code_next : lowest;
    assign highest_next = (code_next > highest) ? code_next : highest;
    assign too_wide     = (highest_next - lowest_next) > 10'(MAX_EXCURSION);
    assign window_end   = decisions == COUNT_BITS'(WINDOW - 1);
    assign settled      = window_end && !too_wide
                          && (changes + (decision != previous)) >= min_changes;

    // A window restarts as soon as its excursion is too wide, so that the count
    // starts again near the target rather than waiting for the window to run out.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            decisions <= '0;
            changes   <= '0;
            previous  <= 1'b0;
            lowest    <= 10'd512;
            highest   <= 10'd512;
            slow_gear <= 1'b0;
        end else if (!active) begin
            decisions <= '0;
            changes   <= '0;
            previous  <= decision;
            lowest    <= preset;
            highest   <= preset;
            slow_gear <= 1'b0;
        end else if (!slow_gear) begin
            previous <= decision;
            if (too_wide || window_end) begin
                decisions <= '0;
                changes   <= '0;
                lowest    <= code_next;
                highest   <= code_next;
                slow_gear <= settled;
            end else begin
                decisions <= decisions + 1'b1;
                changes   <= changes + (decision != previous);
                lowest    <= lowest_next;
                highest   <= highest_next;
            end
        end

    // slow gear accumulator
    logic signed [10:0] accumulator, accumulator_next;
    logic               overflow;

    assign accumulator_next = decision ? accumulator + 11'sd1 : accumulator - 11'sd1;
    assign overflow = (accumulator_next >= $signed({1'b0, slow_k}))
                      || (accumulator_next <= -$signed({1'b0, slow_k}));
    assign step = slow_gear ? overflow : pace_end;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                      accumulator <= '0;
        else if (!active || !slow_gear)    accumulator <= '0;
        else if (overflow)                 accumulator <= '0;
        else                               accumulator <= accumulator_next;

    // code register
    // The preset passes straight to the output while tracking is off, so the DAC holds
    // the preset from power-up and not the register's reset value.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     code_register <= 10'd512;
        else if (!active) code_register <= preset;
        else              code_register <= code_next;

    assign code = active ? code_register : preset;

endmodule
