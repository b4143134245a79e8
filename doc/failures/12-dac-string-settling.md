# Varactor DAC settled in tens of nanoseconds

The first DAC built its active segment from a binary-switched string of 8 kOhm units. At code 488 the tap's source resistance was about 116 kOhm, and it fed segment 15 through a 12.5 kOhm, 0.38 pF filter and the capbank's two gate networks. The MSB segments hung straight off the code buffers through the same filters, so a buf_1 on code[9] drove eight of them. The DAC testbench's decks, run at tt on that netlist before the change, put the one-LSB step from 511 to 512 at 71.6 ns before every ctrl line was within one LSB (76.2 ns at the varactor gates), and 512 back to 511 at 57.0 ns. The tracking loop needs two logic cycles (25.6 ns).

The string now has 2 kOhm units with half a unit at each end (9.4 uA at tt, at most 33 kOhm at the tap), 12u/12u bypass switches, and a local two-inverter driver for each MSB, scaled to the segments it drives. Every ctrl line sees about 3.5 kOhm into 100 fF: 3 kOhm after an MSB driver, 2.2 kOhm after the string, whose ends add about 1.3 kOhm. At tt the worst step (479 to 480, where all six LSB switch pairs change) settles in 16.5 ns and the boundary steps in 13.4 and 15.2 ns (`python3 benches/dac.py`, schematic).

The varactor gates lag the ctrl lines by the capbank's own 50 kOhm and about 100 fF per gate. For a full-swing line that alone takes about 21 ns to come within 1/64, so the gates settle in 27 ns at tt and 32 ns at slow. Faster gates need a smaller gate resistor in the capbank, not a faster DAC.
