# Holds that swallowed nothing

The first settling runs at tt and slow with the phase-domain dividers issued a hold every 64 ns from 164 ns on and never ended alignment: seven holds by 548 ns at tt, while the flop clock's lead on div_i stayed at 383 ps throughout. The divider's hold counter is a ripple counter of XSPICE d_tff models, and their first two ports are the toggle input and the clock, in that order. The deck had the hold on the toggle input and a tied-low net on the clock, so the count never moved.

Each d_tff now has its toggle input tied high and is clocked by the hold (the first) or by the stage before it. In the next runs one hold moved div_i 200 ps later at both corners (lead 182 ps before the hold and -17 ps after it at tt).
