# ISF kicks bunched in one part of the cycle at slow

The ISF kicks were first spaced by a whole number of periods of 16 fref plus a twentieth. At slow the band nearest 16 fref runs about 1% below it at code 512, and over 1.5 ns between kicks that walked each kick back by more than the twentieth it was meant to step, so the 20 kicks covered only 3.5 to 4.3 rad of the cycle. The ISF came out one-signed (isf_dc -0.57 against 0.05 at tt), which would have made the flicker term meaningless.

The kicks are now spaced from the frequency that the home run of the same bench measured at that band and code, so they step a twentieth of the real cycle at every corner. The kick times depend on that run, which is characterisation feeding characterisation. Runs: `ILCM_CORNER=slow python3 benches/model.py`, schematic.
