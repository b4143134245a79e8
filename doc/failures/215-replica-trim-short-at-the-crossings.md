# Replica trim too short at the crossings

With the replica and injector of the working tree (replica netlist of 2026-12-21 04:45 UTC, injector netlist of 03:53 UTC), benches/replica.py finds the replica's error beyond the reach of its 16-code trim at every crossing. At three of them the best code is an end of the range, and at all four the error left is far outside 2 ps.

| Corner | Error at code 8 | Trim range, codes 0 to 15 | Best code | Error at the best code | Divider copy error |
|---|---|---|---|---|---|
| slow_cold | -42.9 ps | 48.5 ps | 15 | -33.4 ps | -23.2 ps |
| fast_hot_low | +20.9 ps | 16.4 ps | 0 | +12.1 ps | +19.1 ps |
| passives_slow | +25.4 ps | 18.5 ps | 0 | +15.0 ps | +24.0 ps |
| passives_fast | -40.3 ps | see below | 12 | -28.3 ps | -28.7 ps |

Most of each error is the divider copy's own error against the divider path, and its sign follows the MOS process: the copy is short at ss and cold and long at ff. The injector's delay from pulse_centre to the injected current, which the replica must also carry, is 91.4, 51.8, 48.9 and 78.1 ps at the four crossings. At passives_fast the trim breaks down at its upper end. Codes 0 to 11 step by about 1 ps, code 12 adds 9.1 ps, and codes 13 to 15 read about +2 ns, so the replica's edge no longer pairs with the expected reference edge there. The run does not show whether the replica stops toggling or only slips an edge. At slow_cold the bench's code run and its full run also disagree by 24.0 ps at code 8 (code_run_difference_ps, under 1 ps at the other crossings), so the trim figures there are uncertain by about that much.

Each run also counts one SOA warning, the injector pair's VCE beyond 1.6 V in the first nanoseconds after power-up (1.9 to 3.1 ns at slow_cold, 1.7 to 6.0 ns at passives_slow). The datasheet records the same warning at tt, slow and fast.

This goes to the owner of the replica, with the redesign. Run: `python3 scripts/crossings.py --bench replica`, schematic, 2026-12-21, commit eddfa6a with the working tree's changes to the replica and the injector.
