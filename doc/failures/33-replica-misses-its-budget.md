# Replica misses its 2 ps budget

The replica's job is to reproduce the injector delay (pulse_centre to the injected current's centroid) plus the divider path (tank_p trough to div_i) within 2 ps at tt, slow and fast. Measured with benches/replica.py against the netlists in the tree at 23:25 UTC (schematic), it does not.

| Corner | Replica (ps) | Divider path (ps) | Divider copy (ps) | Copy error (ps) | Injector (ps) | Replica error (ps) |
|---|---|---|---|---|---|---|
| tt | 541.5 | 387.6 | 402.1 | +14.5 | -72.7 | +226.5 |
| slow | 710.4 | 504.8 | 518.7 | +14.0 | -109.2 | +314.8 |
| fast | 408.8 | 297.5 | 304.9 | +7.4 | -47.1 | +158.4 |

There are two causes. The injector section of the replica copies the first-cut injector, whose pulse_centre came ahead of its current pulse. The injector in the tree now puts pulse_centre 47 to 109 ps after the centroid, and that lag moves by 62 ps over the corners. A replica that starts from that edge would have to be shorter than the divider path itself, which no copy of the path can be. The divider copy (the replica from its first analog edge on) tracks the divider path to within 7.1 ps over the three corners, not 2 ps. Its latch copies toggle once per reference cycle and settle fully, while the real latches run at 2.5 and 1.25 GHz with partial swing, so their delays scale differently with process and temperature. The cml_div23 in the tree also no longer has the clock gate that the replica copies, and its tails are now NMOS.

The fix needs a pulse_centre tap ahead of the injected pulse by a delay that tracks it, and a replica copied again from the current cml_div23, cml_div2 and injector. Where the divider copy still misses, the fallback is the 3-bit replica trim set by the centring step (architecture plan, Operation). Neither is built.
