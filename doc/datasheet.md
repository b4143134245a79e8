# ilcm datasheet

The ilcm multiplies a 306.25 to 318.75 MHz reference by 16 into a 4.9 to 5.1 GHz clock. Each reference edge makes a pair of narrow current pulses, one sunk from each side of a differential npn13G2 Colpitts tank and half an output period apart, and the tank locks to their sixteenth harmonic. The tank's free-running frequency is set by a 3-bit cap_cmim bank and 16 MOS varactor segments. A bang-bang sampling flop compares the divided output with the reference delayed through a trimmed replica of the divider path, and the logic steps the varactor DAC towards the centre of the lock range.

The logic (`ilcm_logic`) calibrates the oscillator from cold: band search and fine acquisition by count with injection off, injection, slot alignment by holds, centring with the replica trim, then tracking in a fast and a slow gear. With a stored calibration on its straps it starts warm and skips the search. `doc/logic.md` describes it and `doc/registers.md` gives its register map.

Every figure below says where it comes from. Schematic means ngspice on the xschem netlists (no block is drawn yet); model means the z-domain model with parameters that the same bench measured at that corner; RTL means the logic in Icarus.

## Top level

The analog core is `spice/core.sp` and the logic `rtl/ilcm_logic.sv`, which the whole-chain benches put in d_cosim behind kit buffers (`spice/logic.sp`).

| Port | Direction | Level | Description |
|---|---|---|---|
| ref_in | in | 1.2 V CMOS | reference, 306.25 to 318.75 MHz |
| clk_out | out | 1.2 V CMOS | 4.9 to 5.1 GHz into 50 fF |
| clk_logic | out | 1.2 V CMOS | reference / 4, clock of the logic and the register bus |
| rst_n | in | clk_logic | asynchronous assert, released through two flops |
| reg_addr[3:0], reg_wdata[15:0], reg_write, reg_read | in | clk_logic | register bus |
| reg_rdata[15:0] | out | clk_logic | register read data |
| locked, lock_lost, cal_fail | out | clk_logic | status |
| cal_valid, cal_band[2:0], cal_code[9:0], cal_trim[3:0] | in | static | straps of a stored calibration, the reset values of WARM, BAND, CODE and TRIM |
| rst | in | 1.2 V CMOS | resets the analog divide-by-4 counters |
| en | in | 1.2 V CMOS | bias on |
| tank_p, tank_n | pads | | the external coil |
| vdd, vdd_logic, gnd | supply | | 1.5 V and 1.2 V, each within 5% |

## Results

