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
| ctrl[15:0] | varactor controls, 0 to 0.45 vdd_logic, filtered. A higher code pulls the lines lower, which adds capacitance |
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
| capbank | band[k] switches 2^k cap_cmim pairs across the tank. Each ctrl line drives the sources and drains of four NMOS varactors (4.2u/0.5u, ng=4), two on each tank node. A varactor's gate is coupled to its tank node by a 5.5 um cap_cmim and biased through a 100 kOhm rhigh (a long rppd would load the tank with its own capacitance) from bias_a (0.34 vdd_logic) or bias_b (0.64 vdd_logic). The two biases stagger the two C(V) curves, and their sum is nearly linear over the line's 0 to 0.45 vdd_logic at every corner. bias_a and bias_b come from an 80 kOhm ladder on vdd_logic (about 15 uA) with a 25 um cap_cmim on each node |
| injector | differential: one pulse into each side, half an output period apart, from degenerated NMOS sinks mirrored from ib_inj under an npn13G2 pair whose base sits at 0.9 vdd; the width and spacing cells are foot-starved from the same mirror; the width cells' starved nodes carry cap_cmim loads so that the pulse keeps its width at fast; pulse_centre is a small tap on the input stage `a`, ahead of both width windows, so its edge leads the injected current's centre (60 ps at tt in `make injector`) |
| tank_buffer | a 20 fF cap_cmim from each tank node into a common-base npn13G2 biased at 0.4 mA, twice the capacitor's peak current at the largest swing, so the buffer crosses zero at the tank's extremes; the divider level feeds it tank_n on its first input, because zero angle is the trough of tank_p |
| cml_div23 | the latches' clocks are AC-coupled from in_p and in_n; one rising edge of hold swallows exactly one input cycle about 4 ns later, through a synchronizer, an xor and a retiming latch that force the master for one transparent phase; hold must stay high, and then low, for at least 8 ns; the hold path draws nothing while hold is low; latch tails are NMOS, mirrored from ib_cml |
| cml_div2 | AC-coupled clock, NMOS tails mirrored from ib_cml |
| cml_to_cmos | the ib_cml and vdd ports are not connected inside the cell |
| tspc_div4 | clocked-inverter (C2MOS) flops in a synchronous Johnson counter, so div_i and div_q are valid only while clk runs; rst clears the counter over clock edges |
| replica | a shaped first stage (the edge into the tank_buffer copy has the tank's slope), whose r0 step comes from an npn13G2 tail mirrored from ib_cml and switched by an NMOS, against a vref0 drop from an NMOS-set current into rsil, so that the first edge follows the injector over temperature and MOS corner, then copies of the divider stages at the real cells' current densities, and a full-size output stage into bb_flop's clock; out rises every 8 reference cycles; a 4-bit trim of binary cap_cmim on the gate-driver node, each switched to gnd by an NMOS, adds delay (code 0 shortest, 1.3 to 2.4 ps a step over the signoff corners), set by the logic's centring step; the fixed cap CR0 on r0 places the range, so that the best code is 5, 9 and 5 at tt, slow and fast |
| bb_flop | a sense-amplifier flop: d through an inverter into a true side (inverter) and a complement side (pass gate), the pair's tail on clk; an inverter pair on each of the pair's outputs drives the SR latch, so the latch's state-dependent load does not reach the pair (it gave 2 ps of hysteresis) |
| varactor_dac | the 4 MSBs switch ctrl[14:0] in groups of 8, 4, 2 and 1. Each group has one inverter on its code bit, and each line a divider from that inverter (RA, 44.4 kOhm less the driver's resistance, and RB, 36.4 kOhm to gnd). A line sits at 0.45 vdd_logic while its bit is clear and at gnd while it is set, with 20 kOhm into the line. The 6 LSBs set ctrl[15] from a string of 2 kOhm units with 0.2 kOhm ends that runs from gnd to vtop, and the tap falls as the LSBs rise. Bit k either shorts 2^k units with a 12u/12u transmission gate or leaves them in, and each of those resistors is lengthened by its gate's on-resistance at the tap's usual level (50 to 300 Ohm, most near vtop where the gates are weakest), so a set and a clear bit add the same resistance and the tap does not follow the count of set bits. vtop comes from four copies of a coarse line's off path, with the lower resistors lengthened to 39.3 kOhm to carry the string's 4 uA too and to make the string span one coarse step, and tracks the coarse off level over corners. CF is 24 fF on a coarse line and 100 fF behind 0.5 kOhm on the fine line, where it takes up the bypass switches' charge kicks |
