# Gear change with a loop one cycle slower than L

The fast gear now steps one LSB once every L decisions (L = 5 by default) and drops to the slow gear after at least 64/(2L) sign changes, 7 at L = 5, in a window whose code excursion is at most 4 LSB. When the loop answers a step within L logic cycles, each step sees the one before it and the code dithers one LSB either way in runs of L equal decisions, about 12 sign changes a window. The Icarus testbench (tests/rtl/track_filter_tb.sv, `python3 -m pytest -q tests/test_rtl.py`) changes gear 0.82 us after enable from 3 LSB off and 1.14 us from 6 LSB off, for loop latencies of 3, 4 and 5.

With a loop latency of L + 1 (6) the gear never changes. The step after a step still reads the old code, so the code overshoots by one LSB each way and dithers 3 LSB peak to peak in runs of about 3L = 15 decisions. Its windows show 4 or 5 sign changes against the 7 needed. Latencies 7 and 8 behave alike. This limit cycle looks much like a beat near 40 MHz, whose windows in the same testbench show 3 or 4 sign changes and a 4 LSB excursion, so a threshold between the two would have a margin of one change or one LSB.

The rule stays as planned, and the four approach cases at latency 6 are kept in tests/test_rtl.py as listed misses (xfail). The remedy is to set L no smaller than the loop's measured latency. A one-cycle overestimate costs only fast-gear slew. It also lowers the count threshold, so a faster beat gets through. With L = 6 (6 changes a window) a 55 MHz offset, which slips in runs of about 12, changed gear in the same testbench, while at L = 5 it does not.
