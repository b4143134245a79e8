# Divider delay timed from the wrong tank extreme

benches/divider.py timed the chain from the positive peaks of v(tank_p) - v(tank_n), while the divider level swaps the tank_buffer inputs so that the chain toggles at the trough of tank_p. Every delay it printed carried an extra half output cycle. At tt (schematic, 0.5 V a side, first-cut tank_buffer) it gave delay_buf_p_ps = 141.9 and delay_ps = 520.2, and benches/replica.py then wrapped its error into one 200 ps slot, which hid a wrong answer of about 100 ps behind a small number.

Timing now lives in measure/timing.py. It takes the troughs of the fundamental of v(tank_p) - v(tank_n), so the injector's dip and the tank's harmonics do not move them, and ties each edge of the chain to the latest edge of the stage before it. tests/test_timing.py feeds a sine of known phase and checks that the troughs, not the peaks, come back. Recomputed from the waveforms of that same tt run, the chain delay is 420.2 ps with 41.9 ps in the buffer. The replica bench no longer wraps its error.
