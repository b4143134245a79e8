# Replica's full run read before the bias had settled

A first cut of the shorter full run kept the uic start with 2 ns supply ramps and the tank and reference from 25 ns, and read the delays 8 to 22 ns after that. The error at code 8 came out +19.9 ps against +11.5 ps from the 166 ns run. The divider delay was still rising (406.4 to 410.2 ps over 13 ns, 412.6 in the long run), the injector delay falling from 105 ps towards 59.3 ps, and the replica's supply current still falling, so the bias cell had not settled 25 ns after the ramp.

The full run now starts from the operating point. There the divider and injector delays come within 0.15 ps of their final values after five reference periods, and the replica's delay to r4 within 0.4 ps at its first edge. The run lasts ten periods.
