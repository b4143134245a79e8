# Flop hysteresis from the SR latch's load

In bench settle's 3000 ns runs of `make settle_long` at commit ed9d90a, the flop's decision did not flip at one skew. Skew here is div_i's mid-swing crossing less replica_clk's, read at each flop clock. At tt the flop's output q stayed low from +2.6 ps down to -2.4 ps (codes 476 to 467). It went high at -1.9 ps and stayed high while the skew came back to -0.4 ps. At slow it went high at -0.7 ps and low again at +1.6 and +2.7 ps. So the fast gear overshot by two to three LSB each way. Its runs of equal decisions were too long for the gear change's four sign changes in 64 decisions, and no corner reached the slow gear by 3000 ns.

Cause: the sense amplifier's outputs out_n and out_p drove the SR latch's NAND gates directly. The gate load of those devices depends on the latch's state, so the side that had won last time saw a different load in the next evaluation. Bench flop's deck at tt with the d edge swept both ways (by hand, 0.5 ps a cycle, 40 ps edges):

| bb_flop | d leading more each cycle | d leading less each cycle |
|---|---|---|
| latch on out_n / out_p | flips at +0.25 ps | flips at -1.75 ps |
| two inverters (1 / 0.5 um) on each output | flips at -0.25 ps | flips at -0.25 ps |

Bench flop sweeps one way only, so it read +0.25 ps and never saw the hysteresis.

Fix: an inverter pair (1 / 0.5 um) on each of out_n and out_p drives the SR latch. Both outputs are precharged high before every decision, so each buffer starts from the same state and loads its side equally. Bench flop at tt now reads -0.50 ps.
