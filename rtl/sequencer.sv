// Start-up sequencer. A cold start searches the band and acquires the code by count
// with injection off, a warm start takes band, code and trim from the registers. Both
// then enable injection, move the divider's slot by holds until the flop reads late
// with the DAC offset, and hand the code to the tracking filter; the slow gear marks
// lock and arms the monitors. A cold start first centres the code between the two lock
// edges, aligning the slot again after every look that made the oscillator slip, and
// trims the replica there. A slot slip in lock, or a fast gear that runs away in TRACK,
// goes back to the holds. Every waiting state has a limit that ends in CAL_FAIL.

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
    input  logic signed [7:0] centre_angle,
    input  logic [15:0] centre_limit,
    input  logic [15:0] track_limit,
    input  logic        decision,
    input  logic        search_done,
    input  logic        fine_done,
    input  logic        fine_fail,
    input  logic [2:0]  search_band,
    input  logic [9:0]  search_code,
    input  logic [9:0]  search_code_span,
    input  logic [18:0] search_count_span,
    input  logic signed [16:0] search_residual,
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
    output logic        hold_en,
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
    localparam logic [4:0] COARSE_STEP = 5'd16;
    localparam logic [4:0] FINE_STEP = 5'd4;
    // A whole turn of the 16 slots and one more: a first read just past the edge
    // needs all 16 holds to come round, and the lock may still move it by one.
    localparam logic [4:0] MAX_HOLDS = 5'd17;

    // Half of fL_min (15 MHz) in sixteenths of a fine count, which is 4.88 MHz at the
    // output: 25 is 7.6 MHz.
    localparam logic [4:0] HALF_LOCK_RANGE = 5'd25;

    // The long count runs over twice the fine window. A slope over fewer long counts
    // than SPAN_COUNTS is too coarse, because the first count is only known to one short
    // count, and FINE_GAIN stands in.
    localparam int REFINE_SCALE = 2;
    localparam logic [18:0] SPAN_COUNTS = 19'd12;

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
    logic        seen_opposite;
    logic [4:0]  step;
    logic        have_inside, have_outside;
    logic [9:0]  inside_code, outside_code, look_code, align_code;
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

    // centre code and alignment offset after fine acquisition
    // The slope is the whole acquisition's, in codes per long count. The long count's
    // residual moves the code onto target, and half of fL_min sets the offset.
    logic [16:0] residual_size;
    logic [14:0] gain_offset;
    logic [19:0] span_product;
    logic [22:0] span_divisor;
    logic [19:0] span_half;
    logic        span_slope;
    logic [26:0] shift_product, gain_shift;
    logic [26:0] shift;
    logic [9:0]  fine_centre, fine_offset;

    function automatic logic [9:0] offset_clamp(input logic [19:0] value);
        return value > 20'd1023 ? 10'd1023 : (value == 0 ? 10'd1 : value[9:0]);
    endfunction

    assign residual_size = search_residual < 0 ? 17'(-search_residual) : 17'(search_residual);
    assign gain_offset   = 15'(({7'd0, fine_gain} * HALF_LOCK_RANGE) >> 4);
    assign span_product  = 20'(HALF_LOCK_RANGE * REFINE_SCALE * {10'd0, search_code_span});
    assign span_divisor  = {search_count_span, 4'd0};
    assign span_half     = search_count_span == 0 ? 20'd0 : 20'({3'd0, span_product} / span_divisor);
    assign span_slope    = search_count_span >= SPAN_COUNTS && span_half != 0;
    assign shift_product = 27'({10'd0, residual_size} * {17'd0, search_code_span});
    assign gain_shift    = 27'({10'd0, residual_size} * {19'd0, fine_gain}) / REFINE_SCALE;
    assign shift         = span_slope ? 27'(shift_product / {8'd0, search_count_span}) : gain_shift;
    assign fine_offset   = offset_clamp(span_slope ? span_half : {5'd0, gain_offset});

    always_comb begin
        if (search_residual > 0)
            fine_centre = {17'd0, search_code} + shift > 27'd1023 ? 10'd1023 : 10'({17'd0, search_code} + shift);
        else
            fine_centre = {17'd0, search_code} < shift ? 10'd0 : 10'({17'd0, search_code} - shift);
    end

    // edge search starts 0.75 fL_min from the centre, 1.5 times the offset
    function automatic logic [9:0] start_distance(input logic [9:0] value);
        logic [10:0] distance;
        distance = {1'b0, value} + {2'b00, value[9:1]};
        return distance > 11'd1023 ? 10'd1023 : distance[9:0];
    endfunction

    logic [10:0] track_distance;
    logic        runaway;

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
    logic up, searching, opposite, any_opposite, look_end, beat_now, look_done, outside;
    logic [9:0] inside_next, outside_next, look_next, side_edge;
    logic       have_inside_next, have_outside_next, at_end, side_done;
    logic [4:0] step_next;
    logic       edges_done, realign;
    logic trim_read, trim_direction, trim_end, trim_done;

    assign align_read = state == ALIGN && !hold && pause == 0;
    assign align_done = align_read && !decision && seen_early;
    assign align_fail = align_read && !align_done && holds == MAX_HOLDS;

    // Edge looks. Above the centre the decisions read late in lock and below it early.
    // A side is armed by a look of its own sign only, after which the first decision of
    // the other sign is the beat and ends the look; an unarmed look has to run its 32
    // decisions, because near the flop's zero a locked oscillator can dither.
    assign up           = centre_phase == CENTRE_UP;
    assign searching    = state == CENTRE && centre_phase != CENTRE_TRIM && pause == 0;
    assign opposite     = up ? decision : !decision;
    assign any_opposite = seen_opposite || opposite;
    assign look_end     = look == 5'd31;
    assign beat_now     = have_inside && opposite;
    assign look_done    = searching && (beat_now || look_end);
    assign outside      = beat_now || any_opposite;

    assign inside_next       = outside ? inside_code : code_held;
    assign outside_next      = outside ? code_held : outside_code;
    assign have_inside_next  = have_inside || !outside;
    assign have_outside_next = have_outside || outside;
    assign at_end            = code_held == (up ? 10'd1023 : 10'd0);

    // out by 16 LSB until the edge is bracketed, then halve the bracket to 8 and 4
    always_comb begin
        side_done = 1'b0;
        side_edge = '0;
        step_next = step;
        look_next = code_held;
        if (!outside && at_end) begin
            side_done = 1'b1;
            side_edge = code_held;
        end else if (step == COARSE_STEP && !(have_inside_next && have_outside_next)) begin
            look_next = (up != outside) ? code_up(code_held, {5'd0, COARSE_STEP})
                                        : code_down(code_held, {5'd0, COARSE_STEP});
        end else if (step > FINE_STEP) begin
            step_next = step >> 1;
            look_next = up ? code_up(inside_next, {5'd0, step >> 1}) : code_down(inside_next, {5'd0, step >> 1});
        end else begin
            side_done = 1'b1;
            side_edge = 10'(({1'b0, inside_next} + {1'b0, outside_next}) >> 1);
        end
    end

    assign edges_done = look_done && side_done && !up;
    assign realign    = look_done && outside && !edges_done;

    // realignment code once the upper edge is known, halfway between it and the centre
    logic [9:0] upper_align;

    assign upper_align = 10'(({1'b0, code_base} + {1'b0, side_edge}) >> 1);

    // centre code from the edges, moved from their midpoint to the zero angle by half the
    // span times sin(theta_c), CENTRE_ANGLE being that sine in 128ths
    logic [9:0]  span, span_offset, midpoint, centre_code;
    logic [7:0]  angle_size;
    logic [17:0] angle_product;
    logic [9:0]  angle_shift;

    assign span          = edge_up > side_edge ? edge_up - side_edge : 10'd0;
    assign span_offset   = span >> 2;
    assign midpoint      = 10'(({1'b0, edge_up} + {1'b0, side_edge}) >> 1);
    assign angle_size    = centre_angle < 0 ? 8'(-centre_angle) : 8'(centre_angle);
    assign angle_product = {8'd0, span} * {10'd0, angle_size};
    assign angle_shift   = 10'(angle_product >> 8);
    assign centre_code   = centre_angle < 0 ? code_down(midpoint, angle_shift) : code_up(midpoint, angle_shift);

    assign trim_read      = state == CENTRE && centre_phase == CENTRE_TRIM && pause == 0;
    assign trim_direction = first_read ? decision : first_decision;
    assign trim_end       = trim_direction ? trim_held == 4'd0 : trim_held == 4'd15;
    assign trim_done      = trim_read && ((!first_read && decision != first_decision) || trim_end);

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
            CENTRE:      if (edges_done || realign) state_next = ALIGN;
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
            state          <= RESET;
            timer          <= '0;
            pause          <= '0;
            band_held      <= '0;
            code_held      <= MID_CODE;
            code_base      <= MID_CODE;
            trim_held      <= '0;
            cold           <= 1'b0;
            edges_found    <= 1'b0;
            trimmed        <= 1'b0;
            seen_early     <= 1'b0;
            centre_phase   <= CENTRE_UP;
            look           <= '0;
            seen_opposite  <= 1'b0;
            step           <= COARSE_STEP;
            have_inside    <= 1'b0;
            have_outside   <= 1'b0;
            inside_code    <= '0;
            outside_code   <= '0;
            look_code      <= MID_CODE;
            align_code     <= MID_CODE;
            edge_up        <= '0;
            first_read     <= 1'b1;
            first_decision <= 1'b0;
            offset         <= '0;
            search         <= 1'b0;
            fine           <= 1'b0;
            inj_en         <= 1'b0;
            hold_en        <= 1'b0;
            hold           <= 1'b0;
            locked         <= 1'b0;
            lock_lost      <= 1'b0;
            cal_fail       <= 1'b0;
            holds          <= '0;
            slips          <= '0;
            band_write     <= 1'b0;
            code_write     <= 1'b0;
            trim_write     <= 1'b0;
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
            // the hold path's tails only while holds can come
            hold_en    <= state_next == INJECT || state_next == ALIGN || state_next == CENTRE;
            locked     <= state_next == LOCKED;
            cal_fail   <= state_next == CAL_FAIL;
            if (state_next == LOCKED || state_next == RESET) lock_lost <= 1'b0;
            else if (state == LOCKED && state_next != LOCKED) lock_lost <= 1'b1;

            if (pause != 0) pause <= pause - 1'b1;

            case (state)
                RESET: begin
                    pause        <= wait_load(start_wait);
                    band_held    <= band_register;
                    code_held    <= warm ? code_register : MID_CODE;
                    trim_held    <= trim_register;
                    cold         <= !warm;
                    offset       <= gain_offset[9:0];
                    edges_found  <= 1'b0;
                    trimmed      <= 1'b0;
                    centre_phase <= CENTRE_UP;
                    holds        <= '0;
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
                        band_held    <= search_band;
                        code_held    <= code_up(fine_centre, fine_offset);
                        code_base    <= fine_centre;
                        offset       <= fine_offset;
                        pause        <= wait_load(lock_wait);
                        band_write   <= 1'b1;
                        code_write   <= 1'b1;
                        look_code    <= code_up(fine_centre, start_distance(fine_offset));
                        align_code   <= code_up(fine_centre, fine_offset);
                        centre_phase <= CENTRE_UP;
                        step         <= COARSE_STEP;
                        have_inside  <= 1'b0;
                        have_outside <= 1'b0;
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
                            code_held     <= code_base;
                            look          <= '0;
                            seen_opposite <= 1'b0;
                            first_read    <= 1'b1;
                            pause         <= code_wait;
                            if (cold && centre_enable && !edges_found) code_held <= look_code;
                            else if (cold && centre_enable)            centre_phase <= CENTRE_TRIM;
                        end else if (!align_fail) begin
                            hold  <= 1'b1;
                            holds <= holds + 1'b1;
                        end
                    end

                // lock edges, out from 0.75 fL_min by 16 LSB, then halved to 8 and 4
                CENTRE:
                    if (pause == 0) begin
                        if (centre_phase != CENTRE_TRIM) begin
                            look          <= look + 1'b1;
                            seen_opposite <= any_opposite;
                            if (look_done) begin
                                look          <= '0;
                                seen_opposite <= 1'b0;
                                inside_code   <= inside_next;
                                outside_code  <= outside_next;
                                have_inside   <= have_inside_next;
                                have_outside  <= have_outside_next;
                                step          <= step_next;
                                if (side_done && up) begin
                                    edge_up      <= side_edge;
                                    align_code   <= upper_align;
                                    centre_phase <= CENTRE_DOWN;
                                    step         <= COARSE_STEP;
                                    have_inside  <= 1'b0;
                                    have_outside <= 1'b0;
                                    look_code    <= code_down(code_base, start_distance(offset));
                                    code_held    <= code_down(code_base, start_distance(offset));
                                    pause        <= relock_wait;
                                end else if (side_done) begin
                                    code_base   <= centre_code;
                                    edges_found <= 1'b1;
                                end else begin
                                    look_code <= look_next;
                                    code_held <= look_next;
                                    pause     <= code_wait;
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

            // A slip at an edge leaves the divider in any slot, so the holds find it again before
            // the next look: at the aligned code until the upper edge is known, and then halfway
            // to it, where the right slot reads late by a third of the lock range's angle.
            if (realign) begin
                code_held  <= side_done && up ? upper_align : align_code;
                pause      <= relock_wait;
                seen_early <= 1'b0;
                holds      <= '0;
            end

            // last alignment at the centre code, with the offset from the edge span
            if (edges_done) begin
                offset     <= span_offset != 0 ? span_offset : offset;
                code_held  <= code_up(centre_code, span_offset != 0 ? span_offset : offset);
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
