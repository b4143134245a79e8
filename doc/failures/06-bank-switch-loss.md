# Bank switches too lossy for the low bands

Bands 4 to 7 rang down after the kick at tt. An AC sweep of the capbank alone showed each bank unit with a Q near 14 at 5 GHz: the sg13_hv_nmos switch (80 um, ng 16) has 37 Ohm on-resistance at 1.5 V of gate drive, against about 800 Ohm of reactance for a unit's two 8.5 um plates in series. With all seven units on the bank added 0.65 mS to a tank whose coil alone is 3.2 mS, while the core gave only -4.1 mS. Seen in osc.py at tt (bands 4 to 7) and in the capbank AC check.

The switches are now 160 um with 32 fingers, which brings the band 7 bank loss to 0.49 mS. Wider switches buy little more, because their off-state junction capacitance grows with them and eats the band step and the top of the range.
