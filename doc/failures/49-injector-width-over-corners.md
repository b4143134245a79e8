# Pulse width of a plain inverter line across corners

A first version of the new injector took the p and n windows from taps of a plain inverter line (NAND of a rising and a later falling tap). In a hand deck with ideal sine sources on the tank (tt, slow, fast) the current pulse was 126, 199 and 80 ps wide. At slow the pulse is about one output period wide, so the sixteenth harmonic nearly cancels: 0.0014 mA against 0.10 mA at tt.

Two ways of making the width follow the bias did not work. Starving the line stages with a PMOS head and an NMOS foot gave 248, 359 and 190 ps, because the series devices, not the starving current, set the delay. An rppd resistor between stages gave slow ramps at the taps, and the n window never opened.

We now set the spacing and the widths with three cells whose falling edge is pulled down by an NMOS foot on vg, the mirror's own gate line, behind a 4u stack device that is stronger than the foot. The window then starts on a and ends on a tapped copy of b, so only one edge of each cell counts. Across corners the width still runs 82, 127 and 56 ps and the p-to-n spacing 117, 152 and 95 ps at tt, slow and fast (`benches/injector.py`, schematic), which is the main reason why the lock range moves across corners (failure 52).
