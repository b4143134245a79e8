// freq_counter on a divided output of known period and phase

`timescale 1ns / 1ps

module freq_counter_tb;

    localparam real CLOCK_NS = 12.8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_i = 1'b0;
    logic        div_q = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  window = 2'd0;
    logic [15:0] count;
    logic        done, busy;

    real period_ns = 3.2;
    real offset_ns = 0.0;
    int  counts = 3;

    freq_counter dut (
        .clk(clk), .rst_n(rst_n), .div_rst_n(rst_n), .div_i(div_i), .div_q(div_q), .start(start),
        .window(window), .count(count), .done(done), .busy(busy)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // Johnson pair: div_i rises at offset_ns + k period, div_q a quarter period later
    initial begin
        real period_ps, offset_ps;
        if (!$value$plusargs("period_ps=%f", period_ps) || !$value$plusargs("offset_ps=%f", offset_ps)) begin
            $display("FAIL: +period_ps and +offset_ps are needed");
            $finish;
        end
        void'($value$plusargs("counts=%d", counts));
        if ($test$plusargs("long")) window = 2'd2;
        else if ($test$plusargs("refine")) window = 2'd1;
        period_ns = period_ps / 1000.0;
        offset_ns = offset_ps / 1000.0;
        #(offset_ns + 2.0 * period_ns);
        forever begin
            div_i = 1'b1;
            #(period_ns / 4) div_q = 1'b1;
            #(period_ns / 4) div_i = 1'b0;
            #(period_ns / 4) div_q = 1'b0;
            #(period_ns / 4);
        end
    end

    initial begin
        #1 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        for (int k = 0; k < counts; k++) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            #1 $display("count = %0d", count);
        end
        $finish;
    end

endmodule
