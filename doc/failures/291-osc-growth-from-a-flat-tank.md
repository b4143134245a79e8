# The oscillator bench's growth check passed on a flat tank

The osc bench refuses a band that does not start: the swing must grow to at least twice that of the first cycle after the kick. In the run at tt before the bench was cut to 16 runs, 15 of the 16 band ends had one to three rising zero crossings of v(tank_p) - v(tank_n) in the first 0.05 ns, before the 100 fC kick, while the tank still sat at its operating point within 1e-10 V. The first "cycle" then had a peak of about 1e-10 V, and the growth read 4e9 to 7e9, so the check could not have failed.

The check now counts cycles from the first rising crossing after the kick has ended. Read that way, the same waves grow by 4.07 to 4.34 at tt against the limit of 2. The frequency is read as before.

Run: `ILCM_CORNER=tt python3 benches/osc.py` on the bench before and after the change, schematic, 2026-12-21.
