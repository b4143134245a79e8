// Band search and fine acquisition by count, with injection off. The band search is
// a binary search over the eight bands at code 512 (three counts) followed by one count
// of the neighbour that the search left uncounted; the band whose count came nearest
// 1024 is kept. Fine acquisition then takes secant steps on the code, the first one at
// FINE_GAIN LSB per count, until a count lies within 1 of 1024, and ends with one count
// over twice the window, whose residual the sequencer takes off the code.

`timescale 1ns / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,
    input  logic        fine,
    input  logic [2:0]  start_band,
    input  logic [3:0]  settle_wait,
    input  logic [7:0]  fine_gain,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [2:0]  band,
    output logic [9:0]  code,
    output logic        search_done,
    output logic        fine_done,
    output logic        fine_fail,
    output logic        count_refine,
    output logic [9:0]  code_span,
    output logic [18:0] count_span,
    output logic signed [16:0] residual
);

    localparam logic [15:0] TARGET = 16'd1024;
    localparam logic [15:0] REFINE_TARGET = 16'd2048;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam int FINE_COUNTS = 4;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COUNT = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] DIVIDE = 3'd4;

    logic [2:0] phase;
    logic       searching;
    logic [3:0] settle_left;

    assign count_start = phase == SETTLE && settle_left == 0;

    // count error, signed
    logic signed [16:0] error_now;
    logic        [15:0] error_size;

    assign error_now  = $signed({1'b0, count}) - $signed({1'b0, TARGET});
    assign error_size = count > TARGET ? count - TARGET : TARGET - count;

    // binary search bookkeeping
    logic [2:0]  low, high;
    logic [1:0]  searches;
    logic [7:0]  counted;
    logic [2:0]  best_band;
    logic [15:0] best_size;
    logic signed [16:0] best_error;
    logic        have_search_count;

    logic [2:0] low_next, high_next, neighbour;
    logic [7:0] counted_next;

    assign low_next     = count > TARGET ? band + 3'd1 : low;
    assign high_next    = count > TARGET ? high : band;
    assign counted_next = counted | (8'd1 << band);
    assign neighbour    = !counted_next[low_next] ? low_next : (low_next == 3'd0 ? 3'd1 : low_next - 3'd1);

    // fine acquisition bookkeeping
    logic signed [16:0] error, error_previous;
    logic        [9:0]  code_previous;
    logic        [2:0]  fine_counts;
    logic               first_step, clamped, initial_count, refine;
    logic signed [16:0] error_first;

    logic               on_target;
    logic signed [26:0] gain_step;
    logic signed [26:0] code_target;
    logic signed [26:0] secant_target;

    assign on_target    = error >= -17'sd1 && error <= 17'sd1;
    assign gain_step = $signed({1'b0, fine_gain}) * error;
    assign code_target = $signed({17'd0, code}) + gain_step;

    // secant division, magnitudes restored over 28 cycles
    logic signed [27:0] numerator;
    logic signed [17:0] denominator;
    logic        [27:0] quotient;
    logic        [18:0] remainder;
    logic        [17:0] divisor;
    logic        [4:0]  bits_left;
    logic               negative;
    logic        [18:0] shifted;
    logic        [19:0] trial;

    assign numerator   = error * $signed({1'b0, code} - {1'b0, code_previous});
    assign denominator = $signed({error[16], error}) - $signed({error_previous[16], error_previous});
    assign shifted     = {remainder[17:0], quotient[27]};
    assign trial       = {1'b0, shifted} - {2'b00, divisor};
    assign secant_target = $signed({17'd0, code}) - (negative ? -$signed({1'b0, quotient[25:0]}) : $signed({1'b0, quotient[25:0]}));

    function automatic logic [10:0] clamp(input logic signed [26:0] value);
        if (value < 0)            return {1'b1, 10'd0};
        else if (value > 27'sd1023) return {1'b1, 10'd1023};
        else                      return {1'b0, value[9:0]};
    endfunction

    logic [10:0] gain_clamped, secant_clamped;

    assign gain_clamped   = clamp(code_target);
    assign secant_clamped = clamp(quotient[27:26] != 2'b00 ? (negative ? 27'sd2047 : -27'sd2047) : secant_target);

    // whole acquisition, from the first count at code 512 to the long count
    logic signed [18:0] count_distance;

    assign count_refine   = refine;
    assign code_span      = code > MID_CODE ? code - MID_CODE : MID_CODE - code;
    assign count_distance = 19'(2 * error_first) - 19'(residual);
    assign count_span     = count_distance < 0 ? 19'(-count_distance) : 19'(count_distance);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase             <= IDLE;
            searching         <= 1'b0;
            settle_left       <= '0;
            band              <= 3'd3;
            code              <= MID_CODE;
            low               <= 3'd0;
            high              <= 3'd7;
            searches          <= '0;
            counted           <= '0;
            best_band         <= 3'd3;
            best_size         <= 16'hffff;
            best_error        <= '0;
            have_search_count <= 1'b0;
            error             <= '0;
            error_previous    <= '0;
            code_previous     <= MID_CODE;
            fine_counts       <= '0;
            first_step        <= 1'b1;
            clamped           <= 1'b0;
            initial_count     <= 1'b0;
            refine            <= 1'b0;
            error_first       <= '0;
            residual          <= '0;
            quotient          <= '0;
            remainder         <= '0;
            divisor           <= '0;
            bits_left         <= '0;
            negative          <= 1'b0;
            search_done       <= 1'b0;
            fine_done         <= 1'b0;
            fine_fail         <= 1'b0;
        end else begin
            search_done <= 1'b0;
            fine_done   <= 1'b0;
            fine_fail   <= 1'b0;

            if (search) begin
                phase             <= SETTLE;
                settle_left       <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                searching         <= 1'b1;
                band              <= 3'd3;
                code              <= MID_CODE;
                low               <= 3'd0;
                high              <= 3'd7;
                searches          <= '0;
                counted           <= '0;
                best_size         <= 16'hffff;
                have_search_count <= 1'b0;
            end else if (fine) begin
                searching     <= 1'b0;
                code          <= MID_CODE;
                code_previous <= MID_CODE;
                fine_counts   <= '0;
                first_step    <= 1'b1;
                clamped       <= 1'b0;
                refine        <= 1'b0;
                if (have_search_count) begin
                    band              <= best_band;
                    error             <= best_error;
                    have_search_count <= 1'b0;
                    initial_count     <= 1'b0;
                    phase             <= DECIDE;
                end else begin
                    band          <= start_band;
                    initial_count <= 1'b1;
                    phase         <= SETTLE;
                    settle_left   <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                end
            end else begin
                case (phase)
                    SETTLE:
                        if (settle_left == 0) phase <= COUNT;
                        else                  settle_left <= settle_left - 1'b1;

                    COUNT:
                        if (count_done && refine) begin
                            residual  <= $signed({1'b0, count}) - $signed({1'b0, REFINE_TARGET});
                            fine_done <= 1'b1;
                            phase     <= IDLE;
                        end else if (count_done) begin
                            if (searching) begin
                                if (error_size < best_size) begin
                                    best_band  <= band;
                                    best_size  <= error_size;
                                    best_error <= error_now;
                                end
                                if (searches == 2'd3) begin
                                    // neighbour counted: the search is over
                                    phase             <= IDLE;
                                    searching         <= 1'b0;
                                    have_search_count <= 1'b1;
                                    search_done       <= 1'b1;
                                    band              <= error_size < best_size ? band : best_band;
                                end else begin
                                    low         <= low_next;
                                    high        <= high_next;
                                    counted     <= counted_next;
                                    searches    <= searches + 1'b1;
                                    band        <= searches == 2'd2 ? neighbour : 3'(({1'b0, low_next} + {1'b0, high_next}) >> 1);
                                    phase       <= SETTLE;
                                    settle_left <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                                end
                            end else begin
                                error <= error_now;
                                if (initial_count) initial_count <= 1'b0;
                                else               fine_counts <= fine_counts + 1'b1;
                                phase <= DECIDE;
                            end
                        end

                    DECIDE: begin
                        if (first_step) error_first <= error;
                        if (on_target) begin
                            refine      <= 1'b1;
                            phase       <= SETTLE;
                            settle_left <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                        end else if (fine_counts == 3'(FINE_COUNTS) || clamped) begin
                            fine_fail <= 1'b1;
                            phase     <= IDLE;
                        end else if (first_step || error == error_previous) begin
                            code           <= gain_clamped[9:0];
                            clamped        <= gain_clamped[10];
                            code_previous  <= code;
                            error_previous <= error;
                            first_step     <= 1'b0;
                            phase          <= SETTLE;
                            settle_left    <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                        end else begin
                            quotient  <= numerator < 0 ? 28'(-numerator) : 28'(numerator);
                            divisor   <= denominator < 0 ? 18'(-denominator) : 18'(denominator);
                            negative  <= (numerator < 0) != (denominator < 0);
                            remainder <= '0;
                            bits_left <= 5'd28;
                            phase     <= DIVIDE;
                        end
                    end

                    DIVIDE:
                        if (bits_left != 0) begin
                            bits_left <= bits_left - 1'b1;
                            if (!trial[19]) begin
                                remainder <= trial[18:0];
                                quotient  <= {quotient[26:0], 1'b1};
                            end else begin
                                remainder <= shifted;
                                quotient  <= {quotient[26:0], 1'b0};
                            end
                        end else begin
                            code           <= secant_clamped[9:0];
                            clamped        <= secant_clamped[10];
                            code_previous  <= code;
                            error_previous <= error;
                            phase          <= SETTLE;
                            settle_left    <= settle_wait == 0 ? 4'd0 : settle_wait - 1'b1;
                        end

                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
