# The output drifted through the phase step

The agree bench's first deck at tt put a 20 ps reference phase step at cycle 15 (48 ns). The whole transistor deck starts with uic from a supply ramp, and the bias cell brings the Colpitts tails up only after about 20 ns (vbase charges its 2.4 pF from the mirror's current), so the oscillator started at 22 ns and was still pulling in and growing its swing when the step came. The output's delay kept rising by about 0.5 ps a cycle through the response.

Presetting more nodes did not help. The varactor gates and the channel node take `.ic` values, but at the first time point the tank rises with the supply and kicks the gates through the coupling capacitors, and the channel settles near 0.30 V in an oscillating tank rather than at vdd_logic (an oscillator-only hand run at tt, 150 ns). With the channel preset to 0.30 V the oscillator locked later (cycle 27 instead of 17), because the early frequency offset was larger. An operating point of the whole deck does not converge, so it cannot start from one.

Moving the step later was not enough either. With one 25 ps step at cycle 24, the fast corner's output still drifted by 1 to 2 ps a cycle before and after the step (gates and channel settling), and the response read 20.7 % off the model, most of it drift. Fitting a line to the cycles before the step did not work at tt, where the drift before the step is the end of the pull-in and reverses sign (31.8 % against 10.8 % without it).

The reference is now delayed by 25 ps at cycle 21 and returns at cycle 28, and the bench compares the mean of the two normalised responses, each read from the cycle just before its own step. A drift that is straight over the 14 cycles cancels, and the model's plant goes through the same two steps.
