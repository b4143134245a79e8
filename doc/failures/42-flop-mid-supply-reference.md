# Sense-amplifier flop against a mid-supply reference

The first bb_flop compared d with a 0.6 V rppd divider. The reference side of the pair barely conducts at 0.6 V, so the latch had not resolved when a late d edge arrived, and d won whenever it rose within about 73 ps after the clock. We replaced the reference with a phase splitter (an inverter for the complement and a pass gate for the true side), so one input is always fully on. The tt offset became -14.8 ps. That still lies outside the ±10 ps row, so the d path needs about 15 ps of extra delay. A two-inverter delay overshot past +12 ps and was taken out again. Runs: benches/flop_local.py at tt, schematic.
