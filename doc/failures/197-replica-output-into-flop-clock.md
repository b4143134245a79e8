# Replica output stage too weak for the flop's clock

The replica bench loaded replica_clk with 3 fF and div_i with 6 fF. In the core, replica_clk drives bb_flop's clock (16u of gates) and div_i drives bb_flop's d as well, and the locked bench at tt put the flop's clock 52.7 ps after the divided edge where the replica bench read +10 ps at code 8. The replica's last stage was a half-size copy of tspc_div4's output stage (2u/1u against 4u/2u), so the real load slowed it far more than it slowed div_i.

The bench now instantiates bb_flop as the core does (d on div_i, clock on replica_clk), and the replica's output stage is full size. With both loads in place div_i's last stage takes 109.2 ps and the replica's 110.2 ps at tt, and the untrimmed error is +11.5 ps at tt and -5.0 ps at slow (`ILCM_CORNER=tt` and `slow python3 benches/replica.py`, schematic). The crossing figures in the failure note on the crossings predate this change.
