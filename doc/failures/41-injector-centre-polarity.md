# pulse_centre on the wrong reference edge

With six delay stages the midpoint tap is an inverted stage, and the two-inverter buffer behind it made pulse_centre rise on the falling reference edge. The bench read a centroid delay of -1511 ps. The buffer now has one inverter when the tap is odd and two when it is even, so pulse_centre always rises with ref_clk. Run: benches/injector.py at tt, schematic.
