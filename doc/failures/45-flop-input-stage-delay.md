# Flop input stage too slow

To move the flop's zero from -14.8 ps we put one inverter ahead of the phase splitter on d, and swapped the splitter's outputs to keep the polarity. With a 2/1 um inverter driving the splitter, q stayed at 0 over the whole sweep from -14 ps to +3 ps, so the inverter added more than 18 ps. The delay then fell with the inverter's size: 6/3 um gave +1.0 ps, 9/4.5 um gave -0.75 ps, and 7/3.5 um gives +0.25 ps at tt, +0.75 ps at slow and +0.5 ps at fast. Runs: benches/flop_local.py at tt, slow and fast, schematic.
