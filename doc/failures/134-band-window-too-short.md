# Model's band runs too short for the low bands

The model's oscillator runs were first cut to 4.5 ns and read from 2.5 ns. At 4.6 GHz that window holds only nine rising edges, one short of what mean_frequency asks for, so bands 4 to 7 at code 1023 and bands 6 and 7 at code 512 failed at tt. Because the band nearest 16 fref is picked from those runs, tank, drift, ISF and noise were then skipped as well. The runs are now 5 ns, which leaves at least 11 edges down to 4.4 GHz. Runs: `python3 benches/model.py` at tt, schematic.
