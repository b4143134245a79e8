// Start-up sequencer. A cold start searches the band and acquires the code by count
// with injection off, a warm start takes band, code and trim from the registers. Both
// then enable injection, move the divider's slot by holds until the flop reads late
// with the DAC offset, and hand the code to the tracking filter; the slow gear marks
// lock and arms the monitors. The offset is half the smallest lock range in the band's
// own codes until centring has measured the lock edges, and a quarter of their span
// afterwards. A slot slip in lock, or a fast gear that runs away in TRACK, goes back
// to the holds. Every waiting state has a limit that ends in CAL_FAIL.

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        warm,
    input  logic        centre_enable,
    input  logic [2:0]  band_register,
    input  logic [9:0]  code_register,
    input  logic [3:0]  trim_register,
    input  logic [3:0]  start_wait,
    input  logic [3:0]  lock_wait,
    input  logic [3:0]  decision_wait,
    input  logic [7:0]  fine_gain,
    input  logic [15:0] centre_limit,
    input  logic [15:0] track_limit,
    input  logic        decision,
    input  logic        search_done,
    input  logic        fine_done,
    input  logic        fine_fail,
    input  logic [2:0]  search_band,
    input  logic [9:0]  search_code,
    input  logic        search_stepped,
    input  logic [9:0]  search_code_step,
    input  logic [16:0] search_count_step,
    input  logic        slow_gear,
    input  logic [9:0]  filter_code,
    input  logic        frequency_lost,
    input  logic        slipped,
    input  logic        reference_lost,
    output logic [3:0]  state,
    output logic        search,
    output logic        fine,
    output logic        tracking,
    output logic        monitor_arm,
    output logic [9:0]  preset,
    output logic [2:0]  band,
    output logic [2:0]  start_band,
    output logic [9:0]  code_found,
    output logic [9:0]  dac_code,
    output logic [3:0]  trim,
    output logic        inj_en,
    output logic        hold,
    output logic        locked,
    output logic        lock_lost,
    output logic        cal_fail,
    output logic [4:0]  holds,
    output logic [2:0]  slips,
    output logic        band_write,
    output logic        code_write,
    output logic        trim_write
);

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] START = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] FINE = 4'd3;
    localparam logic [3:0] INJECT = 4'd4;
    localparam logic [3:0] ALIGN = 4'd5;
    localparam logic [3:0] CENTRE = 4'd6;
    localparam logic [3:0] TRACK = 4'd7;
    localparam logic [3:0] LOCKED = 4'd8;
    localparam logic [3:0] CAL_FAIL = 4'd9;

    localparam logic [15:0] SEARCH_LIMIT = 16'd4095;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam logic [9:0] CENTRE_STEP = 10'd8;
    // A whole turn of the 16 slots and one more: a first read just past the edge
    // needs all 16 holds to come round, and the lock may still move it by one.
    localparam logic [4:0] MAX_HOLDS = 5'd17;

    // Half of fL_min (15 MHz) in sixteenths of a fine count, which is 4.88 MHz at the
    // output: 25 is 7.6 MHz.
    localparam logic [4:0] HALF_LOCK_RANGE = 5'd25;

    localparam logic [1:0] CENTRE_UP = 2'd0;
    localparam logic [1:0] CENTRE_DOWN = 2'd1;
    localparam logic [1:0] CENTRE_TRIM = 2'd2;

    logic [3:0]  state_next;
    logic [15:0] timer;
    logic [5:0]  pause;
    logic [2:0]  band_held;
    logic [9:0]  code_held, code_base;
    logic [3:0]  trim_held;
    logic        cold, edges_found, trimmed, seen_early;
    logic [1:0]  centre_phase;
    logic [4:0]  look;
    logic        seen_late_decision, seen_early_decision;
    logic [9:0]  edge_up;
    logic        first_read, first_decision;
    logic [9:0]  offset;

    function automatic logic [5:0] wait_load(input logic [3:0] cycles);
        return cycles == 0 ? 6'd0 : 6'(cycles - 1'b1);
    endfunction

    // A code change must pass the DAC and the oscillator's phase before the flop sees
    // it, so it waits LOCK_WAIT as well; after a slip at a lock edge the oscillator must
    // lock again, so twice that.
    logic [5:0] code_wait, relock_wait;

    assign code_wait   = 6'({2'b00, lock_wait} + {2'b00, decision_wait} - 6'd1);
    assign relock_wait = 6'(2 * ({2'b00, lock_wait} + {2'b00, decision_wait}) - 6'd1);

    function automatic logic [9:0] code_up(input logic [9:0] code, input logic [9:0] step);
        return {1'b0, code} + {1'b0, step} > 11'd1023 ? 10'd1023 : code + step;
    endfunction

    function automatic logic [9:0] code_down(input logic [9:0] code, input logic [9:0] step);
        return code < step ? 10'd0 : code - step;
    endfunction

    // alignment offsets
    logic [12:0] gain_offset;
    logic [14:0] secant_product;
    logic [20:0] secant_divisor;
    logic [14:0] secant_offset;
    logic [9:0]  fine_offset, span_offset, lower_edge;
    logic [10:0] track_distance;
    logic        runaway;

    function automatic logic [9:0] offset_clamp(input logic [14:0] value);
        return value > 15'd1023 ? 10'd1023 : value[9:0];
    endfunction

    assign gain_offset    = 13'(({5'd0, fine_gain} * HALF_LOCK_RANGE) >> 4);
    assign secant_product = 15'({5'd0, search_code_step} * HALF_LOCK_RANGE);
    assign secant_divisor = {search_count_step, 4'd0};
    assign secant_offset  = secant_divisor == 0 ? 15'd0 : 15'({6'd0, secant_product} / secant_divisor);

    // A flat last step or a count on target at once leaves no slope, so the first
    // step's gain stands in.
    assign fine_offset = search_stepped && secant_offset != 0 ? offset_clamp(secant_offset)
                                                              : offset_clamp({2'b00, gain_offset});

    assign lower_edge  = code_held;
    assign span_offset = edge_up > lower_edge ? 10'((edge_up - lower_edge) >> 2) : 10'd0;

    assign track_distance = filter_code > code_base ? 11'(filter_code - code_base) : 11'(code_base - filter_code);
    assign runaway        = state == TRACK && track_distance > {offset, 1'b0};

    // state limits
    logic        over_limit;
    logic [15:0] limit;

    always_comb begin
        case (state)
            CENTRE:  limit = centre_limit;
            TRACK:   limit = track_limit;
            default: limit = SEARCH_LIMIT;
        endcase
    end

    assign over_limit = (state == BAND_SEARCH || state == FINE || state == ALIGN
                         || state == CENTRE || state == TRACK) && timer >= limit;

    // outputs
    always_comb begin
        case (state)
            RESET, START: begin
                band = band_register;
                trim = trim_register;
            end
            BAND_SEARCH, FINE: begin
                band = search_band;
                trim = trim_held;
            end
            default: begin
                band = band_held;
                trim = trim_held;
            end
        endcase
    end

    always_comb begin
        case (state)
            RESET, START:      dac_code = warm ? code_register : MID_CODE;
            BAND_SEARCH, FINE: dac_code = search_code;
            TRACK, LOCKED:     dac_code = filter_code;
            default:           dac_code = code_held;
        endcase
    end

    assign tracking    = state == TRACK || state == LOCKED;
    assign monitor_arm = state == LOCKED;
    assign preset      = code_held;
    assign start_band  = band_held;
    assign code_found  = code_base;

    // next state
    logic align_read, align_done, align_fail;
    logic look_end, any_late, any_early, beat, edge_armed, armed_next;
    logic trim_read, trim_direction, trim_end, trim_done, edges_done;

    assign align_read = state == ALIGN && !hold && pause == 0;
    assign align_done = align_read && !decision && seen_early;
    assign align_fail = align_read && !align_done && holds == MAX_HOLDS;

    assign look_end = look == 5'd31;
    assign any_late  = seen_late_decision || !decision;
    assign any_early = seen_early_decision || decision;

    // Near the centre the decisions may dither in lock, so an edge only counts once a
    // whole look has read the side's own sign (late above the centre, early below), and
    // then the other sign shows the beat.
    assign beat       = edge_armed && (centre_phase == CENTRE_UP ? any_early : any_late);
    assign armed_next = edge_armed || (centre_phase == CENTRE_UP ? !any_early : !any_late);

    assign trim_read      = state == CENTRE && centre_phase == CENTRE_TRIM && pause == 0;
    assign trim_direction = first_read ? decision : first_decision;
    assign trim_end       = trim_direction ? trim_held == 4'd0 : trim_held == 4'd15;
    assign trim_done      = trim_read && ((!first_read && decision != first_decision) || trim_end);
    assign edges_done     = state == CENTRE && centre_phase == CENTRE_DOWN && pause == 0 && look_end
                            && (beat || code_held == 10'd0);

    always_comb begin
        state_next = state;
        case (state)
            RESET:       state_next = START;
            START:       if (pause == 0) state_next = warm ? INJECT : BAND_SEARCH;
            BAND_SEARCH: if (search_done) state_next = FINE;
            FINE:        if (fine_fail) state_next = CAL_FAIL;
                         else if (fine_done) state_next = INJECT;
            INJECT:      if (pause == 0) state_next = ALIGN;
            ALIGN:       if (align_fail) state_next = CAL_FAIL;
                         else if (align_done) state_next = (cold && centre_enable && !trimmed) ? CENTRE : TRACK;
            CENTRE:      if (edges_done) state_next = ALIGN;
                         else if (trim_done) state_next = TRACK;
            TRACK:       if (slow_gear) state_next = LOCKED;
                         else if (runaway) state_next = INJECT;
            LOCKED:      if (frequency_lost || reference_lost) state_next = FINE;
                         else if (slipped) state_next = INJECT;
            CAL_FAIL:    state_next = CAL_FAIL;
            default:     state_next = RESET;
        endcase
        if (over_limit) state_next = CAL_FAIL;
        if (restart) state_next = RESET;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state               <= RESET;
            timer               <= '0;
            pause               <= '0;
            band_held           <= '0;
            code_held           <= MID_CODE;
            code_base           <= MID_CODE;
            trim_held           <= '0;
            cold                <= 1'b0;
            edges_found         <= 1'b0;
            trimmed             <= 1'b0;
            seen_early          <= 1'b0;
            centre_phase        <= CENTRE_UP;
            look                <= '0;
            seen_late_decision  <= 1'b0;
            seen_early_decision <= 1'b0;
            edge_up             <= '0;
            edge_armed          <= 1'b0;
            first_read          <= 1'b1;
            first_decision      <= 1'b0;
            offset              <= '0;
            search              <= 1'b0;
            fine                <= 1'b0;
            inj_en              <= 1'b0;
            hold                <= 1'b0;
            locked              <= 1'b0;
            lock_lost           <= 1'b0;
            cal_fail            <= 1'b0;
            holds               <= '0;
            slips               <= '0;
            band_write          <= 1'b0;
            code_write          <= 1'b0;
            trim_write          <= 1'b0;
        end else begin
            state      <= state_next;
            timer      <= state_next != state ? 16'd0 : (timer == 16'hffff ? timer : timer + 1'b1);
            search     <= state_next == BAND_SEARCH && state != BAND_SEARCH;
            fine       <= state_next == FINE && state != FINE;
            hold       <= 1'b0;
            band_write <= 1'b0;
            code_write <= 1'b0;
            trim_write <= 1'b0;
            inj_en     <= state_next == INJECT || state_next == ALIGN || state_next == CENTRE
                          || state_next == TRACK || state_next == LOCKED;
            locked     <= state_next == LOCKED;
            cal_fail   <= state_next == CAL_FAIL;
            if (state_next == LOCKED || state_next == RESET) lock_lost <= 1'b0;
            else if (state == LOCKED && state_next != LOCKED) lock_lost <= 1'b1;

            if (pause != 0) pause <= pause - 1'b1;

            case (state)
                RESET: begin
                    pause     <= wait_load(start_wait);
                    band_held <= band_register;
                    code_held <= warm ? code_register : MID_CODE;
                    trim_held <= trim_register;
                    cold      <= !warm;
                    offset    <= offset_clamp({2'b00, gain_offset});
                    edges_found <= 1'b0;
                    trimmed     <= 1'b0;
                    holds     <= '0;
                end

                // The alignment offset goes on with injection, so that the oscillator
                // locks straight at the offset phase and the first read is fresh.
                START:
                    if (pause == 0 && warm) begin
                        pause     <= wait_load(lock_wait);
                        code_base <= code_held;
                        code_held <= code_up(code_held, offset);
                    end

                FINE:
                    if (fine_fail) begin
                        band_held <= search_band;
                        code_held <= search_code;
                    end else if (fine_done) begin
                        band_held  <= search_band;
                        code_held  <= code_up(search_code, fine_offset);
                        code_base  <= search_code;
                        offset     <= fine_offset;
                        pause      <= wait_load(lock_wait);
                        band_write <= 1'b1;
                        code_write <= 1'b1;
                    end

                INJECT:
                    if (pause == 0) begin
                        pause      <= wait_load(decision_wait);
                        seen_early <= 1'b0;
                        holds      <= '0;
                    end

                ALIGN:
                    if (hold) begin
                        pause <= wait_load(decision_wait);
                    end else if (align_read) begin
                        if (decision) seen_early <= 1'b1;
                        if (align_done) begin
                            code_held           <= code_base;
                            centre_phase        <= CENTRE_UP;
                            look                <= '0;
                            seen_late_decision  <= 1'b0;
                            seen_early_decision <= 1'b0;
                            first_read          <= 1'b1;
                            edge_armed          <= 1'b0;
                            pause               <= code_wait;
                            if (cold && centre_enable && !edges_found) code_held <= code_up(code_base, CENTRE_STEP);
                            else if (cold && centre_enable)            centre_phase <= CENTRE_TRIM;
                        end else if (!align_fail) begin
                            hold  <= 1'b1;
                            holds <= holds + 1'b1;
                        end
                    end

                // Lock edges: step out from the aligned code until the beat shows within a
                // 32-cycle look, first up, then down.
                CENTRE:
                    if (pause == 0) begin
                        if (centre_phase != CENTRE_TRIM) begin
                            look                <= look + 1'b1;
                            seen_late_decision  <= seen_late_decision || !decision;
                            seen_early_decision <= seen_early_decision || decision;
                            if (look_end) begin
                                look                <= '0;
                                seen_late_decision  <= 1'b0;
                                seen_early_decision <= 1'b0;
                                pause               <= code_wait;
                                edge_armed          <= armed_next;
                                if (centre_phase == CENTRE_UP) begin
                                    // back across the lock range: the oscillator must lock again first
                                    if (beat || code_held == 10'd1023) begin
                                        edge_up      <= code_held;
                                        centre_phase <= CENTRE_DOWN;
                                        code_held    <= code_down(code_base, CENTRE_STEP);
                                        pause        <= relock_wait;
                                        edge_armed   <= 1'b0;
                                    end else begin
                                        code_held <= code_up(code_held, CENTRE_STEP);
                                    end
                                end else if (beat || code_held == 10'd0) begin
                                    code_base   <= 10'(({1'b0, edge_up} + {1'b0, code_held}) >> 1);
                                    edges_found <= 1'b1;
                                end else begin
                                    code_held <= code_down(code_held, CENTRE_STEP);
                                end
                            end
                        end else begin
                            // trim towards the flip of the decision at the centre code
                            first_read <= 1'b0;
                            if (first_read) first_decision <= decision;
                            if (trim_done) begin
                                trimmed    <= 1'b1;
                                code_write <= 1'b1;
                                trim_write <= 1'b1;
                            end else begin
                                trim_held <= trim_direction ? trim_held - 1'b1 : trim_held + 1'b1;
                                pause     <= wait_load(decision_wait);
                            end
                        end
                    end

                default: ;
            endcase

            // Entry into ALIGN at the centre code. The oscillator slipped at the lock edge
            // and must lock again before the first read.
            if (edges_done) begin
                if (span_offset != 0) offset <= span_offset;
                code_held  <= code_up(10'(({1'b0, edge_up} + {1'b0, code_held}) >> 1),
                                      span_offset != 0 ? span_offset : offset);
                pause      <= relock_wait;
                seen_early <= 1'b0;
                holds      <= '0;
            end

            // code left where tracking stopped
            if ((state == TRACK || state == LOCKED) && state_next != state) code_held <= filter_code;

            // Slot slip: the offset goes on at the tracked code, as in a warm start, and
            // INJECT waits for it before the holds.
            if (state == LOCKED && state_next == INJECT) begin
                code_base <= filter_code;
                code_held <= code_up(filter_code, offset);
                pause     <= wait_load(lock_wait);
                if (slips != 3'd7) slips <= slips + 1'b1;
            end

            // A fast gear that runs more than half the edge span from its start has
            // slipped into a neighbouring slot, so the holds start again from there.
            if (state == TRACK && state_next == INJECT) begin
                code_held <= code_up(code_base, offset);
                pause     <= wait_load(lock_wait);
            end

            if (state_next == RESET && state != RESET) begin
                holds    <= '0;
                slips    <= '0;
                cal_fail <= 1'b0;
            end
        end

endmodule
