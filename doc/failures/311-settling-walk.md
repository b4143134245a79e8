# Settling run walks instead of dithering

Bench settle's fast gear never settled into a one-LSB dither. At tt (2000 ns, bench of commit 7ce32bd) the code rose from 487 to 494 and then fell back to 488, one step every 115 ns. At slow and fast it moved the same way for the whole run. The window's excursion limit of 4 LSB restarted the count each time, so the gear never changed.

Measured in the run at tt:
- At one code, the lead read at successive flop clocks varied by about ±0.7 ps, and the flip point itself by ±0.2 ps (div_i 14.4 to 15.3 ps after the clock).
- One code moved the tank's phase by about 0.5 ps, so a decision within about 1.5 LSB of the zero was close to random.
- The phase states on 1 uF (chgtol) and forced steps inside the injection window changed neither the spread nor the walk.
- A lock run at a fixed code, with no logic (commit dc0a22a, tt, 300 ns), showed the phase kick of each reference cycle on a four-cycle pattern of about +3, 0, +7 and +11 millicycles. With tspc_div4 left off ref_clk the pattern became an even +5, with a spread of 0.2 to 0.4 millicycles a cycle. The pattern is tspc_div4's load on the injector's ref_clk (listed as ref_div).
- At slow and fast the code sits where the DAC barely tunes (listed as dac_linearity), and the zero lies more than 15 codes from the fit's start code.

Fix, not made yet: ref_buffer's second output for tspc_div4, and the DAC repair. Until then lock_corners has no figure, and scripts/calibration.py, which takes only runs that reached the slow gear, writes no calibration.
