// d_cosim wrapper of ilcm_logic for spice/logic.sp

`timescale 1ns / 1ps

// One input and one output vector, most significant bit first in the d_cosim
// instance, because the co-simulation maps ports by position and not by name.
// The register bus is held idle here: a transistor deck has no bus master. hold_en is
// left open, because the decks' hold path has no enable pin yet.
module ilcm_logic_cosim (
    input  logic [22:0] pins_in,
    output logic [21:0] pins_out
);

    logic       clk_logic, rst_n, div_i, div_q, early, cal_valid;
    logic [2:0] cal_band, band;
    logic [9:0] cal_code, dac_code;
    logic [3:0] cal_trim, trim;
    logic       inj_en, hold, locked, lock_lost, cal_fail;
    logic [15:0] reg_rdata;

    assign {clk_logic, rst_n, div_i, div_q, early, cal_valid, cal_band, cal_code, cal_trim} = pins_in;
    assign pins_out = {band, dac_code, trim, inj_en, hold, locked, lock_lost, cal_fail};

    ilcm_logic logic_top (
        .clk_logic(clk_logic),
        .rst_n(rst_n),
        .div_i(div_i),
        .div_q(div_q),
        .early(early),
        .cal_valid(cal_valid),
        .cal_band(cal_band),
        .cal_code(cal_code),
        .cal_trim(cal_trim),
        .reg_addr(4'd0),
        .reg_wdata(16'd0),
        .reg_write(1'b0),
        .reg_read(1'b0),
        .reg_rdata(reg_rdata),
        .band(band),
        .dac_code(dac_code),
        .trim(trim),
        .inj_en(inj_en),
        .hold_en(),
        .hold(hold),
        .locked(locked),
        .lock_lost(lock_lost),
        .cal_fail(cal_fail)
    );

endmodule
