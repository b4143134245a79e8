# Compressed gate-driven lines settled too slowly at slow

The first repair of the DAC's flat stretches kept the ctrl lines on the varactor gates and compressed every line's swing to the steep part of C(V), around 0.6 vdd_logic. The string and the coarse dividers then sat around 0.6 vdd_logic too. At slow the string's transmission gates had little overdrive there (0.46 V from gate to source on the NMOS at 1.14 V and 125 C), and the fine line took longer than two logic cycles to settle.

Fix: the lines moved onto the varactors' sources and drains, which let them run from gnd to 0.45 vdd_logic, where the NMOS half of every gate is strong, while fixed gate biases put the varactors on the steep part of their curves.
