# Next ISF kick inside the window read after a kick

Once the kick spacing followed the measured frequency, it was rounded to the nearest whole number of periods. At fast (band 7, 4.93 GHz) that gave 7.05 periods, 1.43 ns, while each step is read up to 1.45 ns after its kick, so for some kicks the next kick was already in the fit. Two of the 20 points came out at -2.7 and -3.0 rad/pC where their neighbours read about +1.5, which raised isf_rms to 0.75 and made isf_dc -0.24. The spacing is now rounded up, so it is never under 1.5 ns. Runs: `ILCM_CORNER=fast python3 benches/model.py` (05:52 UTC), schematic; rerun after the change.
