# Varactor DAC made the loop twice as slow

The first varactor_dac selected one of 64 string taps with a transmission-gate tree and ran each of the 16 segments through a 4-level chain of switches, 464 MOS devices in all, about half of the whole loop's. The loop deck ran at about 13 s of CPU per simulated ns at tt, and a 600 ns run would have taken over two hours.

The DAC now drives 15 segments in binary groups of 8, 4, 2 and 1 straight from the four MSBs, which gives the same total capacitance as a thermometer code because the segments are identical. The sixteenth segment takes its control from a binary-switched 63-unit rppd string. It has 36 MOS devices, a hand DC sweep of the 64 fine codes at tt shows steps of 16 to 30 mV (nominal 19 mV) and no reversal, and the loop deck runs at about 7 s per ns.
