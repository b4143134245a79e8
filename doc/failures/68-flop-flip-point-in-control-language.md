# Flop flip point computed in the control language

benches/flop.sp sampled q after each clock edge and found the flip point with a `while` loop in the ngspice control language. That code had no test, and it had already failed once (see the failure note "Flop deck printed an offset without a flip"). The deck now runs the sweep and writes the waves (q, d, clk, both sources and vdd_logic), and `benches/flop_local.py --post` turns them into `offset_ps` through `measure.harmonic.flip_point`. The skew of each cycle is taken from the crossings of the two ideal sources, and q is read 1 ns after the clock source crosses half of vdd_logic, as the deck did before. A run whose q falls as d leads more is refused.

The deck bench needs `post = "python3 benches/flop_local.py --post"` in its entry of the sign-off configuration, since the deck itself no longer prints the figure. The PWL corners of d are written to 0.01 ps, so the measured skews differ from the nominal sweep grid (-8.875 ps in 0.25 ps steps) by up to 0.005 ps, and a flip point can move by that much against the old figure. tests/test_flop.py checks the script on a six-cycle case with a known decision pattern (tests/cases/flop_waves.txt).
