# Bias line follower out of headroom

The first bias cell helped each line's base current with an LV NMOS source follower whose gate sat on the unit device's collector. With the line at about 1.0 V the follower needed its gate near 1.45 V, so the PMOS mirror feeding that collector ran into triode and the line sagged to 0.86 V (45 uA in a unit device instead of 100 uA). Seen in the bias DC check at tt before the oscillator bench existed.

We now feed each line from a PMOS mirror with three units and let an LV PMOS follower, its gate on the unit collector and its well on the line, sink what the bases leave. The unit collector then sits a VSG below the line and nothing needs to rise above it.
