# Lock range short of 15 MHz at the fast corner

With the pulse at the tank_p trough and the oscillator's swing a side (0.27 V at tt, scaled to 0.207 and 0.313 V at slow and fast by the osc deck's start-up runs), `benches/injector.py` gives a differential sixteenth-harmonic current of 0.133, 0.085 and 0.112 mA at tt, slow and fast. Against Iosc = V0/Rp (1.98, 1.52 and 2.29 mA, Rp 273 Ohm, Q 8.8) that is an estimated lock range of 19.2, 16.2 and 13.6 MHz. The fast corner misses the 15 MHz that the plan sets.

Two things add up at fast. The oscillator's swing rises by 16% over tt while the injector's peak rises by 11% (5.5 against 5.0 mA, the switch being short of headroom, failure 51), and the pulse narrows to 56 ps, where the sixteenth harmonic of each pulse is about 0.8 of its value at tt. Raising the current everywhere would put tt above 22 MHz. The fix still open is a width that does not follow the CMOS speed, or a pulse current that rises with the oscillator's own current. Runs: `python3 benches/injector.py` with ILCM_CORNER=tt, slow and fast, schematic.