The rows of the specification from the clean-clone run of `.ci/run` of commit 95673cc (2026-12-25), which ran `signoff run signoff/ilcm.toml` whole and ended SIGNOFF OPEN. Rows that are missed or not built are on `signoff/pending` with their reasons and attempts. Behavioural means bench settle's phase-domain oscillator and dividers, fitted in its own run at the corner, with the rest schematic.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.566 GHz | 4.410 GHz | 4.748 GHz | schematic, bench osc |
| range_high | at least 5.1 GHz | 5.390 GHz | 5.190 GHz | 5.594 GHz | schematic, bench osc |
| band_overlap | at least 20% | 74.9% | 71.0% | 78.4% | schematic, bench osc |
| static_offset | at most 10 ps | 1.24 ps | 0.60 ps | 2.84 ps | schematic, bench locked at the generated calibration, injection angle at the flop's zero |
| static_offset_held | at most 10 ps | 3.48 ps at -40 C, 6.89 ps at 125 C | | | schematic, bench drift, tt with the 27 C calibration held, at the code of 16 fref there (470 and 287) |
| static_offset_retrimmed | at most 10 ps | 0.89 ps at -40 C (trim 1), 2.09 ps at 125 C (trim 0) | | | schematic, bench drift, the same with a cold start's trim |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -1.21 to 0.21 ps (mean -0.50 ps) | | | schematic, bench flop, 10 samples |
| jitter | at most 1.5 ps, slow | | 0.049 ps (estimate) | | model, bench model (schematic bank) |
| spur | at most -40 dBc | -31.3 dBc (missed) | -33.1 dBc (missed) | -32.6 dBc (missed) | schematic, bench locked at the generated calibration |
| soa | 0 | 1 (missed) | 0 | 7 (missed) | schematic, bench locked |
| lock_range | 15 to 30.6 MHz | 21.07 MHz | 11.22 MHz (missed) | 18.45 MHz | model, bench model |
| tracking_bandwidth | at most 100 kHz | 64.8 kHz | 66.1 kHz | 63.5 kHz | model, bench model |
| cold_start | at most 20 us | 18.1 us | 17.34 us | 17.0 us | model with the measured tuning of the band nearest 16 fref, bench model (448 starts a corner over the grid, two references off it and 16 slots, none failed) |
| ramp_rise | 0 cycles | 0 | 0 | 0 | model, bench model, the replica's error against temperature from bench replica (held at its 125 C value at slow, where bench replica has no operating point colder) |
| ramp_fall | 0 cycles | 0 | 0 | 0 | model, bench model, as ramp_rise |
| power | at most 25 mW | 24.58 mW | | | schematic, bench loop |
| lock_typical | at most 20 ppm | 3.25 ppm | | | schematic with the RTL in d_cosim, bench loop |
| lock_corners | at most 20 ppm | 0.526 ppm (slow gear at 1073 ns) | 1.844 ppm (1052 ns) | 1.662 ppm (1092 ns) | behavioural, bench settle from its searched code |
| lock_count | 0 | 0 | 0 | 0 | schematic, bench cycles |
| lock_sign | 0 | 0 | 0 | 0 | schematic, bench cycles at the generated calibration |
| agreement | at most 20% | 7.93% | 5.85% | 11.09% | schematic against model, bench agree at the generated calibration |
| logic_bench | 0 failed checks | 0 (87 cases, 0 listed misses) | | | RTL against the model, bench logic |
| logic_reset | 0 unknown outputs | 0 (10 of 10 states) | | | RTL, bench reset |
| bringup | 0 failed checks | 0 (7 cases) | | | C and RTL against the model, bench bringup |
| setup_slack, hold_slack, route_violations | | not built | | | |

The stretch rows (jitter at most 1.0 ps, spur at most -45 dBc) are printed by the same runs. The jitter figure counts the oscillator (ISF from 20 charge kicks and .noise at 16 bias points of the cycle) and the reference buffer's own noise; the injector's pulse stages and the output buffer are not estimated yet, so it is a lower bound and not the whole estimate. ISF and .noise run at slow alone, where the jitter row is.

static_offset is the injection angle at the flop's zero as its row defines it: bench locked measures the injected current's centroid against the tank_p trough and the flop clock's lead on div_i in the same window, takes the angle less the lead (the flop's zero taken at zero lead), and adds half the DAC's limit cycle, 0.5 ps (half of one DAC step's angle at the steepest code). The lead is held at 1.0 ps by its own row, so a stale calibration fails. Bench settle's earlier runs put the loop's zero 14 to 18 ps of lead away; that was the bench's phase-domain div_i, whose edge took 21 ps against the transistor divider's 108 ps at tt (mended, failure note on the settling run's div_i edge). The whole-chain benches start from an operating point with the tank kicked, at the stored calibration; the README says how the start and the slot are defined. `scripts/calibration.py` writes `benches/calibration.json` from one named run of benches locked, cycles and model at tt, slow and fast (holds from the chain's slot error, trim from the chain's flop zero and bench model's replica error at every trim, code from a secant on its folded lead moved to that trim); the README gives the method and the committed file's runs.

