# TSPC divider glitched on div_i

The first tspc_div4 used the nine-transistor TSPC flop. div_i showed two rising edges per reference period (2426 ps and 774 ps apart) in the tt run of benches/divider.py, while its 1.25 GHz clock was clean. The output stage discharges for a moment at every rising clock edge while its precharged input is still high, so an output that should stay high dips.

We replaced the flops with two-stage clocked-inverter (C2MOS) flops and a local clock inverter. div_i still moves one clocked-inverter delay after the clock edge, and the counter then divided exactly by four.
