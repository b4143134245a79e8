// Register bus of ilcm_logic: reset values, then writes read back

`timescale 1ns / 1ps

module registers_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [9:0]  dac_code;
    logic [3:0]  trim;
    logic        inj_en, hold, locked, lock_lost, cal_fail;

    // straps, unequal to every other reset value
    ilcm_logic dut (
        .clk_logic(clk), .rst_n(rst_n), .div_i(1'b0), .div_q(1'b0), .early(1'b0),
        .cal_valid(1'b1), .cal_band(3'd5), .cal_code(10'd677), .cal_trim(4'd11),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_read(reg_read),
        .reg_rdata(reg_rdata), .band(band), .dac_code(dac_code), .trim(trim), .inj_en(inj_en),
        .hold(hold), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail)
    );

    always #6.4 clk = ~clk;

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk) reg_write = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, input string label);
        @(negedge clk);
        reg_addr = address;
        reg_read = 1'b1;
        @(negedge clk) reg_read = 1'b0;
        $display("%s 0x%0h = 0x%04h", label, address, reg_rdata);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        for (int a = 0; a < 16; a++) read(4'(a), "reset");

        // CTRL last: its START bit restarts the sequencer
        for (int a = 15; a >= 0; a--) write(4'(a), 16'hffff);
        for (int a = 0; a < 16; a++) read(4'(a), "ones");
        for (int a = 15; a >= 0; a--) write(4'(a), 16'ha5a5);
        for (int a = 0; a < 16; a++) read(4'(a), "pattern");
        for (int a = 15; a >= 0; a--) write(4'(a), 16'h0000);
        for (int a = 0; a < 16; a++) read(4'(a), "zeros");
        $finish;
    end

endmodule
