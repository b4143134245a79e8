# Loop deck from the operating point started two and three slots ahead

The first short run of bench loop from its operating point (`python3 benches/loop.py --stop-ns 100` at tt, schematic, kick at 0.15 ns, reference from 1.0 ns) locked with the flop clock 384 ps after the divided edge, two slots ahead where one was wanted. The kick also fell inside the first 0.25 ns of the run, in which the co-simulated logic still drives band, code and trim low although the operating point holds them at the straps.

The kick was moved to 0.35 ns, out of that interval. The next run, to 175 ns, locked three slots ahead (584 ps), and its single hold moved the edge to 383 ps. Both runs showed a second hazard: when injection came on the tank ran 74 to 90 ps ahead of the phase it locked to, close to the 100 ps at which it locks to the neighbouring slot instead, so a small change of the netlists could move the slot.

The reference now starts at 0.52 ns: 400 ps earlier for the two slots, and 80 ps more to bring the tank near its locked phase at injection. In the run to 500 ns the tank was 7 ps from its locked phase, the edge locked 182 ps ahead, and one hold put it 12 ps late in the right slot, as alignment wants. That run ended 3.7 ns too early: the phase settled 86.6 ns after tracking started and the 64-cycle window began just before, so the run now lasts 520 ns. In the run to 520 ns (46.7 CPU minutes) the window begins 16 ns after the phase has settled, and the output is 15.7 ppm below 16 fref over it.
