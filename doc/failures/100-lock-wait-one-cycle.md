# One cycle of lock wait let the slot move after alignment

With LOCK_WAIT at one clk_logic cycle, the Icarus reset bench (`python3 benches/reset.py`, behavioural plant of tests/rtl/plant.sv) sometimes finished slot alignment after a single hold and then walked the code from 484 to 548 in TRACK until the time-out gave CAL_FAIL. The oscillator had not finished locking when the first decision was read. Lock from a phase near the unstable point takes several time constants of 1/(2 pi fL), and a 2 pi slip during that time moves the divided edge by one output cycle, which is one slot.

LOCK_WAIT is back at 4 cycles (51 ns), so the first alignment read comes 102 ns after injection is enabled. START_WAIT stays at one cycle, which costs nothing because injection helps the oscillator start.
