// Replays the model's plant waveforms into ilcm_logic and records its outputs at every
// clk_logic edge, so that the Python logic can be compared with the RTL edge for edge.

`timescale 1fs / 1fs

module model_replay_tb;

    string       stimulus_file, record_file;
    longint      period;
    int          edges, latency, decision_wait, warm, code, angle;

    logic        clk_logic = 1'b0, rst_n = 1'b1, div_i = 1'b1, div_q = 1'b0, early = 1'b0;
    logic        cal_valid = 1'b0;
    logic [9:0]  cal_code = 10'd512;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0, reg_read = 1'b0;
    logic [15:0] reg_rdata;
    logic [2:0]  band;
    logic [9:0]  dac_code;
    logic [3:0]  trim;
    logic        inj_en, hold_en, hold, locked, lock_lost, cal_fail;

    ilcm_logic dut (
        .clk_logic, .rst_n, .div_i, .div_q, .early, .cal_valid, .cal_band(3'd3), .cal_code,
        .cal_trim(4'd8), .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata, .band,
        .dac_code, .trim, .inj_en, .hold_en, .hold, .locked, .lock_lost, .cal_fail
    );

    // The model's first clk_logic edge falls at `start`; the logic sees two edges of
    // reset synchronizer before it, as the model does.
    longint start;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("record=%s", record_file)
            || !$value$plusargs("period=%d", period) || !$value$plusargs("edges=%d", edges)
            || !$value$plusargs("latency=%d", latency) || !$value$plusargs("decision_wait=%d", decision_wait)
            || !$value$plusargs("warm=%d", warm) || !$value$plusargs("code=%d", code)
            || !$value$plusargs("angle=%d", angle)) begin
            $display("missing plusargs");
            $fatal(1);
        end
        cal_valid = warm[0];
        cal_code = code[9:0];
        start = 8 * period;
        fork
            drive();
            clock();
            release_reset();
            configure();
            record();
        join
    end

    task automatic drive;
        int     file, kind, value, fields;
        longint time_fs;
        file = $fopen(stimulus_file, "r");
        if (file == 0) $fatal(1, "no stimulus file");
        forever begin
            fields = $fscanf(file, "%d %d %d\n", time_fs, kind, value);
            if (fields != 3) $fatal(1, "garbled stimulus");
            if (time_fs < 0) return;
            #(time_fs + start - $time);
            case (kind)
                0:       div_i = value[0];
                1:       div_q = value[0];
                default: early = value[0];
            endcase
        end
    endtask

    task automatic clock;
        forever begin
            clk_logic = 1'b1;
            #(2 * period);
            clk_logic = 1'b0;
            #(2 * period);
        end
    endtask

    task automatic release_reset;
        #1 rst_n = 1'b0;
        #(start - 2 * period - 1) rst_n = 1'b1;
    endtask

    // LATENCY, WAITS with DECISION_WAIT and CENTRE_ANGLE, while the sequencer is still in
    // the band search
    task automatic configure;
        #(start + 13 * period);
        reg_addr = 4'h8;
        reg_wdata = 16'(latency);
        reg_write = 1'b1;
        #(4 * period);
        reg_addr = 4'h5;
        reg_wdata = {4'(decision_wait), 4'd4, 4'd4, 4'd1};
        #(4 * period);
        reg_addr = 4'h6;
        reg_wdata = 16'(angle);
        #(4 * period);
        reg_write = 1'b0;
    endtask

    task automatic record;
        int file;
        file = $fopen(record_file, "w");
        #(start + 1000);
        for (int k = 0; k < edges; k++) begin
            $fwrite(file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", 4 * k, dut.sequencer.state, band,
                    dac_code, trim, inj_en, hold_en, hold, locked, cal_fail);
            #(4 * period);
        end
        $fclose(file);
        $finish;
    endtask

endmodule
