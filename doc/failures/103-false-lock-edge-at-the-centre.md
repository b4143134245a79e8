# Lock edge found at the centre

Centring took a lock edge as the first 32-cycle look in which both decisions appeared. Near the centre the stationary angle is close to the flop's zero and the decisions dither in lock, so the first step up from the aligned code already read as an edge (code 488 in the Icarus plant, whose centre is 488), and the midpoint came out 40 LSB low.

An edge on the way up now needs the side armed first: one whole look of late decisions arms it, and after that a look with any early decision is the beat. On the way down the signs swap. A search that starts below the centre therefore passes through it before it can find the upper edge.
