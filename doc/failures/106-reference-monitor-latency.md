# Reference monitor took 19 divided cycles

The reference monitor counted 16 quiet div_i cycles from the last toggle that came out of its synchronizer. With the synchronizer's two cycles and the edge detector, locked cleared 19 div_i cycles after the last clk_logic edge in the monitor testbench of tests/test_rtl.py, against 16.

The quiet limit is now 11, so locked clears after 15 cycles. In lock a toggle comes every 4 div_i cycles, so the limit still leaves a margin of almost three toggles.
