# The DAC started at code 0 in the locked deck

The first locked run at tt (preset 474) measured a static offset of +13.9 ps, where the chain with the same code on tie cells had read about +5 ps. The operating point in its log showed ctrl[15] at 12 mV and ctrl[14] at 0 V: the co-simulated tracking filter drives its code outputs low until its first time step, so the operating point was solved at code 0. The varactor gates then spent the settling time and most of the window walking from code 0 to 474.

The locked deck now holds the ten code nets at the preset's levels through the operating point with `.ic`. The operating point then has the DAC at the preset, and at the first time step the filter's outputs take over at the same levels (its code is the preset while reset is asserted). The second run at tt (preset 476) read +3.3 ps.
