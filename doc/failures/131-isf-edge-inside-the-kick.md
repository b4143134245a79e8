# ISF kick on a zero crossing read as no sensitivity

In the first ISF run at tt (band 3 code 512, 20 kicks of 10 fC), the kick that landed 0.02 rad after a rising zero crossing gave a phase step of -0.03 against about +1.7 rad/pC for its neighbours. The crossing that the kick itself moves was counted in the fit before the kick, so the step was taken against an edge that had already moved.

kick_phase_shifts now takes a guard time, and the edges within it ahead of the kick's centre stay out of the first fit; the bench passes the kick's width. The same run read again gives a smooth ISF (1.68 rad/pC near the rising crossing, -1.80 near the falling one). A test keeps the case. Runs: characterise's isf part at tt, schematic.
