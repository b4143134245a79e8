# CI over its CPU time

The clean-clone runs of `.ci/run` of commits b3242bc and 364f702 took about 280 CPU minutes for `signoff run signoff/ilcm.toml`, against the 200 that CI may use and the plan's shares (loop 25, model 10 and agree 8 a corner).

Where the time goes, from runs by hand at tt on the committed netlists:

| Part | CPU minutes | Note |
|---|---|---|
| bench loop, 520 ns of the whole chain with ilcm_logic | 65.6 | the 64-cycle window starts 315 ns in, after tracking (227.8 ns) and settling (308 ns) |
| bench model, replica's full run (tank at 16 fref, divider, injector, replica, flop, 166 ns) | 8.5 | the replica's converter copy settles with a time constant near 25 ns |
| bench model, replica's code run (16 codes, 527 ns) | 10.5 at 5 ps steps, 5.9 at 10 ps | |
| bench model, bands, drift, DAC, ISF, injector, .noise | about 14 | 28 oscillator runs for the band table and drift |
| bench agree, the whole deck | 10.2 | uic start, the step at reference cycle 21 |

Two cuts are made: KLU in the loop deck (59.1 against 65.6 CPU minutes at tt with the same figures to the last digit) and 10 ps steps in the replica's code run (each code's delay against code 8 moves by 0.1 ps from 5 ps steps). KLU in the locked and cycles decks gave the same figures in about the same time (8.1 and 9.4 CPU minutes at tt) and is not used there. These cuts leave the total near 255 CPU minutes by hand (the tt runs counted for every corner) and 364 CPU minutes of user time for the whole .ci/run in the clean-clone run of commit 53dc2f2, so the item stays listed. What would cut more, and is not tried yet: the whole chain started from its operating point in bench agree, as bench locked does, with the step earlier; a shorter warm start in the logic's register defaults, which sets the loop's length; a code run of fewer trim codes, whose best code the replica_error row reads.

The loop's own 30 minutes are out of reach as it stands. In the run by hand 90% of its 132,891 time points sit at the 4 ps step limit, so its cost follows its length: the warm start (injection at 61.4 ns, one hold, tracking at 227.8 ns), the settling after the alignment offset comes off (80.3 ns) and the 64-cycle window of lock_typical (205 ns). A longer step is no way out: the trapezoidal rule runs an LC tank slow by about (ωh)²/12, an estimate of 6.6 MHz at 4 ps and 26 MHz at 8 ps, past the 21 MHz lock range.