The block rows are the project's own, in `signoff/ilcm.toml`, for the figures that the loop and the model rest on. Bench model runs the injector, replica and DAC benches inside its own run at each corner.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| injection_current | at least 0.07 mA | 0.148 mA | 0.086 mA | 0.128 mA | schematic, bench model |
| injection_lock_range | 15 to 22 MHz | 21.07 MHz | 11.22 MHz (missed) | 18.45 MHz | schematic, bench model |
| dac_settling | at most 25.6 ns | 23.4 ns | 20.0 ns | 24.4 ns | schematic, bench model |
| dac_gain_ratio | at most 3 | 1.846 | 2.506 | 2.278 | schematic, bench model, every code of the band nearest 16 fref |
| dac_step_ratio | at most 2 | 1.203 | 1.477 | 1.299 | schematic, bench model, every code of the band nearest 16 fref |
| oscillator_swing | 0.2 to 0.4 V a side | 0.272 V | 0.308 V | 0.258 V | schematic, bench model |
| replica_error | within 2 ps | +0.22 ps (trim 5) | -0.65 ps (trim 9) | 0.00 ps (trim 5) | schematic, bench model |
| hold_swallow, hold_error | 8 positions, within 2 ps | 8, 1.26 ps | 8, 1.35 ps | 8, 1.31 ps | schematic, bench hold (cml_div23 behind tank_buffer) |
| flop_lead | within 1.0 ps | -0.47 ps | +0.03 ps | -0.28 ps | schematic, bench locked at the generated calibration |
| flop_slot | 0 | 0 | 0 | 0 | schematic, bench locked at the generated calibration |
| angle_drift | at most 2 ps | 4.14 ps (missed) | 11.56 ps (missed) | 2.53 ps (missed) | schematic, bench cycles at the generated calibration |
| logic_cases, bringup_cases, logic_reset_states | at least 55, 7, 10 | 87, 7, 10 | | | RTL, benches logic, bringup, reset |

Other figures of the same runs:

| Figure | tt | slow | fast | Source, run |
|---|---|---|---|---|
| replica error at trim 8 | +4.34 ps | -2.98 ps | +2.94 ps | schematic, bench model |
| replica error at trim 8 at -40 / 27 / 125 C | +5.77 / +4.34 / +7.51 ps | -2.98 ps at 125 C (no operating point colder) | +2.94 / +8.34 / +11.99 ps | schematic, bench model's replica runs at each temperature |
| divider delay, tank_p trough to div_i | 412.9 ps | 537.7 ps | 315.0 ps | schematic, bench model |
| tank Rp (differential), Q, from .ac | 265.6 Ohm, 8.55 | 279.9 Ohm, 8.82 | 259.2 Ohm, 8.54 | schematic, bench model |
| drift at the band nearest 16 fref | -0.299 MHz/K | -0.379 MHz/K | -0.221 MHz/K | schematic, bench model |
| oscillator phase noise at 1 MHz, free running | | -114.6 dBc/Hz | | schematic, bench model (ISF and .noise, slow only) |
| reference buffer timing noise a rising edge | | 121 fs | | schematic, bench model (.noise along the edge, slow only) |
| fref/4 spurs at clk_out | -38.2 dBc | -35.3 dBc | -40.9 dBc | schematic, bench locked |
| flop clock's lead on div_i, start slot, holds | -0.47 ps, -1, 1 | +0.03 ps, -1, 1 | -0.28 ps, -1, 1 | schematic, bench locked at the generated calibration |
| span of the varactors over the band step, least | 3.41 | 3.03 | 3.88 | schematic, bench osc |
| settling run: tracking start, holds, code fitted, predicted and at the end, trim found, last 64 cycles off 16 fref | 228.4 ns, 1, 401, 348, 349, 0, 0.526 ppm | 224.0 ns, 1, 299, 273, 274, 8, 1.844 ppm | 229.8 ns, 1, 458, 409, 408, 0, 1.662 ppm | behavioural, bench settle |
| settling run: flop clock's lead on div_i over the last 64 reference cycles, slow gear at | +1.19 ps, 1073 ns | +0.75 ps, 1052 ns | +1.71 ps, 1092 ns | behavioural, the same runs |
| settling run: amplitude-to-frequency slope used (solved on the transistor lock) | -231.2 MHz/V | -190.9 MHz/V | -262.3 MHz/V | schematic oscillator and injector lock inside bench settle, the same runs |
| loop: inj_en, tracking start, holds, code, flop clock against the divided edge, settling after tracking starts | 45.9 ns, 212.3 ns, 1, 368 to 366, -2.89 ps, 29.1 ns | | | schematic, bench loop |

