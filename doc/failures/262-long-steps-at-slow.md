# Long steps failed to converge at slow

The lock run at slow stopped with "timestep too small" three times. With a 100 ps step limit it stopped at 24.8 ns in the replica (an npn13G2 whose self-heating node went to NaN), and at tt a 200 ps limit stopped in the bias cell's start-up at 16.9 ns. With a 50 ps limit and breakpoints every 20 ps for the first 40 ns it still stopped at slow at 40.5 ns, on the first reference falling edge after the breakpoints ended. ngspice lowers trtol to 1 for a deck with XSPICE devices, and the deck had set it back to 7 (xtrtol=7), so the step grew through the edge and Newton diverged.

The decks now run with a 50 ps step limit, breakpoints every 20 ps up to 40 ns and xtrtol=2. The same lock run at slow then ran to its end (110 ns test, 195 points a reference cycle; 253 with trtol 1).
