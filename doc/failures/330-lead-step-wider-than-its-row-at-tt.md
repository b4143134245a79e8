# Lead at tt steps over its row between two codes

The generated calibration put tt at code 480 from the first run of the generator (secant through codes 464, 479 and 494 at commit 51bbda5, zero at 480.31). Bench locked there read a lead of -1.10 ps, against +1.72 ps at code 479 (runs by hand at commits 51bbda5 and 25e6f14, clean clones). One code moves the flop clock's lead 2.8 ps at tt, while flop_lead allows 1.0 ps either side of zero, so no code meets the row. Fifteen codes either side (bench cycles) the lead moves only 1.0 to 1.1 ps a code, so the DAC's gain at 479 is more than twice its mean. The generator's second run took the secant through 465 and 480 and gave 479 back, which is the stored code now.

Fix: none in the calibration. The row holds the lead within one DAC step's angle at the steepest code, and at tt that step is wider than the plan assumed. The DAC's steps are made even with the repair of the tuning element (dac_linearity), and flop_lead at tt stays on the pending list until then.
