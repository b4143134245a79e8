# Settling run's div_i edge sharper than the divider's

Bench settle's tracking did not settle where the flop clock's lead on div_i is zero. The 1000 ns runs of `make settle` at commit dc0a22a ended tracking at a lead of -14.2 ps at tt and -18.4 ps at fast, at codes 491 and 604. A calibration written from code 491 broke bench loop at tt: with the 32-LSB alignment offset on top, the oscillator left the lock range, and tracking never started.

First reading, wrong: the replica's slow clock edge. replica_clk took 104.6 ps from 20 to 80% in the settling run, div_i 20.9 ps, and bench flop's deck put the flop's flip point at +5.25 / +0.25 / -6.25 ps for 15 / 40 / 100 ps clock edges against a 40 ps d edge. A sharper clock edge was tried by hand at commit dc0a22a (an inverter pair in bb_flop's clock input, an inverter pair after the replica, the replica's last stage at two and three times its size), and none was kept.

Cause: the 20.9 ps edge was the phase-domain divider's, a tanh of fixed sharpness (SHARP = 40), not the transistor divider's. The transistor chain's div_i rises as slowly as replica_clk, since the replica's last stage is a copy of tspc_div4's (rising edges from 20 to 80%):

| | tt | slow | fast |
|---|---|---|---|
| div_i, bench settle's own divider run | 108.1 ps | 144.5 ps | 77.8 ps |
| replica_clk, bench settle's lock run | 106.8 ps | 142.8 ps | 79.2 ps |

These are the runs of `make settle` at commit 8d8a57d (2026-12-21). Bench locked at tt (clean-clone run of commit 83e67f1) read 93.5 ps for div_i, with its logic input load.

Fix: bench settle measures div_i's rise in its own divider run and gives the phase-domain div_i the same 20-80% rise (ph_sharp from the rise). With it, `make settle` at tt (commit ed9d90a, 1000 ns) walked from code 487 down towards the provisional calibration's 479, at a lead of -5.1 ps by 1000 ns and still falling, instead of rising to 491. The flop's own hysteresis then showed up (failure note on the flop's hysteresis from the SR latch).
