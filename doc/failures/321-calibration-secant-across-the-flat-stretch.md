# Calibration secant at slow lands on the steep side of the flat stretch

The calibration's generator takes the code where the folded flop lead crosses zero, on a secant through bench locked's lead at the stored code and bench cycles' leads 15 LSB either side. At slow (band 0, provisional calibration: code 386, trim 13, two holds) none of the three leads brackets zero, so the line is extrapolated from codes 371 and 386, and it gives code 360 and one hold. The chain reads +8.98 ps at code 360, far outside flop_lead's 1.0 ps. Runs: bench locked, bench cycles and bench cycles with `--code` 360, 368 and 369 at slow, by hand on the tree of commit 062c537. Every lead below is folded by the same slot error of -1:

| Code | 360 | 368 | 369 | 371 | 386 | 401 |
|---|---|---|---|---|---|---|
| folded lead, ps | +8.98 | -0.98 | -1.52 | -2.51 | -5.79 | -6.28 |
| injection angle, ps | +7.86 | -3.15 | -3.78 | -4.94 | -9.64 | -9.48 |

The lead falls about 1.2 ps a code below 368 and only 0.03 ps a code from 386 to 401. This is the string tap's flat stretch at slow (failure note on the code search that circled on a flat stretch). A straight line through two codes 15 apart on that curve cannot find the zero, so the chain's zero lies near code 367, not 360.

Fix: the generator marks a code it had to extrapolate, both in the file's inputs and on its output, and such a code is taken as a step only. The chain is run again at that code and the file is generated again, until the zero lies between two measured leads. At slow the leads at 360 and 368 bracket it, and the secant between them gives 367, which has not been run.
