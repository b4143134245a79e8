// Register block on clk_logic. WARM, BAND, CODE and TRIM take their reset values
// from the straps: each reads the strap until it is first written, by software or by
// the sequencer's calibration results, so no flop needs a non-constant reset value.

`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,

    input  logic        cal_valid,
    input  logic [2:0]  cal_band,
    input  logic [9:0]  cal_code,
    input  logic [3:0]  cal_trim,

    input  logic        band_write,
    input  logic [2:0]  band_found,
    input  logic        code_write,
    input  logic [9:0]  code_found,
    input  logic        trim_write,
    input  logic [3:0]  trim_found,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic        slow_gear,
    input  logic [4:0]  holds,
    input  logic [2:0]  slips,
    input  logic [9:0]  dac_code,
    input  logic [15:0] count,

    output logic        restart,
    output logic        warm,
    output logic        centre_enable,
    output logic [2:0]  band,
    output logic [9:0]  code,
    output logic [3:0]  trim,
    output logic [3:0]  start_wait,
    output logic [3:0]  settle_wait,
    output logic [3:0]  lock_wait,
    output logic [3:0]  decision_wait,
    output logic [7:0]  fine_gain,
    output logic signed [7:0] centre_angle,
    output logic [3:0]  latency,
    output logic [9:0]  slow_k,
    output logic [15:0] centre_limit,
    output logic [15:0] track_limit
);

    // addresses
    localparam logic [3:0] CTRL = 4'h0;
    localparam logic [3:0] STATUS = 4'h1;
    localparam logic [3:0] BAND = 4'h2;
    localparam logic [3:0] CODE = 4'h3;
    localparam logic [3:0] TRIM = 4'h4;
    localparam logic [3:0] WAITS = 4'h5;
    localparam logic [3:0] CENTRE_ANGLE = 4'h6;
    localparam logic [3:0] FINE_GAIN = 4'h7;
    localparam logic [3:0] LATENCY = 4'h8;
    localparam logic [3:0] SLOW_K = 4'h9;
    localparam logic [3:0] CENTRE_LIMIT = 4'hA;
    localparam logic [3:0] TRACK_LIMIT = 4'hB;
    localparam logic [3:0] DAC = 4'hC;
    localparam logic [3:0] COUNT = 4'hD;

    // reset values
    localparam logic [15:0] WAITS_RESET = 16'h4441;
    localparam logic [7:0] FINE_GAIN_RESET = 8'd16;
    localparam logic [3:0] LATENCY_RESET = 4'd9;
    localparam logic [9:0] SLOW_K_RESET = 10'd192;
    localparam logic [15:0] CENTRE_LIMIT_RESET = 16'd1024;
    localparam logic [15:0] TRACK_LIMIT_RESET = 16'd1024;

    logic        write_ctrl;
    logic        warm_value, warm_written;
    logic [2:0]  band_value;
    logic [9:0]  code_value;
    logic [3:0]  trim_value;
    logic        band_written, code_written, trim_written;
    logic [15:0] waits;

    assign write_ctrl    = reg_write && reg_addr == CTRL;
    assign warm          = warm_written ? warm_value : cal_valid;
    assign band          = band_written ? band_value : cal_band;
    assign code          = code_written ? code_value : cal_code;
    assign trim          = trim_written ? trim_value : cal_trim;
    assign start_wait    = waits[3:0];
    assign settle_wait   = waits[7:4];
    assign lock_wait     = waits[11:8];
    assign decision_wait = waits[15:12];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart       <= 1'b0;
            warm_value    <= 1'b0;
            warm_written  <= 1'b0;
            centre_enable <= 1'b1;
            band_value    <= '0;
            band_written  <= 1'b0;
            code_value    <= '0;
            code_written  <= 1'b0;
            trim_value    <= '0;
            trim_written  <= 1'b0;
            waits         <= WAITS_RESET;
            fine_gain     <= FINE_GAIN_RESET;
            centre_angle  <= '0;
            latency       <= LATENCY_RESET;
            slow_k        <= SLOW_K_RESET;
            centre_limit  <= CENTRE_LIMIT_RESET;
            track_limit   <= TRACK_LIMIT_RESET;
        end else begin
            restart <= write_ctrl && reg_wdata[0];
            if (write_ctrl) begin
                warm_value    <= reg_wdata[1];
                warm_written  <= 1'b1;
                centre_enable <= reg_wdata[2];
            end

            // software writes win over the sequencer's results in the same cycle
            if (reg_write && reg_addr == BAND) begin
                band_value   <= reg_wdata[2:0];
                band_written <= 1'b1;
            end else if (band_write) begin
                band_value   <= band_found;
                band_written <= 1'b1;
            end
            if (reg_write && reg_addr == CODE) begin
                code_value   <= reg_wdata[9:0];
                code_written <= 1'b1;
            end else if (code_write) begin
                code_value   <= code_found;
                code_written <= 1'b1;
            end
            if (reg_write && reg_addr == TRIM) begin
                trim_value   <= reg_wdata[3:0];
                trim_written <= 1'b1;
            end else if (trim_write) begin
                trim_value   <= trim_found;
                trim_written <= 1'b1;
            end

            if (reg_write) begin
                case (reg_addr)
                    WAITS:        waits        <= reg_wdata;
                    CENTRE_ANGLE: centre_angle <= reg_wdata[7:0];
                    FINE_GAIN:    fine_gain    <= reg_wdata[7:0];
                    LATENCY:      latency      <= reg_wdata[3:0];
                    SLOW_K:       slow_k       <= reg_wdata[9:0];
                    CENTRE_LIMIT: centre_limit <= reg_wdata;
                    TRACK_LIMIT:  track_limit  <= reg_wdata;
                    default: ;
                endcase
            end
        end

    // read back
    logic [15:0] read_value;

    always_comb begin
        case (reg_addr)
            CTRL:         read_value = {13'd0, centre_enable, warm, 1'b0};
            STATUS:       read_value = {slips, holds, slow_gear, cal_fail, lock_lost, locked, state};
            BAND:         read_value = {13'd0, band};
            CODE:         read_value = {6'd0, code};
            TRIM:         read_value = {12'd0, trim};
            WAITS:        read_value = waits;
            CENTRE_ANGLE: read_value = {8'd0, centre_angle};
            FINE_GAIN:    read_value = {8'd0, fine_gain};
            LATENCY:      read_value = {12'd0, latency};
            SLOW_K:       read_value = {6'd0, slow_k};
            CENTRE_LIMIT: read_value = centre_limit;
            TRACK_LIMIT:  read_value = track_limit;
            DAC:          read_value = {6'd0, dac_code};
            COUNT:        read_value = count;
            default:      read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        reg_rdata <= '0;
        else if (reg_read) reg_rdata <= read_value;

endmodule
