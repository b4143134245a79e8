# The fine string's tap followed the count of set bits

Bit k of the fine string either shorts 2^k units with a transmission gate or leaves them in. A set bit therefore leaves its gate's on-resistance where the units were, and the tap moved with the number of set bits as well as the code. A static sweep at slow found steps of 0.79 LSB from every even code and 1.57 LSB from code 31 of a segment. The on-resistance was 0.03 to 0.05 of a unit in the half next to gnd and 0.09 to 0.17 in the half next to vtop, where the NMOS has the least gate drive.

In bench model at slow this gave a gain ratio of 3.85 and a largest step of 1.97 times the mean. Both 1 ms temperature ramps lost LOCKED three times, 1848 reference cycles each, as the code crossed the 64-code boundaries at 448, 384 and 320. Just above each boundary the steps were smallest (160 to 225 kHz), so the slow gear, one code per 192 decisions, fell behind the drift. A run of one decision then outlasted lock_detect's 4 SLOW_K + 64 cycles, and the sequencer aligned again.

Wider gates (36u, and 24u with a 10 kOhm RF15) cut the steps to 1.29 LSB, but dac_settle rose to 34 to 42 ns against 25.6. Their larger charge kick recovered through the string with a time constant of about 30 ns.

Fix: each resistor is lengthened by its own gate's on-resistance at the tap's usual level (the mean of tt and slow, 50 to 300 Ohm), so a set bit and a clear bit add the same resistance. RVB is lengthened to 39.3 kOhm so that the string still spans one coarse step. Static steps are 0.97 to 1.03 LSB at tt, 0.92 to 1.24 at slow and 0.80 to 1.03 at fast.
