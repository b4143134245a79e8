// Top of the ilcm logic: sequencer, band search, frequency counter, tracking filter,
// lock and reference monitors and the register block, all on clk_logic except the
// counter's and the reference monitor's div_i halves. The reference monitor's flag
// gates inj_en, locked and lock_lost directly, because it must act while clk_logic
// is stopped.

`timescale 1ns / 1ps

module ilcm_logic (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        div_i,
    input  logic        div_q,
    input  logic        early,
    input  logic        cal_valid,
    input  logic [2:0]  cal_band,
    input  logic [9:0]  cal_code,
    input  logic [3:0]  cal_trim,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,
    output logic [2:0]  band,
    output logic [9:0]  dac_code,
    output logic [3:0]  trim,
    output logic        inj_en,
    output logic        hold_en,
    output logic        hold,
    output logic        locked,
    output logic        lock_lost,
    output logic        cal_fail
);

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // decision retiming for the sequencer
    logic [1:0] early_sync;
    logic       decision;

    always_ff @(posedge clk_logic or negedge reset_n)
        if (!reset_n) early_sync <= 2'b00;
        else          early_sync <= {early_sync[0], early};

    assign decision = early_sync[1];

    // registers
    logic        restart, warm, centre_enable;
    logic [2:0]  band_register;
    logic [9:0]  code_register;
    logic [3:0]  trim_register;
    logic [3:0]  start_wait, settle_wait, lock_wait, decision_wait, latency;
    logic [9:0]  slow_k;
    logic [7:0]  fine_gain;
    logic signed [7:0] centre_angle;
    logic [15:0] centre_limit, track_limit;

    logic [3:0]  state;
    logic        locked_state, lock_lost_state, cal_fail_state, inj_en_state, hold_en_state;
    logic        slow_gear;
    logic [4:0]  holds;
    logic [2:0]  slips;
    logic [15:0] count;
    logic        band_write, code_write, trim_write;
    logic [2:0]  start_band;
    logic [9:0]  code_found;

    registers registers (
        .clk(clk_logic),
        .rst_n(reset_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_read(reg_read),
        .reg_rdata(reg_rdata),
        .cal_valid(cal_valid),
        .cal_band(cal_band),
        .cal_code(cal_code),
        .cal_trim(cal_trim),
        .band_write(band_write),
        .band_found(start_band),
        .code_write(code_write),
        .code_found(code_found),
        .trim_write(trim_write),
        .trim_found(trim),
        .state(state),
        .locked(locked),
        .lock_lost(lock_lost),
        .cal_fail(cal_fail),
        .slow_gear(slow_gear),
        .holds(holds),
        .slips(slips),
        .dac_code(dac_code),
        .count(count),
        .restart(restart),
        .warm(warm),
        .centre_enable(centre_enable),
        .band(band_register),
        .code(code_register),
        .trim(trim_register),
        .start_wait(start_wait),
        .settle_wait(settle_wait),
        .lock_wait(lock_wait),
        .decision_wait(decision_wait),
        .fine_gain(fine_gain),
        .centre_angle(centre_angle),
        .latency(latency),
        .slow_k(slow_k),
        .centre_limit(centre_limit),
        .track_limit(track_limit)
    );

    // frequency counter, shared by the band search, fine acquisition and the monitor
    logic        search, fine, monitor_arm;
    logic        search_start, monitor_start, count_done, count_busy;
    logic        search_refine;

    freq_counter counter (
        .clk(clk_logic),
        .rst_n(reset_n),
        .div_rst_n(rst_n),
        .div_i(div_i),
        .div_q(div_q),
        .start(search_start || monitor_start),
        .window(monitor_arm ? 2'd2 : {1'b0, search_refine}),
        .count(count),
        .done(count_done),
        .busy(count_busy)
    );

    // band search and fine acquisition
    logic [2:0] search_band;
    logic [9:0] search_code;
    logic       search_done, fine_done, fine_fail;
    logic [9:0]  search_code_span;
    logic [18:0] search_count_span;
    logic signed [16:0] search_residual;

    band_search band_search (
        .clk(clk_logic),
        .rst_n(reset_n),
        .search(search),
        .fine(fine),
        .start_band(start_band),
        .settle_wait(settle_wait),
        .fine_gain(fine_gain),
        .count_done(count_done && !monitor_arm),
        .count(count),
        .count_start(search_start),
        .band(search_band),
        .code(search_code),
        .search_done(search_done),
        .fine_done(fine_done),
        .fine_fail(fine_fail),
        .count_refine(search_refine),
        .code_span(search_code_span),
        .count_span(search_count_span),
        .residual(search_residual)
    );

    // tracking
    logic       tracking;
    logic [9:0] preset, filter_code;

    track_filter filter (
        .clk(clk_logic),
        .rst_n(reset_n),
        .early(early),
        .enable(tracking),
        .preset(preset),
        .latency(latency),
        .slow_k(slow_k),
        .code(filter_code),
        .slow_gear(slow_gear)
    );

    // monitors
    logic frequency_lost, slipped, reference_lost, reference_lost_seen;

    lock_detect lock_detect (
        .clk(clk_logic),
        .rst_n(reset_n),
        .arm(monitor_arm),
        .count_done(count_done),
        .count(count),
        .decision(decision),
        .slow_k(slow_k),
        .count_start(monitor_start),
        .lost(frequency_lost),
        .slipped(slipped)
    );

    ref_monitor ref_monitor (
        .clk(clk_logic),
        .rst_n(reset_n),
        .div_rst_n(rst_n),
        .div_i(div_i),
        .arm(monitor_arm),
        .lost(reference_lost),
        .lost_seen(reference_lost_seen)
    );

    sequencer sequencer (
        .clk(clk_logic),
        .rst_n(reset_n),
        .restart(restart),
        .warm(warm),
        .centre_enable(centre_enable),
        .band_register(band_register),
        .code_register(code_register),
        .trim_register(trim_register),
        .start_wait(start_wait),
        .lock_wait(lock_wait),
        .decision_wait(decision_wait),
        .fine_gain(fine_gain),
        .centre_angle(centre_angle),
        .centre_limit(centre_limit),
        .track_limit(track_limit),
        .decision(decision),
        .search_done(search_done),
        .fine_done(fine_done),
        .fine_fail(fine_fail),
        .search_band(search_band),
        .search_code(search_code),
        .search_code_span(search_code_span),
        .search_count_span(search_count_span),
        .search_residual(search_residual),
        .slow_gear(slow_gear),
        .filter_code(filter_code),
        .frequency_lost(frequency_lost),
        .slipped(slipped),
        .reference_lost(reference_lost_seen),
        .state(state),
        .search(search),
        .fine(fine),
        .tracking(tracking),
        .monitor_arm(monitor_arm),
        .preset(preset),
        .band(band),
        .start_band(start_band),
        .code_found(code_found),
        .dac_code(dac_code),
        .trim(trim),
        .inj_en(inj_en_state),
        .hold_en(hold_en_state),
        .hold(hold),
        .locked(locked_state),
        .lock_lost(lock_lost_state),
        .cal_fail(cal_fail_state),
        .holds(holds),
        .slips(slips),
        .band_write(band_write),
        .code_write(code_write),
        .trim_write(trim_write)
    );

    assign inj_en    = inj_en_state && !reference_lost;
    assign hold_en   = hold_en_state;
    assign locked    = locked_state && !reference_lost;
    assign lock_lost = lock_lost_state || reference_lost;
    assign cal_fail  = cal_fail_state;

endmodule
