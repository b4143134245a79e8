# Replica stages cancelled each other's errors

Once the replica bench timed each stage of the replica against its counterpart in the divider (benches/replica.py at tt, schematic, first-cut replica), two stages were far off and nearly cancelled. The cml_div2 copy took 124 ps against 42 ps, because the 48 fF trim capacitors on its outputs (added to take back time after the pulse_centre tap moved) slowed its edge to an RC ramp. The cml_to_cmos copy took 93 ps against 186 ps. Its input coupling has the real cell's 1.2 ns time constant, but its input toggles only every 6.4 ns, so the coupled node decays to the inverter threshold between edges and the next edge crosses it at once. The sum still came within 8 ps of the divider at tt, but the two errors do not move together, and at slow the copy was 29 ps late.

We removed the trim capacitors and the extra clock-coupling capacitors from the latch copies, so that each copy sees half of its real load. The converter copy's coupling capacitor is now 16 times the real one (17.9 um square), so it droops as much per edge as the real coupling does at 1.25 GHz. In the next replica design run (benches/replica.py with that netlist) the converter copy took 190 ps against 186 ps at tt, and 244 ps against 243 ps at slow. Because that node settles with a time constant near 20 ns, the replica bench now waits 90 ns before it measures.
