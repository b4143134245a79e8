# Oscillator frequency read while the swing still grows

We wanted the osc bench's band runs shorter than 9 ns, so we read the frequency of the 9 ns runs at tt (band 3 code 512, band 0 code 0, band 7 code 1023) over earlier windows. From a 50 fC kick the swing takes about 3 ns to reach its final value, and the varactors pull the frequency with it: band 7 at code 1023 read 4644 MHz over 1 to 3 ns, 4596 MHz over 3 to 6 ns and 4591 MHz over 4 to 9 ns. A run cut at 6 ns and read from 3 ns would have carried errors of up to 5 MHz.

The bench now kicks with 100 fC, which still starts the tank at about a sixth of its swing, so the start-up check (growth by at least 2 from the first cycle, no decay over the last 10) keeps its meaning, and reads the frequency from 3.5 to 6.5 ns. The runs at tt agree with the 9 ns runs within 0.2 MHz on every band end. Runs: `python3 benches/osc.py` at tt before and after the change, schematic.