Figures of the make targets, run by hand on the committed netlists:

| Figure | Value | Corner | Run |
|---|---|---|---|
| fL from a transistor beat, oscillator 36 MHz off centre | 18.72 MHz | tt | `make lock_range` (before the replica's fixed capacitors changed; the replica does not take part) |
| lock-range estimate with Iosc at band 3 | 21.20 / 16.35 / 15.56 MHz | tt / slow / fast | `make injector` |
| replica trim step, mean | 1.66 / 2.42 / 1.26 ps | tt / slow / fast | bench model's replica run in the clean-clone run of commit 95673cc |
| replica supply current (vdd) | 2.32 / 2.44 / 2.36 mA | tt / slow / fast | the same runs |

Runs behind the settling-run findings (failure notes on the settling run's div_i edge, the flop's hysteresis, the settling run's walk and the settling run's zero off the chain's):

| Figure | Value | Run |
|---|---|---|
| div_i's 20-80% rise in bench settle's own divider run, tt / slow / fast | 108.1 / 144.5 / 77.8 ps | `make settle` at commit 8d8a57d |
| replica_clk's 20-80% rise in bench settle's lock run, tt / slow / fast | 106.8 / 142.8 / 79.2 ps | the same runs |
| phase-domain div_i's 20-80% rise before the repair | 20.9 ps | bench settle at tt in the clean-clone run of commit 83e67f1 |
| bb_flop's flip point with d leading more / less each cycle, 40 ps edges, tt, before / after the latch buffers | +0.25 / -1.75 ps, -0.25 / -0.25 ps | bench flop's deck swept both ways, by hand at commits ed9d90a and 30de40f |
| settling run from its predicted code: code fitted, predicted and at the slow gear, tt / slow / fast | 487, 467, 475 / 374, 361, 364 / 610, 573, 569 | bench settle in the clean-clone run of commit 3a93435 |
| the same: slow gear, last 64 cycles off 16 fref | 1649 ns, 3.333 ppm / 1052 ns, 1.540 ppm / 1680 ns, 0.128 ppm | the same runs, 19.96 / 15.01 / 22.17 CPU minutes |
| the same: amplitude slope and time constant solved on the transistor lock, and from the free decay | -179.1 / -85.9 / -224.8 MHz/V, 0.777 / 0.739 / 0.709 ns; -268.0 / -150.6 / -361.4 MHz/V, 0.599 / 0.646 / 0.669 ns | the same runs |
| settling run to 4000 ns before the repairs: slow gear, code start to end, tt / slow | 3377 ns, 487 to 468 / 2972 ns, 374 to 360 | `make settle_long` at commit 30de40f |
| the chain at the settling run's codes, tt: lead, static offset, agreement, loop's error | +14.03 ps, 5.88 ps, 20.38% (missed), 4.25 ppm | benches locked and loop from code 468 by hand on the tree of commit a3929c1, bench agree in the clean-clone CI run of commit 12a3b09 |
| the chain at the settling run's code, slow: lead, static offset, slot | +14.04 ps, 6.53 ps, right slot (one hold) | bench locked from code 360, by hand on the tree of commit a3929c1 |
| injected phase kick a reference cycle at a fixed code, with / without tspc_div4 on ref_clk | +3, 0, +7, +11 / an even +5 millicycles | bench settle's lock deck with its window left open to 300 ns, by hand at commit dc0a22a |

Other figures of the make targets:

| Figure | Value | Corner | Run |
|---|---|---|---|
| divider chain supply current | 5.10 / 5.04 / 5.38 mA | tt / slow / fast | `make divider` |
| one hold moves cml_div23's output by | 201.21 to 201.26 ps while hold is high, back by 1.21 to 1.23 ps when it falls | tt | bench hold |
| output swing into 50 fF | 1.34 V | tt | `make output_buffer` |
| logic in d_cosim against the same RTL in Icarus | 0 cycle mismatches | tt | `make logic_cosim` |

## Crossings

Each block's shortest bench at the four crossings of the specification's ranges, from `make crossings` on 2026-12-21 (schematic), and bb_flop's from `make crossings_flop` on commit 180c148 after its latch buffers. `doc/crossings.md` gives the corners, every figure and the state of the tree for each run. The injector and replica runs predate their last changes of the day.

| Block | Bench | slow_cold | fast_hot_low | passives_slow | passives_fast |
|---|---|---|---|---|---|
| bias, colpitts, capbank, tank_buffer: range, overlap, swing a side | osc | 4.423 to 5.257 GHz, 73.3%, 0.208 V | 4.787 to 5.612 GHz, 77.6%, 0.357 V | 4.418 to 5.275 GHz, 74.4%, 0.234 V | 4.789 to 5.608 GHz, 76.9%, 0.318 V |
| divider chain: divides, delay | divider | at 5.1 GHz, 570 ps | at 4.9 GHz, 323 ps | at 5.0 GHz, 318 ps | at 5.0 GHz, 506 ps |
| divider chain: one hold | hold | one cycle, 4.9 to 7.0 ps off while high (missed) | 204.10 to 204.16 ps | no swallow at 4 of 8 positions (failed) | 199.85 to 200.53 ps |
| varactor_dac before its redesign: settling, largest step over mean | dac | 24.6 ns, 2.6 | 13.4 ns, 1.7 | 17.0 ns, 1.5 | 18.2 ns, 2.1 |
| output_buffer: swing, duty | output_buffer | 0.505 to 1.225 V, 88% (failed) | 1.245 V, 47.5% | 1.382 V, 47.3% | 1.280 V, 53.5% |
| bb_flop: offset | flop | -1.00 ps | -0.25 ps | 0.50 ps | -0.50 ps |
| ref_buffer, injector: I16, lock range estimate | injector | no operating point (failed) | 0.171 mA, 20.7 MHz, pulse 50 ps off the trough | 0.128 mA, 15.8 MHz | no operating point (failed) |
| replica: error at the best trim code | replica | -33.4 ps (missed) | +12.1 ps (missed) | +15.0 ps (missed) | -28.3 ps (missed) |

The whole set took 147.6 CPU minutes on one core.

## Runs

CPU time is that of one corner of a bench, from the bench's own `cpu_minutes` (the children's user and system time), in the clean-clone run of `.ci/run` of commit 95673cc on 8 cores, where signoff ran the benches side by side, one a core, and every bench ran its own ngspice runs one after another. The share is the plan's for that bench, and each bench's `minutes` in `signoff/ilcm.toml` is at most twice it. The whole `.ci/run` took 37.6 minutes of wall time and 205.4 CPU minutes of user time (1.1 of system time on top).

| Bench | What it does | tt | slow | fast | Share a corner |
|---|---|---|---|---|---|
| osc | 16 runs of 6 ns from a kick: every band at its DAC ends | 2.34 | 2.41 | 2.71 | 5 |
| hold | cml_div23 behind tank_buffer, 8 holds an eighth of an input cycle apart in one run | 0.83 | 0.63 | 0.75 | 1 |
| flop | one transient a mismatch sample, 10 samples | not printed (a deck bench prints no CPU time) | | | 5 in all |
| model | bands, the band nearest 16 fref at 9 codes and its segment deck, drift, tank, injector, replica from an operating point and at the other temperatures, DAC; ISF and .noise at slow; then the model | 10.14 | 10.07 | 10.47 | 8, 10 at slow |
| agree | tank and injector for the model, then the whole chain from an operating point with a reference step at cycle 7 | 5.37 | 8.08 | 6.73 | 7 |
| locked | whole chain from an operating point at the stored calibration, 16 reference cycles of window | 4.5 | 6.0 | 6.0 | 7 |
| cycles | two runs of ten reference cycles either side of the stored code | 6.3 | 7.6 | 8.0 | 9 |
| drift | tt at -40 and 125 C: oscillator runs for the code of 16 fref, the bias cell alone, the whole chain in lock, the replica's code deck | 6.8 at -40 C, 9.5 at 125 C | | | none in the plan; `minutes` 16 |
| settle | oscillator, tank and segment runs, a transistor oscillator-plus-injector lock, bias lines from the whole chain's operating point, divider and lock runs, a search run for the code, then the settling run to its slow gear and 64-cycle window | 16.35 | 16.22 | 17.76 | 16 aimed, 32 at most |
| loop | whole chain with ilcm_logic's warm start from an operating point, 520 ns | 32.7 | | | 40 |
| reset, logic, bringup | Icarus, cocotb against the model | 0.06, not printed, not printed | | | 5 in all |
| whole `.ci/run` | | 205.4, user time | | | near 225 with the flow, the layout and the faults |

The benches' printed figures add up to 198.3 CPU minutes, bench drift's 16.3 among them, against the 200 that CI must stay within before the layout, flow and faults (listed, ci_cpu). One bench's time moves by 20% or more from run to run on this machine, and more with the machine's load.

## Power at typical

The loop figure is the whole transistor loop in lock, both supplies, from bench loop at tt. The block figures come from each block's own bench at tt, with the block fed as in the loop, so they do not add up exactly to the loop's. A power table by block from one run is not built yet.

| Block | mW | Run |
|---|---|---|
| colpitts, bias and the bank's level shifters | 9.2 | bench osc, tt |
| tank_buffer and the divider chain | 8.0 | `make divider`, tt |
| replica | 3.5 | bench model's replica run, tt (vdd only), clean-clone run of commit 95673cc |
| output_buffer into 50 fF | 2.6 | `make output_buffer`, tt |
| injector and ref_buffer | 1.1 | `make injector`, tt |
| whole loop in lock | 24.58 | bench loop, tt, clean-clone run of commit 95673cc |
| plan | 21.8 | against 25 |

## Known shortfalls

Each of these is on `signoff/pending`, with its attempts.

- The reference spur is about -32 dBc at every corner against -40. The tank's frequency against amplitude, the pulse's tails and the output chain set it, and none is mended yet.
- At slow the lock range in the band nearest 16 fref is 11.2 MHz, under 15, because the injector's pulse width and spacing follow gate delay.
- The settling run's zero lies 19, 13 and 8 codes below the transistor chain's at tt, slow and fast (349 against 368, 274 against 287, 408 against 416), and the cause is not found. The stored calibration comes from the chain's own benches.
- The injection angle still drifts by 4.1, 11.6 and 2.5 ps over ten reference cycles at tt, slow and fast.
- With slow's calibration held at 27 C the chain's flop zero sits +11.8 ps of angle off, by hand; bench drift runs tt alone, and at slow below 125 C neither the chain at -40 C nor bench replica finds an operating point.
- Seven MOS devices pass a model card's limit at fast by up to 33 mV, and one in cml_div23 at tt.
- Bench settle takes 16 to 18 CPU minutes a corner against the 16 aimed, and the benches of CI 198.3 CPU minutes against 200, with little room left.
- The redrawn replica front end is not run at the crossings yet (on the earlier one the trim did not reach zero there), and four block benches failed at one crossing each in the last crossing runs (the output buffer at slow_cold, the divider chain's hold at passives_slow, the injector bench at both ss crossings).
- The bank switches' on-resistance limits the lossiest band's start-up gain to about 1.24 at slow against 2; every band starts in bench osc at tt, slow and fast.
