# Whole-chain operating point at tt -40 C

Bench drift's first runs at tt -40 C stopped before the transient: the pulse deck's operating point failed in the bias cell's HBT (xbias.xqb, "timestep too small"), and so did run_guided's fallback, which solves the plain operating point and sets every node to it. On the earlier replica front end the chain solved at -40 C once the nodesets solved at 27 C were left out; with the redrawn front end, which takes its r0 tail from ib_cml, it failed without them too.

Three copies of the failing deck were run by hand: with gmin stepping given 200 steps, with 2000 iterations and source stepping, and with plain Newton tried first (noopiter left out). Only the last solved, and the same change solved at 125 C.

Fix: away from the corner's own temperature the whole-chain decks try plain Newton before gmin stepping, and take their bias nodesets from an operating point of the bias cell alone at that temperature. At the corners' own temperatures nothing changes. At slow -40 C the chain's operating point still fails in the same HBT (listed, drift_corners).
