// Monitors of ilcm_logic: a warm start to LOCKED, then the reference stops or the state is upset

`timescale 1ns / 1ps

module monitor_tb;

    logic        rst_n = 1'b1;
    logic        clk_logic, div_i, div_q, early;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [9:0]  dac_code;
    logic [3:0]  trim;
    logic        inj_en, hold, locked, lock_lost, cal_fail;

    plant plant (
        .run(1'b1), .band(band), .dac_code(dac_code), .trim(trim), .inj_en(inj_en), .hold(hold),
        .clk_logic(clk_logic), .div_i(div_i), .div_q(div_q), .early(early)
    );

    ilcm_logic dut (
        .clk_logic(clk_logic), .rst_n(rst_n), .div_i(div_i), .div_q(div_q), .early(early),
        .cal_valid(1'b1), .cal_band(3'd3), .cal_code(10'd484), .cal_trim(4'd8),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0), .reg_read(1'b0),
        .reg_rdata(reg_rdata), .band(band), .dac_code(dac_code), .trim(trim), .inj_en(inj_en),
        .hold(hold), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail)
    );

    int divided = 0;

    always @(posedge div_i) divided++;

    initial begin
        int stopped_at;
        bit stop;
        stop = $test$plusargs("stop");
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        wait (locked === 1'b1);
        $display("locked_us = %0.2f", $realtime / 1000.0);
        repeat (200) @(posedge clk_logic);
        if ($test$plusargs("illegal")) begin
            // an encoding no state uses, written between edges
            @(negedge clk_logic) dut.sequencer.state = 4'd12;
            @(posedge clk_logic) #1;
            $display("state_after_illegal = %0d", dut.sequencer.state);
            $display("inj_en_after = %0d", inj_en === 1'b1);
        end else if (stop) begin
            // the reference stops just after a clk_logic edge
            @(posedge clk_logic) #0.1 plant.reference_on = 1'b0;
            stopped_at = divided;
            fork
                wait (locked !== 1'b1);
                #2000;
            join_any
            $display("cycles_to_unlock = %0d", divided - stopped_at);
            $display("locked_after = %0d", locked === 1'b1);
            $display("inj_en_after = %0d", inj_en === 1'b1);
            $display("lock_lost_after = %0d", lock_lost === 1'b1);
            #500 plant.reference_on = 1'b1;
            repeat (8) @(posedge clk_logic);
            $display("state_after_return = %0d", dut.sequencer.state);
        end else begin
            repeat (400) @(posedge clk_logic);
            $display("locked_after = %0d", locked === 1'b1);
            $display("lock_lost_after = %0d", lock_lost === 1'b1);
        end
        $finish;
    end

endmodule
