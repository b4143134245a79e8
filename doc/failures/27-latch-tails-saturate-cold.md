# Latch tails saturate at slow_cold

At slow_cold (ss, -40 C, 1.425 V) benches/divider.py still divided correctly at 5.1 GHz, but the tails of the cml_div23 latches and clock gate ran at VCE 0.08 to 0.2 V with VBC up to 0.78 V, and the cml_div2 tails at VBC 0.72 V. At tt the worst tail VBC is 0.52 V. The data pair's emitters sit one VBE (0.95 V cold) under the data levels, and the tail base sits one VBE plus 0.2 V over ground, so an HBT data pair over an NMOS clock pair over an HBT tail is again two VBEs high.

This is not fixed. A tail that needs less than one VBE at its base, such as an NMOS tail mirrored from ib_cml, or MOS data pairs with far wider devices, would remove it, and either is a change to the bias convention or the latch style.
