# The injection angle still drifts after 20 ns

Started from the operating point, the chain locks within one reference cycle (the count over ten cycles is 160 in every run so far) but its injection angle keeps moving for longer than a short run lasts. At tt (locked bench, code 476) the angle fell from +7 to +2 ps over the 16 cycles from 20 to 73 ns, and the output ran 118 ppm slow over that window. At slow (code 392) it fell from +1 to -9 ps and the output ran 202 ppm slow. The tank swing falls by a few percent over the same time at tt and by 10% at slow in the cycles runs. The HBTs' self-heating settles in about 5 ns (rth times cth of the npn13G2 model), so it does not explain a drift of 50 ns or more; the slow node was not found.

The benches report what the window holds: the static offset is the mean over the window, and the locked bench prints its spread and the frequency error of the same window, so a reader can see the drift. The presets were chosen from runs of the same decks and windows, which puts the window's mean near zero but not its end.
