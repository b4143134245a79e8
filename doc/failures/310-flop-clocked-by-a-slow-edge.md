# Flop clocked by a slow edge

Bench settle's tracking does not settle where the flop clock's lead on div_i is zero. In the 2000 ns run at tt (bench of commit 7ce32bd), the flop's decision flipped when div_i's mid-swing crossing came 14.4 to 15.3 ps after replica_clk's, and the fast gear turned there. The 1000 ns runs of `make settle` at commit dc0a22a ended tracking at a lead of -14.2 ps at tt and -18.4 ps at fast, at codes 491 and 604.

Cause: in bench settle's run at tt in the clean-clone CI run of commit 83e67f1, replica_clk took 104.6 ps to go from 0.24 V to 0.96 V (div_i: 20.9 ps). The replica's last clocked stage (XMP74 and XMN74, 4 um and 2 um, each stacked under a clock device) drives the flop's clock input directly. That input is XMTAIL (12 um, 4 fingers) plus the four 1 um precharge PMOS. The StrongARM decides once its tail current has built up, which on a slow edge comes well after mid-swing. Flip point of bench flop's deck at tt with the clock's edge changed (d edges 40 ps, 0.5 ps steps):

| Clock edge (0 to 100%) | 15 ps | 25 ps | 40 ps | 100 ps |
|---|---|---|---|---|
| Flip point, d leading | +5.25 ps | +3.25 ps | +0.25 ps | -6.25 ps |

The flop bench itself runs only the 40 ps edge, so it reads 0.25 ps.

Effect:
- The loop's zero sits about 14 ps (tt) to 18 ps (fast) of lead from where bench locked measures the lead. static_offset takes the angle at zero lead, and flop_lead's 1.0 ps bound assumes the flop decides there, so neither figure sees the offset.
- Bench locked at code 491 (tt, commit dc0a22a) read a lead of -15.9 ps and an angle of -19.1 ps, with the reference spur at -27.4 dBc.
- A calibration written from these runs (code 491 at tt) broke bench loop at tt. With the 32-LSB alignment offset on top, the oscillator left the lock range, the logic issued 6 holds by 520 ns, and tracking never started. The stored calibration therefore stays the provisional one.

Tried at tt, not kept (commit dc0a22a netlists):
- A two-inverter clock input in bb_flop (11/5.5 um, then 8/4 um). Alone, it moved the flip point below -28 ps at a 40 ps clock edge. With a matching inverter pair on d (7/3.5 um each), the flip point was +4.25 ps at a 40 ps clock edge and -9.25 ps at 100 ps (+8.75 and -4.25 ps with the d pair's second inverter at 4/2 um). It depended more on the clock edge, not less.
- An inverter pair after the replica's last stage, driving the flop's clock, added 61 ps to the replica's delay (76 ps with that stage halved). The trim holds 22 ps, with tt at code 2 and slow at 13. The stage itself stayed slow with the light load: r5 to its output took 90.5 ps (113.8 ps into the flop), and the pair's first inverter then took 51.3 ps.
- The replica's last stage at twice its size (8/4 um, 4 fingers) gave replica_clk a 79.7 ps edge from 20 to 80% (107.0 ps before) and 1.4 ps more delay at trim 0. At three times its size the edge stayed at 80.2 ps and the delay grew 13.4 ps, because the stage loads r5.
- These runs were lock decks of bench settle at tt with the replica's netlist swapped, by hand at commit dc0a22a.

Fix, not made yet: a sharp clock edge at the flop, with the replica's fixed delay taken down by what the buffer adds, so that each corner's best trim stays inside codes 0 to 15. A buffer of the same size on div_i, ahead of the flop's d, would move the trim's target with it and leave the trim where it is, but it changes the divider's output and the logic's div_i. Bench flop should also run with the replica's real output edge. Listed as flop_clock_edge.
