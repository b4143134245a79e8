# The varactor DAC turned back at every 64-code boundary

The whole transistor loop with ilcm_logic in d_cosim, warm-started from the stored calibration, locked at tt but not at slow or fast. At fast (band 7, code 575, trim 9) alignment issued 9 holds and the sequencer went to CAL_FAIL at 654 ns. At slow (band 0, code 374, trim 13) alignment ended a slot off, tracking walked the code from 374 to 354 by 1.6 us, and the output sat 22.6 ps from its zero-detuning phase. The model's cold starts failed in fine acquisition at slow and fast once its plant carried the DAC's measured curve across a segment.

The cause was the tuning element. Each ctrl line drove its varactor gates through the capbank's bias resistors from gnd to vdd_logic, and the varactors' large-signal C(V) is flat near both rails. The fine line's first and last codes of every segment barely moved the capacitance, and where the coarse line's switch and the fine line's restart did not cancel, the frequency turned back. Bench tuning on that netlist at tt (band 3) found 224 of the 1023 single-code steps zero or reversed, all at codes 0 to 13 of a segment, so the gain ratio was infinite. At slow, codes 374 to 399 moved the frequency by 0.7 MHz in all. The stored codes at slow and fast sat on these stretches, and so did the warm start's 25-code alignment offset, which then did not put the divided edge about 16 ps late.

On that netlist make loop_corners, which runs the same loop until LOCKED or CAL_FAIL, reached LOCKED at slow from both of its reference phases (at 1099.7 and 1162.6 ns, after 2 and 3 holds, with the code moving between 335 and 502 on the way), and its two fast runs were stopped unfinished. None of the benches in CI saw the fault. The settling run turned the 16 gate voltages linearly into an equivalent code, and the model interpolated its band tables between a few codes.

Fix: the varactors' sources and drains are now the ctrl line, and their gates are coupled to the tank through their own cap_cmim and biased from fixed levels (0.34 and 0.64 vdd_logic, staggered so that the sum of the two C(V) curves is nearly straight). Every line swings only from gnd to 0.45 vdd_logic, the fine string spans exactly one coarse line's swing, and a higher code pulls lines lower. Bench model now composes the frequency at every code from one line's measured large-signal capacitance and the DAC's static levels, and holds the gain ratio and the largest step in rows. The settling run takes the same curve through each line's level.

On the redrawn netlists (commit 8bf3691, by hand, four runs at once) make loop_corners reached LOCKED at slow from both reference phases, at 1664.4 and 1727.3 ns after 2 and 3 holds, with the code moving between 288 and 319 and the tank 2.30 ppm off 16 fref; each run took about 120 CPU minutes. The two fast runs had reached neither LOCKED nor CAL_FAIL after 158 CPU minutes each and were stopped unfinished.
