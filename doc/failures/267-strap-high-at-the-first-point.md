# Strap high at the first time point

The settling run at fast started from band 7 and code 610, but the logic drove code 98 onto the DAC from the first nanosecond, and with the alignment offset the oscillator ran far outside the lock range. The deck had replaced the strap tie cells with plain sources to save device evaluations, and those sources stood at 1.26 V from the first time point of the uic run while the supplies ramped. A short deck of the logic alone at fast reproduced it: with the supply ramping and the straps high from time zero, code bit 9 was low 80 ns in, and with the same straps rising with the supply over 2 ns the bits read 642, which is 610 plus the 32-LSB alignment offset. Only cal_code's top bit was lost. At tt and slow that bit is 0, and their runs drove the stored codes.

The straps now rise with the supply, as a tie cell's output does. Why d_cosim misses a bit that is high at the first point was not looked into.
