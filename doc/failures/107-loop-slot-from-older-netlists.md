# Loop deck's divider slot chosen on older netlists

The first whole-loop run with the logic in d_cosim (`python3 benches/loop.py` at tt, schematic, 465 ns) was set up from a hand run of the same deck to 180 ns, which showed the divided edge 1280 ps ahead of the replica clock. Moving the reference 2 ns later was meant to leave the edge one slot ahead. Between the two runs the injector's pulse_centre tap moved, and the run found the edge 163 ps behind the replica clock instead. The first decision read late, so alignment had to take the long way round, issued five holds by the end of the run and never reached tracking. The bench exited with "the code never left the alignment offset".

Note that the dividers' reset moves the divided edge only in steps of four output cycles, because it starts the TSPC divide-by-4 and not the CML stages. The reference's phase picks the output cycle that injection locks to, one slot a step. The deck now starts the reference at 3.0 ns, from a hand run to 120 ns on the netlists of the final run. Any change of the injector or the replica moves the slot again, so the hand run must be repeated with it.
