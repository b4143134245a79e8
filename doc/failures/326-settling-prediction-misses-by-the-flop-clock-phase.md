# Settling run's predicted code misses its equilibrium by 3 to 8 codes

Bench settle straps its code where the lead decks' lead crosses zero, and its tracking then walks to the flop's zero. In the bench runs at tt, slow and fast by hand on the work tree of commit 062c537 it walked from the predicted code to the one below:

| Corner | Predicted | At the slow gear | Lead per code in the decks | Lead at the slow gear |
|---|---|---|---|---|
| tt | 467 | 475 | -0.76 ps | +1.14 ps |
| slow | 361 | 364 | -0.96 ps | -0.35 ps |
| fast | 573 | 569 | -0.41 ps | +2.72 ps |

Each code missed costs about 115 ns of fast gear. All three corners still reached the slow gear (1649, 1052 and 1680 ns).

Cause, in part: the lead decks average the lead over 8 reference cycles, but replica_clk rises once in 8 and always follows the same cycle of the 4-cycle pattern that tspc_div4's load puts on ref_clk (listed as ref_div). At slow and fast that cycle's pulse_centre came 4.0 and 2.3 ps after the mean of the four, and the replica's delay in the settling run was 1.4 and 0.15 ps longer than the lock run's at the same trim. In the lead decks tspc_div4 is never reset, so replica_clk followed another cycle of the pattern than in the settling run. The flop's own zero (the lead at which the tracking dithers) adds the last column. At tt the settling run did not record pulse_centre, so its 7 ps are not split.

Fix, not made yet: reset tspc_div4 in the lead decks as the settling run does and take the lead at the cycle that replica_clk follows, or give tspc_div4 its own reference output (ref_div), which removes the pattern.
