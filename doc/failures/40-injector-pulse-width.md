# Injector pulse width off the sixteenth harmonic

With eight delay stages between the two NOR inputs, the current pulse at tt was 203 ps wide at half height, one output period, so its sixteenth harmonic nearly vanished (inj_h16_ma = 0.007 with 8.1 mA peak). Four stages gave a 27 ps runt of 1.1 mA because the switch gate never reached the rail. Six stages gave 140 ps and 0.12 mA, and 170 ps and 0.066 mA once the midpoint tap drove a larger pulse_centre inverter. The gate taper still rounds the pulse and the peak stays near 8 mA, so the width and peak need another pass (a faster gate driver, or five stages with a stronger switch). Runs: benches/injector.py at tt, schematic.
