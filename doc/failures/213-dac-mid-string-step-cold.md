# The DAC's mid-string step grows at slow_cold

benches/dac.py at the crossings keeps the DAC monotonic and settles every ctrl line within 25.6 ns, but at slow_cold the largest one-code step is 46.3 mV against a mean of 17.8 mV, 2.6 times the mean. The largest steps are those from code 31 to 32 within each group of 64 (31, 95, 159 and so on), where all six LSB switch pairs change and the tap moves across the middle of the string. "Bypass switches kicked the tap" traded this step against the switches' on-resistance at mid-rail, where both halves of each transmission gate are weak. At ss and -40 C with vdd_logic at 1.14 V they are weaker still.

| Corner | Mean step | Largest step | Largest over mean |
|---|---|---|---|
| tt (datasheet, bench dac) | 18.7 mV | 30.9 mV | 1.65 |
| slow (datasheet, bench dac) | 17.8 mV | 31.6 mV | 1.78 |
| slow_cold | 17.8 mV | 46.3 mV | 2.60 |
| fast_hot_low | 17.8 mV | 30.5 mV | 1.72 |
| passives_slow | 19.7 mV | 29.0 mV | 1.47 |
| passives_fast | 17.8 mV | 36.8 mV | 2.07 |

The plan's tuning table asks for 0.3 MHz a code on average and 0.6 MHz at the steepest code, a ratio of 2, and the steps of these codes pass straight to the varactors. At slow_cold the mid-string steps are over that ratio, so a one-code step of the tracking loop on one of these codes moves the varactors by 2.6 mean LSBs. Its effect on the static offset and the spur has not been measured.

This goes to the owner of varactor_dac. Wider switches or a higher gate drive for the LSB switches would shrink the step, at the settling cost of the same note's table. Run: `python3 scripts/crossings.py --bench dac`, schematic, 2026-12-21, commit 327b3b1.
