// Behavioural oscillator, dividers and sampling flop around ilcm_logic, for Icarus only.
// The injection phase follows Adler's equation in 100 ps steps, the divided output is
// the Johnson pair of the output cycle count less the holds, and the flop compares
// div_i with a replica clock every eight reference cycles.

`timescale 1ns / 1ps

module plant #(
    parameter real STEP_NS = 0.1
) (
    input  logic       run,
    input  logic [2:0] band,
    input  logic [9:0] dac_code,
    input  logic [3:0] trim,
    input  logic       inj_en,
    input  logic       hold,
    output logic       clk_logic,
    output logic       div_i,
    output logic       div_q,
    output logic       early
);

    localparam real PI = 3.14159265358979;
    localparam real REF_NS = 3.2;
    localparam real TARGET_GHZ = 5.0;
    localparam real REPLICA_NS = 6.9;

    // tuning at tt: 90 MHz a band, 0.3 MHz an LSB, band 3 on target at the centre code
    real centre_code = 488.0;
    real shift_ghz = 0.0;
    real lock_range_ghz = 0.019;
    real replica_error_ps = 0.0;
    real trim_step_ps = 1.5;
    int  start_slot = 15;
    bit  reference_on = 1'b1;

    real theta = 0.0;
    int  holds = 0;

    function automatic real free_ghz();
        return TARGET_GHZ + shift_ghz + 0.09 * (3.0 - band) - 0.0003 * (dac_code - centre_code);
    endfunction

    // output cycles counted by the divider, at this instant
    function automatic real divided_cycles();
        return TARGET_GHZ * ($realtime - REPLICA_NS) + theta / (2.0 * PI) - holds - start_slot;
    endfunction

    function automatic logic [1:0] johnson(input real count);
        int quarter;
        quarter = $floor(count / 4.0);
        case (((quarter % 4) + 4) % 4)
            0: return 2'b10;
            1: return 2'b11;
            2: return 2'b01;
            default: return 2'b00;
        endcase
    endfunction

    initial begin
        clk_logic = 1'b0;
        div_i = 1'b0;
        div_q = 1'b0;
        early = 1'b0;
    end

    // phase
    always #(STEP_NS) if (run) begin
        real offset_ghz;
        offset_ghz = free_ghz() - TARGET_GHZ;
        theta = theta + 2.0 * PI * STEP_NS * (offset_ghz - ((inj_en && reference_on) ? lock_range_ghz * $sin(theta) : 0.0));
        {div_i, div_q} = johnson(divided_cycles());
    end

    // each hold swallows one output cycle, half a nanosecond after it rises
    always @(posedge hold) if (run) #0.5 holds = holds + 1;

    // reference and clk_logic
    always #(2.0 * REF_NS) if (run && reference_on) clk_logic = ~clk_logic;

    // Replica clock every eight reference cycles, half a nanosecond after a clk_logic
    // edge, where the right slot's div_i edge sits with no phase error, moved by the
    // replica's error and trim.
    logic [1:0] phase;

    initial begin
        real next_ns;
        for (int k = 0; ; k++) begin
            next_ns = 8.0 * REF_NS * k + REPLICA_NS + ((trim - 8) * trim_step_ps + replica_error_ps) / 1000.0;
            if (next_ns > $realtime) #(next_ns - $realtime);
            if (run && reference_on) begin
                phase = johnson(divided_cycles());
                early = phase[1];
            end
        end
    end

endmodule
