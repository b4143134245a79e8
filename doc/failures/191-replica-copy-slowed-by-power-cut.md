# Replica copies slowed by the first power cut

To bring the replica under 2.3 mA we first removed the clock gate copy (0.41 mA, a stage that cml_div23 no longer has), ran the tank_buffer copy at 0.4 mA with 1.2 kOhm loads and the cml_div2 copy at 0.2 mA with 2 kOhm loads, and halved the tail switch's current with the same r0 step and RC. The replica drew 2.17 mA, but at tt its copy came 47.7 ps later than the divider path (`benches/replica.py`, schematic): the tank_buffer copy took 62.5 ps against 43.8 ps and the cml_div2 copy 52.6 ps against 39.5 ps, and its slow edges made the converter copy 10 ps later as well.

The cml_div2 copy is back at 0.3 mA with 1.33 kOhm loads. The tank_buffer copy keeps 0.4 mA with 1 kOhm loads (0.4 V swing) and no load capacitors, because the cml_div23 copy's clock pairs now hang on it directly and load it as much as the real buffer's load does. The cml_div23 copy runs at 0.45 mA a latch with 1.03 kOhm loads, and the vref0 divider draws half as much. At tt that gave a copy error of +7.1 ps at 2.25 mA.
