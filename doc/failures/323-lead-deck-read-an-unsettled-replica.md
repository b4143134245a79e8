# Settling bench's lead decks read the replica before it settled

The lead decks that predict the settling run's code first took the flop clock from replica_clk's own rises. replica_clk rises only once in 8 reference cycles, and within the 100 ns deck its delay after pulse_centre was 429, 461 and 471 ps at 46, 72 and 98 ns, against 474.5 ps for trim 2 in the lock run, whose replica has run 90 ns before the trim sweep. The lead at the end of the deck was therefore some 3 ps low, which is about 4 LSB of code. Run: bench settle's lead decks at tt, codes 468 and 487, by hand on the work tree of commit 062c537.

Fix: the flop clock of every reference cycle is taken as its pulse_centre rise plus the lock run's replica delay at the chosen trim, and the lead is averaged over the last 8 reference cycles.
