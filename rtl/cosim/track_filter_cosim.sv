// d_cosim wrapper of track_filter for spice/logic.sp

`timescale 1ns / 1ps

// One input and one output vector, most significant bit first in the d_cosim
// instance, because the co-simulation maps ports by position and not by name.
module track_filter_cosim (
    input  logic [13:0] pins_in,
    output logic [10:0] pins_out
);

    localparam logic [9:0] SLOW_K = 10'd192;
    localparam int LATENCY = 5;

    logic       clk, rst_n, early, enable, slow_gear;
    logic [9:0] preset, code;

    assign {clk, rst_n, early, enable, preset} = pins_in;
    assign pins_out = {code, slow_gear};

    track_filter #(.LATENCY(LATENCY)) filter (
        .clk(clk),
        .rst_n(rst_n),
        .early(early),
        .enable(enable),
        .preset(preset),
        .slow_k(SLOW_K),
        .code(code),
        .slow_gear(slow_gear)
    );

endmodule
