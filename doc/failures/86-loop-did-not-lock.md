# The whole loop did not lock at tt

In the first whole run of bench loop at tt (`signoff run`, schematic, 89 CPU minutes) the output stayed 1356 ppm (6.8 MHz) below 16 fref over the last 64 reference cycles, and the flop clock's lead spread over 237 ps, so the row lock_typical is missed.

Two things went wrong. The free-running runs stop at 55 ns, while the oscillator is still settling from its start-up, so they put the centre code at 508. The settled frequency at code 512 is 4.9915 GHz (bench osc and the whole run after 100 ns agree), 8.5 MHz below 5 GHz, so the true centre is near code 483 and the preset of 512 is about 29 LSB off. The injection then did not pull the oscillator in from 8.5 MHz, so the lock range on transistors is well under the 19 MHz that the injector bench's harmonic current predicts. Tracking moved the code from 512 to 479 at about one LSB per 12.8 ns and brought the offset to 3.9 MHz by the end of the run, still unlocked.

Next, the free-running runs must last at least 120 ns, the preset must follow the settled centre, and the lock range must be measured directly (a locked run swept in code) before the injector and the tank are sized again.

A hand run afterwards (the loop deck's injected run, 160 ns, tracking off, tt) at codes 470, 483 and 496 shows no lock at any of them. Between 140 and 160 ns the output is +1948, +606 and -1371 ppm off (about +9.7, +3.0 and -6.9 MHz). The centre is therefore near code 488, and the lock range on transistors is below about 3 MHz, or pull-in takes far longer than 130 ns. The injector and the injection point are the next things to measure.
