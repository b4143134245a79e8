# Settling run walks instead of dithering

Bench settle's fast gear never settled into a one-LSB dither. At tt (2000 ns, bench of commit 7ce32bd) the code rose from 487 to 494 and then fell back to 488, one step every 115 ns. At slow and fast it moved the same way for the whole run. The window's excursion limit of 4 LSB restarted the count each time, so the gear never changed.

Measured in the run at tt:
- At one code, the lead read at successive flop clocks varied by about ±0.7 ps, and the flip point itself by ±0.2 ps (div_i 14.4 to 15.3 ps after the clock).
- One code moved the tank's phase by about 0.5 ps, so a decision within about 1.5 LSB of the zero was close to random.
- The phase states on 1 uF (chgtol) and forced steps inside the injection window changed neither the spread nor the walk.
- A lock run at a fixed code, with no logic (commit dc0a22a, tt, 300 ns), showed the phase kick of each reference cycle on a four-cycle pattern of about +3, 0, +7 and +11 millicycles. With tspc_div4 left off ref_clk the pattern became an even +5, with a spread of 0.2 to 0.4 millicycles a cycle. The pattern is tspc_div4's load on the injector's ref_clk (listed as ref_div).
- At slow and fast the code sits where the DAC barely tunes (listed as dac_linearity), and the zero lies more than 15 codes from the fit's start code.

Later runs showed two more causes, both mended:
- The phase-domain div_i had a 21 ps edge against the transistor divider's 108 ps at tt, which moved the flop's zero by about 14 ps, so the walk went the wrong way (failure note on the settling run's div_i edge).
- The flop had about 2 ps of hysteresis, so the fast gear overshot its zero by two to three LSB each way (failure note on the flop's hysteresis from the SR latch).

With both mended, `make settle_long` (commit 30de40f, up to 4000 ns) walked from the fit's start code to the flop's zero one LSB a step (487 to 467 at tt, 374 to 359 at slow), dithered there, and reached the slow gear at 3377 ns at tt and 2972 ns at slow. At fast it was still walking at 4000 ns: the zero lies more than 25 codes from the start, where one code moves the phase about 0.3 ps.

Fix, not made yet: ref_buffer's second output for tspc_div4, and the DAC repair. Until then lock_corners has no figure in CI (bench settle stops at 1000 ns there), and the calibration at fast is still the typed-in one.
