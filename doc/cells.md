# Leaf cells

Every leaf cell is an xschem schematic in `xschem/`, netlisted by `make netlist` into `build/netlist/CELL.spice`. The port order of the subcircuit is the order of the pin symbols in the schematic and must match the table below, because the hand-written levels in `spice/` instantiate the cells by position.

Supplies are vdd (1.5 V, oscillator and CML) and vdd_logic (1.2 V, CMOS), each within 5%, and gnd. Every schematic carries its own estimated wire loads as capacitors named `Cw*` on its long nets, and the kit computes junction areas from w and ng.

## Signal levels

| Net | Level |
|---|---|
| tank_p, tank_n | DC at vdd through the coil's centre tap, swing about 0.5 V peak on each side |
| CML nets (`*_p`, `*_n` between tank_buffer, cml_div23, cml_div2, cml_to_cmos and replica) | high level vdd, about 0.45 V single-ended swing |
| ib_osc, ib_cml, ib_inj | bias voltages at the base of a unit npn13G2 (Nx=1) carrying 100 uA over a 2 kOhm rppd emitter resistor. A consumer tail of N x 100 uA uses npn13G2 with its base on the line and 2 kOhm / N of rppd in its emitter |
| vbase | Colpitts base bias, one VBE plus the tail headroom, tracking VBE |
| ctrl[15:0] | varactor controls, 0 to vdd_logic, filtered |
| band[2:0], code[9:0], inj_en, hold, rst, en | 1.2 V CMOS, active high |
| ref_in, ref_clk, pulse_centre, div_i, div_q, clk_logic, q | 1.2 V CMOS |
| clk_out | 1.2 V CMOS into 50 fF |

Increasing band or code lowers the oscillator frequency. The sampling flop's q is 1 when the divided edge (div_i rising) arrives before its clock edge, which means the oscillator leads and its frequency must come down.

## Ports

| Cell | Ports, in order |
|---|---|
| bias | vdd gnd en ib_osc ib_cml ib_inj vbase |
| colpitts | vdd gnd tank_p tank_n ib_osc vbase |
| capbank | tank_p tank_n band[2:0] ctrl[15:0] vdd vdd_logic gnd |
| varactor_dac | code[9:0] ctrl[15:0] vdd_logic gnd |
| ref_buffer | ref_in ref_clk vdd_logic gnd |
| injector | ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd |
| tank_buffer | tank_p tank_n out_p out_n ib_cml vdd gnd |
| cml_div23 | in_p in_n hold out_p out_n ib_cml vdd vdd_logic gnd |
| cml_div2 | in_p in_n out_p out_n ib_cml vdd gnd |
| cml_to_cmos | in_p in_n out ib_cml vdd vdd_logic gnd |
| tspc_div4 | clk rst div_i div_q vdd_logic gnd |
| replica | in out trim3 trim2 trim1 trim0 ib_cml vdd vdd_logic gnd |
| bb_flop | d clk q vdd_logic gnd |
| output_buffer | in_p in_n clk_out ib_cml vdd vdd_logic gnd |

Buses are written bit by bit in the netlist, most significant bit first (band[2] band[1] band[0]). In xschem a bus pin is labelled `band[2:0]`, which the netlister expands in that order.

## Notes on the cells

Every schematic is drawn by hand, with wires, in signal-flow order.

| Cell | Note |
|---|---|
| colpitts | the vdd port is not connected inside the cell, because the collectors take vdd through the coil's centre tap |
| injector | differential: one pulse into each side, half an output period apart, from degenerated NMOS sinks mirrored from ib_inj under an npn13G2 pair whose base sits at 0.9 vdd; the width and spacing cells are foot-starved from the same mirror; the width cells' starved nodes carry cap_cmim loads so that the pulse keeps its width at fast; pulse_centre is a small tap on the input stage `a`, ahead of both width windows, so its edge leads the injected current's centre (60 ps at tt in `make injector`) |
| tank_buffer | a 20 fF cap_cmim from each tank node into a common-base npn13G2 biased at 0.4 mA, twice the capacitor's peak current at the largest swing, so the buffer crosses zero at the tank's extremes; the divider level feeds it tank_n on its first input, because zero angle is the trough of tank_p |
| cml_div23 | the latches' clocks are AC-coupled from in_p and in_n; one rising edge of hold swallows exactly one input cycle about 4 ns later, through a synchronizer, an xor and a retiming latch that force the master for one transparent phase; hold must stay high, and then low, for at least 8 ns; the hold path draws nothing while hold is low; latch tails are NMOS, mirrored from ib_cml |
| cml_div2 | AC-coupled clock, NMOS tails mirrored from ib_cml |
| cml_to_cmos | the ib_cml and vdd ports are not connected inside the cell |
| tspc_div4 | clocked-inverter (C2MOS) flops in a synchronous Johnson counter, so div_i and div_q are valid only while clk runs; rst clears the counter over clock edges |
| replica | a shaped first stage (the edge into the tank_buffer copy has the tank's slope), then copies of the divider stages at the real cells' current densities, and a full-size output stage into bb_flop's clock; out rises every 8 reference cycles; a 4-bit trim of binary cap_cmim on the gate-driver node, each switched to gnd by an NMOS, adds delay (code 0 shortest, 0.6 to 1.8 ps a step over corners), set by the logic's centring step; the fixed caps CTF on the gate-driver node and CR0 on r0 place the range, so that the best code is 2, 13 and 9 at tt, slow and fast |
| bb_flop | a sense-amplifier flop: d through an inverter into a true side (inverter) and a complement side (pass gate), the pair's tail on clk; an inverter pair on each of the pair's outputs drives the SR latch, so the latch's state-dependent load does not reach the pair (it gave 2 ps of hysteresis) |
| varactor_dac | the 4 MSBs switch 15 segments in groups of 8, 4, 2 and 1 through local drivers; the 6 LSBs set segment 15 from a 64-unit string of 2 kOhm units with half units at both ends, so the tap sits at (code + 1/2)/64 and is monotonic |
