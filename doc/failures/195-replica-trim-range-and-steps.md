# Replica trim: range against steps

The trim is four binary cap_cmim on sw, the gate driver's output, each switched to gnd by an NMOS. The first sizes (4.1 fF a step, 1u switch a step) gave steps of 2.2 to 3.2 ps at tt but 3.0 to 4.8 ps at slow, and the code run showed that a step is largest when the other bits are off: the 0 to 1 step was 3.2 ps at tt and 4.8 ps at slow against about 2.2 and 3.1 ps from code 8 on. The caps were scaled to 0.45 of that (the LSB is the kit's smallest cmim), which gives 1.2 to 1.7 ps a step from code 2 up at slow. The 0 to 1 step stays at 3.4 ps at slow. A version with PMOS switches to vdd_logic, which keep the floating nodes from forward-biasing on the timed edge, brought it only to 3.0 ps and cost a quarter of the range, so it was not kept.

The spread to cover comes from the divider copy, which runs 7 ps late at tt and 6.5 ps early at slow. With r0's load cap cut from 32 to 6 fF the replica came 24 ps earlier at tt, and tt then sat at code 8, but slow needed more than code 15 and fast more than 15 as well, because that cut took more delay at slow. A fixed 6 fF on sw (CTF) and a 14 fF CR0 move every corner later by a CMOS-like delay, most at slow. Runs: the replica bench's code run on netlist variants, ILCM_CORNER = tt, slow and fast, schematic; the full replica bench gives the figures in the datasheet.
