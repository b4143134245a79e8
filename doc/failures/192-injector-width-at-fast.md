# Injector pulse too narrow at fast

With the windows timed by inverters alone, the pulse was 82, 127 and 56 ps wide at tt, slow and fast, and the p-to-n spacing 118, 152 and 95 ps. At fast the narrow pulse carries too little charge, and the estimated lock range was 19.1, 15.9 and 13.6 MHz (`python3 benches/injector.py`, schematic), so fast missed 15 MHz.

A 1.4 um cap_cmim now loads the starved node of each width cell (CW1, CW2), so part of the width is set by the foot current on vg rather than by the inverters, and the spacing cell lost its own trim capacitor (CS), which brings the spacing nearer half an output period at slow. The pulse is now 90, 140 and 62 ps wide with a spacing of 111, 145 and 88 ps, and the estimate reads 21.2, 16.4 and 15.6 MHz at tt, slow and fast. The pair's VBC stays at 0.27 V or less at fast.
