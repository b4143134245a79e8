# MOS CML latch did not divide

The first cml_div23 and cml_div2 used NMOS data and latch pairs over an NMOS clock pair and an npn13G2 tail, with 0.35 V single-ended swing. In the tt run of benches/divider.py the outputs sat at the balanced point and never toggled, and a cml_div2 driven alone by a 5 GHz sine did not toggle either. An operating point showed a latch-pair gm of 1.3 mS at 160 uA (gm·R about 1.1), and the clock device on the low side still carried a fifth of the tail current, because with the body effect and a tail node near 0.55 V a 0.35 V clock swing does not turn it off.

We changed the data and latch pairs to npn13G2 (gm/I near 38/V) and kept the NMOS clock pairs, and raised the swing of the nets that drive clock pairs to about 0.45 V.
