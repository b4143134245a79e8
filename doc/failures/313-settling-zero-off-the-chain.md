# Settling run's zero off the transistor chain's

The calibration written from `make settle_long` (commit 30de40f) stores code 468 at tt and 360 at slow, where bench settle's tracking reached the slow gear at a lead of +2.0 and +0.19 ps. The transistor chain does not agree. Runs from that calibration: benches locked, cycles and loop by hand on the tree of commit a3929c1, bench agree in the clean-clone CI run of commit 12a3b09, which carried the same calibration. Lead is the flop clock's lead on div_i, as bench locked prints it:

| Run | tt | slow |
|---|---|---|
| bench settle, lead at the slow gear | +2.0 ps (code 468) | +0.19 ps (code 360) |
| bench locked, lead over 16 reference cycles | +14.03 ps | +14.04 ps |
| bench cycles, lead at centre -15 / +15 codes | +14.2 / -5.9 ps | +61.5 / -0.7 ps |
| bench loop, phase error over the last 64 cycles | +12.15 ps (code 468 to 470) | not run |
| bench agree: step error against the model, model's free-running offset | 20.38% (row: at most 20), 12.8 MHz | |

So the chain's zero lies some 10 to 20 codes from the settling run's at tt, in the direction of the typed-in code 479 (bench locked read +1.72 ps there, commit 7ce32bd). Bench cycles' angle per code at tt, -0.59 ps, is close to the settling run's (about -0.5 ps), so the gap is an offset, not a slope.

Cause: not found. The settling run's tank is a phase-domain block fitted in its own runs, with div_i from a behavioural divider; the chain has the transistor tank, the real divider and tspc_div4's load on ref_clk. Not checked yet: the fitted tank's frequency against the chain's at the same code and swing, the injected charge's angle in the lock run against bench locked's, and the divider delay the phase-domain divider takes against the chain's in lock.

Bench agree's own characterisation (the tank and injector runs it makes for the model at the stored code) puts code 468 at tt 12.8 MHz of free-running offset from 16 fref, against a lock range of 21.2 MHz, so the settling run's flop zero sits where the chain needs a large angle. The settling run's own fit put its 16-fref code at 486 and its tracking settled 18 codes below it at a lead of +2.0 ps. Its tank's frequency falls with amplitude (-263 MHz/V fitted at tt), and in-phase injection lifts the amplitude, so a larger lift in the phase-domain block than in the chain would move its zero this way (suspected, not checked).

Effect: bench locked reads a lead of 14 ps at tt and slow, over flop_lead's 1.0 ps; bench loop tracks up from 468; bench agree's step error at tt rises from 11.97% (code 479) to 20.38%, over its row's 20%, which a committed calibration may not break. So benches/calibration.json is not committed, and every corner still takes the typed-in provisional calibration. Listed as settle_agreement and settle_calibration.

Later runs: the amplitude term solved on a transistor oscillator-plus-injector lock moved the settling run's zero by about one code, away from the chain's, and the whole chain's bias lines and the divider delay at the measured swing moved it by less (failure note on the amplitude term). From its predicted code the settling run now reaches the slow gear at 475 at tt and 364 at slow, against the chain's zeros at 479 and 374 (generated calibration), so the gap is smaller at tt but its cause is still not found. The stored calibration comes from the chain's own benches.
