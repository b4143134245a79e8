# Bias did not start from en

In a transient the bias lines stayed at zero after en rose, though the operating point with en high was right. en is 1.2 V logic, and the PMOS switches that hold the mirrors and the kick off have their sources on vdd, so with en high they still saw 0.3 V of gate drive and leaked enough to hold the kick node high through its 200 kOhm pull-down. Seen in a bias transient with en stepped at 0.3 ns, and in the osc.py start-up run.

en now passes through two inverters on vdd before it reaches those switches. The mirror gates carry several pF, so the kick also pulls them down directly through two narrow NMOS devices, and it ends when both loops conduct as before. The lines now come up about 25 ns after en, overshoot by about 15% and settle within 10% by 40 ns (bias transient at tt with a unit load on ib_osc and the base bypass on vbase).
