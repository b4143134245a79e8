# The hold bench stopped at a hold edge

The first version of the cml_div23 hold bench (bias, tank_buffer and cml_div23 from their operating point, hold from a PWL source through a kit buffer) stopped with "timestep too small" at 38.0 ns at tt, exactly at the falling edge of the second hold. ngspice had cut the step to 5e-24 s and named the self-heating node of the bias cell's oscillator mirror (xbias.xq_osc). Runs with 20 ps and 40 ps steps stopped the same way at tstop and at the first hold edge. This is the fault described in "Breakpoints stopped the whole chain at the bias cell's HBT", met again in a deck without the chain.

The hold control is now a B source whose trapezoids are computed from time, so it sets no breakpoints, and the run is halted by a stop on a clock_ns node with tstop 1 ns beyond it, as in the locked and loop benches. ngspice then prints "Too many iterations without convergence" once, at the stop, and the waves run to the stop time. KLU was tried to make the run cheaper and ended in "singular matrix", so the deck keeps the default solver.

Run: `ILCM_CORNER=tt python3 benches/hold.py`, schematic, 2026-12-21.
