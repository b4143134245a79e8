# Colpitts core did not start

With C1 of 250 fF, 380 fF across the emitters and Nx = 2 core devices, a 50 fC kick decayed with a 1 ns time constant, the same as the bare tank. At 2 mA the emitter conductance (77 mS) swamped C2's admittance at 5 GHz, so the C1 current returned through the core in quadrature and gave almost no negative conductance, and the emitter and base resistance of Nx = 2 cut gm further. Seen in osc.py single runs at tt, band 3, code 512, and in a small-signal check of the tank impedance with and without the core biased.

C2 is now about 2 gm over omega (2.45 pF across the emitters, 4.9 pF a side), C1 is 1.4 pF, and the core uses Nx = 6. The two series capacitors replace the fixed tank capacitor. The tank impedance at resonance turned negative and the same run grows, though slowly (about 6 ns time constant).
