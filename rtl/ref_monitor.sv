// Reference monitor. clk_logic toggles a flop every cycle and the div_i domain, which
// keeps running when the reference stops, watches that toggle through a synchronizer.
// With no clk_logic edge for 16 div_i cycles while armed, `lost` is set in the div_i domain
// and acts on the outputs without waiting for a clk_logic edge that may never come.

`timescale 1ns / 1ps

module ref_monitor (
    input  logic clk,
    input  logic rst_n,
    input  logic div_rst_n,
    input  logic div_i,
    input  logic arm,
    output logic lost,
    output logic lost_seen
);

    // clk_logic side
    logic toggle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    // Toggles come every 4 div_i cycles in lock. The limit counts from the last toggle
    // out of the synchronizer, so with its latency the flag rises within 16 div_i cycles
    // of the last clk_logic edge.
    localparam logic [3:0] QUIET_LIMIT = 4'd11;

    // div_i side
    logic [1:0] div_reset_sync;
    logic       div_reset_n;
    logic [2:0] toggle_sync;
    logic [1:0] arm_sync;
    logic [3:0] quiet;

    always_ff @(posedge div_i or negedge div_rst_n)
        if (!div_rst_n) div_reset_sync <= 2'b00;
        else            div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_reset_n = div_reset_sync[1];

    always_ff @(posedge div_i or negedge div_reset_n)
        if (!div_reset_n) begin
            toggle_sync <= '0;
            arm_sync    <= '0;
            quiet       <= '0;
            lost        <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], toggle};
            arm_sync    <= {arm_sync[0], arm};
            if (!arm_sync[1]) begin
                quiet <= '0;
                lost  <= 1'b0;
            end else if (toggle_sync[2] != toggle_sync[1]) begin
                quiet <= '0;
            end else if (quiet == QUIET_LIMIT) begin
                lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end

    // back into clk_logic for the sequencer
    logic [1:0] lost_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) lost_sync <= 2'b00;
        else        lost_sync <= {lost_sync[0], lost};

    assign lost_seen = lost_sync[1];

endmodule
