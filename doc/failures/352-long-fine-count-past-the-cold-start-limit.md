# A 256-cycle fine count pushed the cold start past 20 us

The first cut of the residual fix counted over 256 clk_logic cycles (1.22 MHz a count) at the end of fine acquisition. In the model's cold starts over the 0.5 MHz grid, the two off-grid references and 16 slots with bench model's sets (as `cold_start_figures` in model/loop.py runs them, the lead read at each exit from ALIGN) every start locked and every alignment ended in the right slot, but the worst start took 20.34 us at tt and 21.19 us at slow against the specification's 20 us. The count itself takes 3.3 us, and centring with its realignments took 11 to 12 us of the worst starts, so there was no room for it.

Fix: the long count runs over 128 cycles (2.44 MHz a count, 1.6 us). The same starts then all lock with every alignment right, the worst in 19.05 / 16.56 / 18.06 us at tt / slow / fast, and 18.59 / 16.56 / 18.06 us (`make model_rows`) once centring's realignments below the upper edge moved halfway to it.
