# Breakpoints stopped the whole chain at the bias cell's HBT

The first runs of the chain deck from its operating point (tt, band 3, codes 460 to 484, 40 to 64 ns) ran their whole transient and then stopped with "timestep too small" at a breakpoint: tstop itself, the time of a `stop when time > T`, or, in a run with KLU, a 150 ps edge of the pulse reference at 31.2 ns. At each of them ngspice cut the step to 5e-24 s, the self-heating node of the bias cell's oscillator mirror (xq_osc, npn13G2) received a NaN temperature, and the step was never accepted.

The decks now set no breakpoint near the end. The reference is a B source that computes its trapezoid from time, and the transient is halted by a stop on a bench node that carries the time in ns (`stop when v(clock_ns) > T`), with tstop 1 ns beyond it. The node must be saved, or the stop condition is never met. After the halt, `quit` ends the control block so that batch mode does not resume the halted run.
