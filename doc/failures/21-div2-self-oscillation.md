# cml_div2 ran at its own frequency

With the HBT latches, cml_div23 divided correctly but cml_div2 produced irregular edges, 150 to 390 ps apart, at tt. Alone, driven by a 2.5 GHz sine, it divided with a 0.44 V peak-to-peak clock and ran free with 0.32 V. cml_div23's outputs reached only about 0.32 V at 5 GHz, so cml_div2's NMOS clock pair never turned off and its latch loop ran near its free frequency.

We raised cml_div23's latch tails to 0.8 mA with 575 Ohm loads, the gated clock to 0.7 mA, and tank_buffer's output stage to 1.2 mA with 400 Ohm loads. The chain then divided at tt and slow (benches/divider.py).
