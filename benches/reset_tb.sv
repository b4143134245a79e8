// Reset test of ilcm_logic: each sequencer state is reached with the behavioural plant,
// reset is asserted there, and every output bit that is x or z is counted.

`timescale 1ns / 1ps

module reset_tb;

    localparam int STATES = 10;

    function automatic string name(input int state);
        case (state)
            0: return "RESET";
            1: return "START";
            2: return "BAND_SEARCH";
            3: return "FINE";
            4: return "INJECT";
            5: return "ALIGN";
            6: return "CENTRE";
            7: return "TRACK";
            8: return "LOCKED";
            9: return "CAL_FAIL";
            default: return "illegal";
        endcase
    endfunction
    localparam real TIMEOUT_NS = 60000.0;

    logic        rst_n = 1'b1;
    logic        run = 1'b1;
    logic        cal_valid = 1'b0;
    logic [2:0]  cal_band = 3'd3;
    logic [9:0]  cal_code = 10'd484;
    logic [3:0]  cal_trim = 4'd8;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;

    logic        clk_logic, div_i, div_q, early;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [9:0]  dac_code;
    logic [3:0]  trim;
    logic        inj_en, hold, locked, lock_lost, cal_fail;

    plant plant (
        .run(run), .band(band), .dac_code(dac_code), .trim(trim), .inj_en(inj_en), .hold(hold),
        .clk_logic(clk_logic), .div_i(div_i), .div_q(div_q), .early(early)
    );

    ilcm_logic dut (
        .clk_logic(clk_logic), .rst_n(rst_n), .div_i(div_i), .div_q(div_q), .early(early),
        .cal_valid(cal_valid), .cal_band(cal_band), .cal_code(cal_code), .cal_trim(cal_trim),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_read(reg_read),
        .reg_rdata(reg_rdata), .band(band), .dac_code(dac_code), .trim(trim), .inj_en(inj_en),
        .hold(hold), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail)
    );

    // outputs, 40 bits
    function automatic int unknown_bits();
        logic [39:0] outputs;
        int count = 0;
        outputs = {reg_rdata, band, dac_code, trim, inj_en, hold, locked, lock_lost, cal_fail};
        for (int k = 0; k < 40; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    int unknown = 0;
    int reached = 0;
    int missed = 0;
    bit seen [STATES];

    task automatic check_outputs(input string when);
        int bits;
        bits = unknown_bits();
        if (bits != 0) $display("# %0d unknown output bits %s", bits, when);
        unknown += bits;
    endtask

    // Run from reset in one set-up until the sequencer sits in the target state, then
    // assert reset there.
    task automatic visit(input int target, input bit warm, input real shift_ghz);
        real started;
        cal_valid = warm;
        plant.shift_ghz = shift_ghz;
        rst_n = 1'b0;
        #50;
        check_outputs($sformatf("in reset before %s", name(target)));
        @(negedge clk_logic) rst_n = 1'b1;
        started = $realtime;
        while (dut.sequencer.state !== 4'(target) && $realtime - started < TIMEOUT_NS) @(posedge clk_logic);
        if (dut.sequencer.state === 4'(target)) begin
            if (!seen[target]) reached++;
            seen[target] = 1'b1;
            $display("# reached %s at %0.2f us (%s start)", name(target), ($realtime - started) / 1000.0,
                     warm ? "warm" : "cold");
        end else begin
            missed++;
            $display("# FAIL: %s not reached in %0.0f us (%s start, state %0d)", name(target),
                     TIMEOUT_NS / 1000.0, warm ? "warm" : "cold", dut.sequencer.state);
        end
        #3 rst_n = 1'b0;
        #1 check_outputs($sformatf("after reset in %s", name(target)));
        repeat (2) @(posedge clk_logic);
        check_outputs($sformatf("two cycles after reset in %s", name(target)));
    endtask

    // state changes, with +trace
    logic [3:0] state_before = 4'd0;

    always @(posedge clk_logic)
        if ($test$plusargs("trace") && dut.sequencer.state !== state_before) begin
            $display("# %0.3f us: %s band %0d code %0d trim %0d holds %0d count %0d", $realtime / 1000.0,
                     name(dut.sequencer.state), band, dac_code, trim, dut.holds, dut.count);
            state_before = dut.sequencer.state;
        end

    initial begin
        #0.5 rst_n = 1'b0;
        #1 check_outputs("at power-up");
        for (int s = 0; s < 9; s++) visit(s, 1'b0, 0.0);
        visit(9, 1'b0, 1.0);
        visit(4, 1'b1, 0.0);
        visit(5, 1'b1, 0.0);
        visit(7, 1'b1, 0.0);
        visit(8, 1'b1, 0.0);

        // release and run a little
        @(negedge clk_logic) rst_n = 1'b1;
        repeat (8) @(posedge clk_logic);
        check_outputs("eight cycles after the last release");

        $display("unknown_outputs = %0d", unknown);
        $display("states_reached = %0d", reached);
        $display("states_missed = %0d", missed);
        $finish;
    end

endmodule
