# Replica late at tt with the code run read settled

Once the replica bench started both runs from the operating point, the code run no longer read codes 0 to 3 short, and tt came out +4.21 ps at code 0, the bottom of the trim, while slow was at code 10 and fast at code 3. A 40-period full run at tt from the operating point showed that this was no settling artifact. The replica's delay at code 8 read 484.89, 484.83, 484.81 and 484.81 ps at its four replica_clk rises from 30 to 106 ns, r4 to r5 stayed at 179.5 ps, and the divider and injector delays only repeated their ±0.1 ps pattern. Its error at code 8 came to +12.6 ps against +12.71 ps from the bench's 10-period run, so the replica itself was too slow at tt. Why the old uic run read 1.5 ps less after r4 was not found.

The best codes lay about 14 codes apart from tt to slow, more than the trim holds. The two fixed caps act differently over corners. Taking CTF off moved code 8's delay to r3 by -4.9 ps at tt and -7.2 ps at slow (about 4.5 codes at both), because it sits on sw with the trim. Cutting CR0 from 14 to 7.6 fF moved it by -4.6 ps at tt and -5.0 ps at slow, which is 4.2 codes at tt but only 3.1 at slow. So CR0 was cut to 3.6 fF (1.5 um side) to narrow the spread, and CTF raised to 8.3 fF (2.3 um side) to place it. The code runs were done on netlist variants at tt, slow and fast, and the full replica bench then gave the figures below.

| Corner | Best code | Error at best code | Error at code 8 |
|--------|-----------|--------------------|-----------------|
| tt | 2 | +0.18 ps | +6.82 ps |
| slow | 13 | -0.49 ps | -8.55 ps |
| fast | 9 | -0.31 ps | -1.16 ps |

Slow still runs out of range first. Its zero lies near code 13.4, so about 1.5 ps of extra delay at slow would push it past code 14.
