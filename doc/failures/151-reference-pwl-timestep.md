# The phase-step deck stopped on "timestep too small"

The first run of the agree bench's deck at tt stopped at 31.2 ns with "timestep too small" in the bias cell's oscillator mirror (xbias.xq_osc), at the start of a reference falling edge. The reference was then a PWL source of 150 ps linear edges through 50 Ohm. It had run 31 ns, so about two CPU minutes were lost.

We made the reference a B source that computes the edges from time, with no breakpoints, and later gave the edges a raised-cosine shape and set `itl4=50`. A run of the same deck without the phase step, stopped at 60 ns, still failed at 58.4 ns on the same device. Every run with the step (four at tt, 87 to 110 ns long) ran through. We did not find the cause. The bench exits non-zero when it happens, and the run is then a failed run, never a figure.
