# The settling window held the end of alignment

The second whole settling run at tt (380 ns, 8 ps step, dividers' reset at 19.2 ns) aligned the slot with one hold, as planned: injection at 61 ns, the hold at 163 ns, and the alignment offset of 32 LSB removed at 227 ns. Removing the offset steps the free-running frequency by about 9.6 MHz, and the stationary phase moves by some 25 ps over the following cycles. The last 64 reference cycles began at 175 ns, so they held that move, and the bench printed freq_error_ppm = 122.5 against the row's 20. Four-cycle windows read -128 to +57 ppm after the hold and within 50 ppm from 307 ns on. CPU time was 34.5 minutes.

The window has to start after tracking has taken over, which needs the run to last to about 460 ns at tt with the register defaults (alignment alone takes 166 ns for one hold). That run was not made. At the settling run's present cost (about 5 CPU seconds a nanosecond at tt, with other runs on the machine) it would take about 40 CPU minutes a corner, against the 8 budgeted.
