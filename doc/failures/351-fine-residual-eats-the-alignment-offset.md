# The fine count's residual ate the alignment offset at tt

The logic bench on the offset in the band's own codes (`python3 benches/logic.py`, run folder build/runs/logic) failed 8 checks, where the fixed 32-LSB offset had failed none. At tt from slots 1, 5, 9 and 13 the first alignment ended a slot off (lead -195 ps) and only the second one, after centring, found the right slot (-13.8 ps). The slow cold start at 306.25 MHz did the same, and the off-grid start at 316.3 MHz ended in CAL_FAIL. In the model's run of the tt set from slot 1 the secant gave 17 codes, which is 7.5 MHz at the band's 0.44 MHz per LSB and so exactly half of fL_min. Fine acquisition had stopped with the oscillator 3.57 MHz above target, however, so the net offset at the flop was only 3.9 MHz (an angle of about 11 degrees at fL 21 MHz), too small to tell the right slot from its neighbour. A count on target is only known to ±1 count, which is ±4.9 MHz at the output and comparable to fL_min/2 itself. A larger secant gain (one count less in the divisor) and adding the final count error to the offset were both tried in the model and neither fixed slot 1.

Fix: not made. The offset before the lock edges are known needs the frequency after fine acquisition to much better than one 256-cycle count, for example a last count over a longer window, before fL_min/2 can be relied on.
