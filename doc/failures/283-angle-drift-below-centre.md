# Injection angle still drifting in the ten-cycle window

Bench cycles at tt from the defined start (window from 10.1 ns, 19:36 run) read an angle drift of +0.94 ps at code 464 but -6.64 ps at code 494, against the 2 ps of the drift row, with 160 output cycles in both runs. At code 494 the angle went from -16.5 to -23.9 ps over the ten cycles and had not settled. A run to 45 ns at code 494, from an earlier start with the kick one output period before the first pulse, showed the injector's gate bias nodes (vg, vgd) settling by 4% within about 10 ns of the first pulses. After them the tank's swing still fell by about 2% between 14 and 39 ns, and the peaks of the angle's four-cycle pattern kept falling (-16.3 ps at 16.9 ns, -18.7 ps at 29.7 ns). The angle also carries a four-cycle pattern of about 4 ps peak to peak at tt and 8 ps at slow, the fref/4 spur of the logic divider on ref_clk.

The drift figure averages whole four-cycle groups, so the pattern does not count. The slow settling below the centre is not mended: a longer settling time would cost more than the bench's share, and the node that sets the swing's slow fall was not found.
