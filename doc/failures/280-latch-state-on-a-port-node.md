# Initial state on a latch output that is a port

The first operating-point start of the chain with the prescaler's latches held in one state (tt, stored calibration, 14 ns) set `.ic` on `xcore.xdiv.xd23.out_p` and the like. Those outputs are ports of cml_div23 and cml_div2, so inside the divider level they carry the parent's net names (`xcore.xdiv.d23_p`, `xcore.xdiv.d2_p`). ngspice only printed "IC on non-existent node ... ignored" and solved the operating point with the slave latches free, so the start was not the one the deck meant. The run stopped only because a saved vector had the same wrong name.

The start now names the master outputs inside each cell and the slave outputs by the divider level's nets, and the benches fail on that warning, so a renamed port can no longer leave the latch state undefined.
