# Settling bench's amplitude term solved under the wrong window

Bench settle now fits the phase-domain tank's amplitude slope and time constant so that its lock at the fit's code has the angle and swing of the transistor oscillator locked by the transistor injector. The first version solved them on the lock run, whose window is 450 ps wide a side, and got -112.5 MHz/V and 0.727 ns at tt. Under the settling run's own window (200 ps a side, 50 ps after the pulse centre) the phase-domain tank then locked at -9.08 ps against the transistor's -15.65 ps. The narrower window leaves out part of the pulse pair (2.7% of the charge) and so moves the injection's effective centre. Run: bench settle at tt, code 487, by hand on the work tree of commit 062c537.

Fix: the term is solved on a lead deck at the fit's code, which has the settling run's window, divider delay and trim. At tt this gave -179.1 MHz/V and 0.777 ns, and the lead deck at code 487 then locked at -15.39 ps with 0.2957 V a side, against the transistor lock's -15.65 ps and 0.2958 V.

The free decay's term (-268.0 MHz/V, 0.599 ns) was not far off either. Under the same lead deck it locked at -17.01 ps with 0.2898 V a side, and with it the lead's zero lay between codes 463 and 464, against 467 with the lock's term. With the slope set to zero the lead at code 468 went from -3.00 to +11.82 ps, and at code 487 from -15.78 to -3.06 ps. So the amplitude term moves the zero by about 15 ps of lead, but the transistor lock keeps almost all of it, and it does not explain the 12 ps between the settling run's zero and the chain's (failure note on the settling run's zero off the chain's).
