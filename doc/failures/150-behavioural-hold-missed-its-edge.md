# The behavioural divider's hold swallowed nothing

A hold on the behavioural divider (spice/behavioural.sp) left div_i where it was. A deck of the divider alone, driven by a 5 GHz sine on the tank and one 12 ns hold, gave div_i edges exactly 3.2 ns apart through the hold.

The swallow flops sample the hold on the falling edge of the tank clock, and their output must mask the next rising edge, half an output cycle (100 ps) later. With the library's 50 ps clock delay and 50 ps output delay, the masking signal arrived 110 ps after the falling edge, 10 ps after the rising edge it was meant to mask. It then covered the gap between two rising edges and masked none.

The digital models now have 5 ps clock delays and 1 ps output delays, and the divider's delay sits in the last flops as a fitted figure instead. The same deck moves div_i by 200 ps (one output period) on the hold.
