# The fine count's residual ate the alignment offset at tt

The logic bench on the offset in the band's own codes (`python3 benches/logic.py`, run folder build/runs/logic) failed 8 checks, where the fixed 32-LSB offset had failed none. At tt from slots 1, 5, 9 and 13 the first alignment ended a slot off (lead -195 ps) and only the second one, after centring, found the right slot (-13.8 ps). The slow cold start at 306.25 MHz did the same, and the off-grid start at 316.3 MHz ended in CAL_FAIL. In the model's run of the tt set from slot 1 the secant gave 17 codes, which is 7.5 MHz at the band's 0.44 MHz per LSB and so exactly half of fL_min. Fine acquisition had stopped with the oscillator 3.57 MHz above target, however, so the net offset at the flop was only 3.9 MHz (an angle of about 11 degrees at fL 21 MHz), too small to tell the right slot from its neighbour. A count on target is only known to ±1 count, which is ±4.9 MHz at the output and comparable to fL_min/2 itself. A larger secant gain (one count less in the divisor) and adding the final count error to the offset were both tried in the model and neither fixed slot 1.

Fix: fine acquisition ends with one more count over 128 clk_logic cycles (2.44 MHz a count), and the sequencer moves the code by that count's residual through the slope of the whole acquisition, from the first count at code 512 to the long one (FINE_GAIN where that spans fewer than 6 short counts), before it adds half of fL_min through the same slope. The logic bench (`python3 benches/logic.py`, build/runs/logic) then passes every check, 87 cases with all 16 slots at tt, slow and fast, and in the model's cold starts over the grid, the two off-grid references and 16 slots at each corner every first alignment ends in the right slot.
