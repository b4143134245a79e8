# Colpitts capacitor ratio wasted the core's gm

With C1 of 1.4 pF and 2.45 pF across the emitters (4.9 pF a side) only about a fifth of the tank swing reached the emitters, and the core gave -4.1 mS differential at 5 GHz against 3.2 mS for the coil alone. Seen in an AC sweep of the colpitts cell with its bias, after osc.py at tt showed bands 4 to 7 ringing down.

For a common-base Colpitts the negative conductance is gm C1 C2 omega squared over (gm squared plus omega squared (C1 + C2) squared) a side, which for a given series capacitance peaks with C1 equal to C2 a side. C1 is now 36.5 um square and C2 25.4 um square across the emitters, with Nx = 10 core devices and 2.5 mA a side. The core now gives -7.0 mS at 5.7 GHz and -6.4 mS at 4.7 GHz, for about 30 fF less tank capacitance than before.
