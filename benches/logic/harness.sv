// ilcm_logic closed around a plant stepped from cocotb

`timescale 1fs / 1fs

module logic_harness;

    // set from the plant, once a tick
    longint unsigned half_period_fs = 64'd1600000;
    logic            ref_on = 1'b1;
    real             next_phase0 = 0.0, next_phase1 = 0.0, next_phase2 = 0.0, next_phase3 = 0.0;
    int              next_decision = -1;

    // straps and register bus
    logic        rst_n = 1'b1;
    logic        cal_valid = 1'b0;
    logic [2:0]  cal_band = 3'd3;
    logic [9:0]  cal_code = 10'd512;
    logic [3:0]  cal_trim = 4'd8;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;
    logic [15:0] reg_rdata;

    logic       clk_logic = 1'b0;
    logic       div_i = 1'b1, div_q = 1'b0;
    logic       early = 1'b0;
    logic [2:0] band;
    logic [9:0] dac_code;
    logic [3:0] trim;
    logic       inj_en, hold_en, hold, locked, lock_lost, cal_fail;

    // one read a tick for the plant, -1 while any bit is unknown
    logic [21:0] drive;
    int          drive_word;
    assign drive = {locked, lock_lost, cal_fail, band, dac_code, trim, inj_en, hold};
    always_comb drive_word = $isunknown(drive) ? -1 : int'(drive);

    ilcm_logic dut (
        .clk_logic(clk_logic),
        .rst_n(rst_n),
        .div_i(div_i),
        .div_q(div_q),
        .early(early),
        .cal_valid(cal_valid),
        .cal_band(cal_band),
        .cal_code(cal_code),
        .cal_trim(cal_trim),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_read(reg_read),
        .reg_rdata(reg_rdata),
        .band(band),
        .dac_code(dac_code),
        .trim(trim),
        .inj_en(inj_en),
        .hold_en(hold_en),
        .hold(hold),
        .locked(locked),
        .lock_lost(lock_lost),
        .cal_fail(cal_fail)
    );

    // Reference cycles run on even when the reference is off, because the
    // oscillator, its divider and the plant's steps carry on without it.
    // Python wakes on each toggle of tick, half a cycle after a clk_logic
    // rising edge, reads the settled outputs and writes the next four cycles.
    logic        tick = 1'b0;
    int unsigned cycle = 0;
    real         phase_now = 0.0;
    real         phase_plan [4];
    int          plan_decision = -1;

    // Waits are whole femtoseconds within each cycle, so they never round and
    // the divider's edges never drift against the plant's reference period.
    always begin : reference
        real    target, quarter, edge_at;
        longint edge_fs, elapsed_fs;
        int     slot;

        cycle++;

        // clk_logic, the reference over 4
        if (cycle % 2 == 0 && ref_on)
            clk_logic <= ~clk_logic;
        if (cycle % 4 == 0)
            tick <= #(half_period_fs) ~tick;

        slot = (cycle + 3) % 4;
        if (slot == 0) begin
            phase_plan[0] = next_phase0;
            phase_plan[1] = next_phase1;
            phase_plan[2] = next_phase2;
            phase_plan[3] = next_phase3;
            plan_decision = next_decision;
        end

        // the flop's decision (slot * 2 + early, or -1 for none), a quarter cycle
        // after its replica clock
        if (plan_decision >= 0 && plan_decision / 2 == slot)
            early <= #(half_period_fs / 2) plan_decision[0];

        // Johnson states at each quarter of div_out, timed by linear interpolation
        target = phase_plan[slot];
        elapsed_fs = 0;
        if (target > phase_now) begin
            quarter = 0.5 * half_period_fs / (target - phase_now);
            edge_at = ($floor(4.0 * phase_now) + 1.0 - 4.0 * phase_now) * quarter;
            repeat ($rtoi($floor(4.0 * target) - $floor(4.0 * phase_now))) begin
                edge_fs = $rtoi(edge_at);
                #(edge_fs - elapsed_fs);
                elapsed_fs = edge_fs;
                {div_i, div_q} = {~div_q, div_i};
                edge_at += quarter;
            end
        end
        phase_now = target;

        #(2 * half_period_fs - elapsed_fs);
    end

endmodule
