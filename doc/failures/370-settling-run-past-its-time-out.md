# Bench settle ran past its time-out

Sign-off gives bench settle 32 minutes, and the last CI run stopped it at tt. A run by hand at tt on the tree of commit 48495e2 with the working tree's tuning composition (wall clock on a loaded machine, close to CPU) took 16.5 minutes of fits and 31 minutes for a settling run of 2094 ns. The three lead decks had preset code 310. The fast gear walked to 313 to 317, the first 64-decision window restarted at 1047.6 ns when its span passed 4 codes, and the slow gear came only at 1879.6 ns. From a code within about 2 of the loop's own, it comes about 1050 ns in.

The lead decks missed the loop's code for four reasons, all measured at tt:

- The flop samples only the reference cycle that replica_clk follows, while the decks averaged the lead over 8 cycles. tspc_div4's load moves pulse_centre in a four-cycle pattern of about ±3 ps. The decks never reset tspc_div4, so their pattern stood two cycles from the settling run's. The followed cycle read 2.6 ps above the mean in the settling run (code 315) and 1.7 ps below it in the lead deck at code 356.
- The replica's output converter starts with empty coupling capacitors (CFIp and CFIn, charged through RFIp and RFIn), and its delay was still 1 to 4 ps short from 100 to 175 ns. The decks took the lock run's delay, read while it settled (474.8 ps at trim 2, against 478.7 ps in the settling run).
- The flop decides early only above a lead of about +1.5 ps, with the transitions spread from +0.9 to +2.0 ps over the settling run's flop clocks.
- The lock run read its angle at one pulse, so the same pattern moved it by 4.6 ps between runs, and the amplitude term with it.

The bench now searches for the code with the flop itself. A search run holds the settling run's tank, dividers, window and trim in the slot that alignment leaves, resets tspc_div4 at the settling run's instant, and lets the flop's decisions step the code (first a jump of the lead over the lead per code that the lock's own equations give, then 4, 2, 1 and 1 codes). The replica's couplings are charged to their operating point (fvm less the mean of r4_p and r4_n, from the chain's operating point) in the lock, search and settling runs, so the delay settles by the third edge and all three replicas follow the same reference cycle. Without the charge in the settling run, its replica followed a cycle two away from the search run's at fast and walked from the searched code 402 to 406 in 500 ns. The lock run now runs under the settling run's window, placed on a 20 ns run of the injector alone, and the amplitude term is solved on it, so the decay deck is gone. Its angle is averaged over the pulses, and its trim sweep takes codes 0, 5, 10 and 15 while it locks and halts after the last edge. The line function takes 4 pieces between measured points (145 points against 577).

At slow the settling run stopped 2.4 ns in on a timestep too small in the injector's and the replica's HBTs, with or without the replica's charge, and its chunk loop then resumed the aborted run without end (36 GB of record written in 45 minutes). inj_en now reaches the injector through a kit buffer, as in the other runs, with which the same deck passed, and the loop stops when a chunk makes no progress.

Runs of `benches/settle.py --runs settle_final` at each corner on the netlists in build/netlist, three at a time, with the machine's load between 4 and 11 on its 8 cores (CPU minutes as the bench prints them):

| Corner | Code searched | Code at the end | Slow gear | End | freq_error_ppm | Fits | Settling run | Total |
|---|---|---|---|---|---|---|---|---|
| tt | 363 | 364 | 1073.2 ns | 1287.6 ns | 2.564 | 14.77 | 23.06 | 37.83 |
| slow | 280 | 279 | 1052.3 ns | 1262.5 ns | 1.381 | 15.46 | 21.27 | 36.73 |
| fast | 402 | 403 | 1091.8 ns | 1310.6 ns | 0.180 | 14.53 | 24.30 | 38.83 |

Every corner now reaches the slow gear in the first window, but no corner comes under 24 CPU minutes. The settling run itself cannot be much shorter than 1260 to 1310 ns (tracking starts 228 ns in, the window takes 64 decisions of four reference periods, and the run stops 67 reference cycles after the gear), and it cost 1.0 to 1.1 CPU s a simulated ns under this load, against 0.7 to 0.8 with the load near 5. With that load the fits at tt took about 9.3 CPU minutes (each part timed on its own in the work runs, not in one bench run), so we estimate about 25 minutes for tt there.

A later CI run on the redrawn DAC and capbank stopped bench settle at tt again, and bench model at tt and slow, both past their time-outs on a machine that ran the benches side by side. Bench model's DAC step deck now runs at 100 ps steps (settling within 0.13 ns of the 20 ps steps at slow, by hand) and its injector part leaves out the leak run, which the model does not take. In the clean-clone run of commit 8bf3691, with 8 benches at once on 8 cores, bench settle took 19.01 / 17.42 / 21.13 CPU minutes at tt / slow / fast (fits 6.5 to 8, settling run 14.6 to 15.1) and bench model 9.20 / 10.92 / 10.22, all within their time-outs; bench settle is still over its aim (settle_cpu).
