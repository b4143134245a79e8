# Gear change needs a short loop delay

The tracking filter's gear change asks for at least 12 sign changes in 64 decisions and a code excursion of at most 8 LSB. A bang-bang integrator whose step answers a code change L clock edges later dithers in runs of 2L - 1 equal decisions with a peak-to-peak excursion of 2L - 1 LSB. At L = 3 that is 12 or 13 sign changes a window and the gear changes about 0.75 us after the target. At L = 4 it is 9 changes with a 7 LSB excursion, so the excursion test passes but the change count never does, and the loop stays in the fast gear for good.

The Icarus bench tests/rtl/track_filter_tb.sv showed it. With its default loop (half a cycle in the model, two retiming flops and the code register, L = 3) all 23 checks pass. Built with `-P track_filter_tb.EXTRA_DELAY=1` (L = 4) or 2, the gear never changes and 5 checks fail.

The filter keeps the rule as planned, with the window, count and latency as parameters. The real loop adds the varactor DAC's filter and the injection lock's settling to the retiming, so its L is likely 4 or more. A count threshold that follows the excursion bound, 64 / (2(D + 1)) = 8 changes for D = 3, accepts runs of up to 8 and still rejects a 40 MHz beat (runs of 16, about 4 changes and a 16 LSB excursion). It does let a beat with runs of exactly 8 through, so the choice is the plan's to make.
