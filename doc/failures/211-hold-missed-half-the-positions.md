# A hold missed at half the positions at passives_slow

At passives_slow (ff MOS, npn13G2 at bcs, rppd and cap_cmim at wcs, 1.575 V, 27 C, 5.0 GHz) a rising edge of hold moved div_i by one input cycle at four of the eight positions of benches/hold.py and did nothing at the other four. The positions that miss (1, 3, 5 and 7) are the ones whose hold edge comes half an input cycle (100 ps) after a position that works. At those four, div_i's periods around the edge stay within 1 ps of 16 input cycles, and nothing happens when hold falls either, so the hold path never forced the master.

| Position | Shift while hold is high | Shift when hold falls |
|---|---|---|
| 0, 2, 4, 6 | 200.5 to 201.0 ps | -0.40 to +0.02 ps |
| 1, 3, 5, 7 | 0.72 to 0.80 ps | -0.23 to -0.18 ps |

The bench records only div_i and the tank, so the run does not show where the edge is lost. Because the result follows the half of the input cycle in which hold rises, the synchroniser's taps or the xor's pulse that "hold swallowed the wrong number of cycles" retimed are the first suspects. At this crossing the rppd loads and cap_cmim are slow while the NMOS switches are fast. In the same set, every position swallows exactly one cycle at slow_cold (where the bench still fails on the offset of "The hold path's enable at slow_cold"), fast_hot_low and passives_fast, and the datasheet's run of `make hold` at tt does the same. The fast corner has not been run.

This goes to the owner of cml_div23, together with the fast corner's run of the hold bench. Run: `python3 scripts/crossings.py --bench hold --corner passives_slow` (benches/hold.py, eight positions one after another), schematic, 2026-12-21, commit 327b3b1.
