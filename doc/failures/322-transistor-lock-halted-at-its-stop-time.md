# Transistor lock in the settling bench halted at its stop time

Bench settle's lock of the transistor oscillator and injector at the fit's code ran to 30 ns, but at 40 ns it stopped with "Timestep too small" at exactly 4e-08 s, in the bias cell's npn13G2 (xbias.xq_osc). The deck is bench osc's, whose `.tran` ends on tstop, and the breakpoint there cut the step below 1e-23 s. Bench locked met the same thing on the whole chain. Run: bench settle's transistor lock at tt, band 3, code 487, by hand on the work tree of commit 062c537.

Fix: the lock deck runs 1 ns past its length and is halted by a `stop when` on a B-source clock node (clock_ns), which sets no breakpoint. The 40 ns run then went through, and its angle settled to 0.04 ps over its last five reference periods.
