# Flop deck printed an offset without a flip

In the ngspice control language `>` redirects output, so `let decision[k] = v(q)[index] > half` wrote to a file called half and left the decisions wrong. The deck printed offset_ps = 0 while q never changed. It now uses `gt`, and benches/flop_local.py checks the deck's figure against a flip point taken from the waveforms. A sweep grid on whole quarter picoseconds also stopped with "Timestep too small" when a d ramp breakpoint landed on a clock ramp breakpoint. We did not find the cause. Shifting the grid by 0.125 ps avoids it. Runs: benches/flop_local.py at tt.
