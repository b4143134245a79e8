// ilcm_logic_cosim driven cycle by cycle from a stimulus file, for the d_cosim bench

`timescale 1ns / 1ps

module cosim_reference_tb;

    localparam real CLOCK_NS = 12.8;

    logic [22:0] pins_in;
    logic [21:0] pins_out;
    logic        clk = 1'b0;
    logic        rst_n, early, div_i = 1'b0, div_q = 1'b0;
    logic [1:0]  stimulus [0:4095];
    int          cycles;

    ilcm_logic_cosim dut (.pins_in(pins_in), .pins_out(pins_out));

    // straps: warm start, band 3, code 500, trim 8
    assign pins_in = {clk, rst_n, div_i, div_q, early, 1'b1, 3'd3, 10'd500, 4'd8};

    // divided output at four times the clock, in quadrature, its edges clear of the clock's
    initial begin
        #(CLOCK_NS / 32);
        forever begin
            div_i = 1'b1;
            #(CLOCK_NS / 16) div_q = 1'b1;
            #(CLOCK_NS / 16) div_i = 1'b0;
            #(CLOCK_NS / 16) div_q = 1'b0;
            #(CLOCK_NS / 16);
        end
    end

    initial begin
        string path;
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("FAIL: +stimulus and +cycles are needed");
            $finish;
        end
        $readmemb(path, stimulus);

        // Cycle k: inputs at k T, outputs read at k T + T/4 (as left by the edge of
        // cycle k - 1), rising edge at k T + T/2.
        for (int k = 0; k < cycles; k++) begin
            {rst_n, early} = stimulus[k];
            clk = 1'b0;
            #(CLOCK_NS / 4) $display("%b", pins_out);
            #(CLOCK_NS / 4) clk = 1'b1;
            #(CLOCK_NS / 2);
        end
        $finish;
    end

endmodule
