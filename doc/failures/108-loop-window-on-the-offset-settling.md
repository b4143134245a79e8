# Loop window started before the offset had settled

In the whole-loop run at tt (`python3 benches/loop.py`, schematic, 465 ns, 47.1 CPU minutes) the logic enabled injection at 61 ns, issued one hold at 164 ns and started tracking at 227.6 ns, as intended. Removing the 32 LSB alignment offset moved the output phase by 16 ps, with an overshoot to 29 ps at 259 ns, and it settled only about 290 ns into the run (settle_ns 57.9). The last 64 reference cycles start at 260 ns, so the least-squares fit of the output edges saw the end of that transient and gave -25.9 ppm against the 20 ppm of lock_typical. Over the last 48 cycles of the same run the error is +9.1 ppm.

The run must last until the window starts after the settling, about 515 ns (about 52 CPU minutes at the speed of this run), or the warm start must reach tracking earlier. Neither is done yet. The same run also ended with the divided edge 162 ps behind the flop clock: with the replica at trim 8 the neighbouring slot would sit about 38 ps early, more than the 16 ps that the offset moves the phase, so alignment stopped in the slot behind it and tracking has no zero to find.
