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

The rows of the specification from the clean-clone run of `.ci/run` of commit 53dc2f2 (2026-12-21), which ran `signoff run signoff/ilcm.toml` whole. Rows that are missed or not built are on `signoff/pending` with their reasons and attempts.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.592 GHz | 4.425 GHz | 4.796 GHz | schematic, bench osc |
| range_high | at least 5.1 GHz | 5.432 GHz | 5.224 GHz | 5.657 GHz | schematic, bench osc |
| band_overlap | at least 20% | 75.5% | 73.0% | 78.0% | schematic, bench osc |
| static_offset | at most 10 ps | 1.09 ps | 8.57 ps | 2.77 ps | schematic, bench locked |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -0.46 to 0.96 ps (mean 0.25 ps) | | | schematic, bench flop, 10 samples |
| jitter | at most 1.5 ps, slow | | 0.049 ps (estimate) | | model, bench model (schematic bank) |
| spur | at most -40 dBc | -31.7 dBc (missed) | -33.3 dBc (missed) | -32.6 dBc (missed) | schematic, bench locked |
| soa | 0 | 0 | 0 | 5 (missed) | schematic, bench locked |
| lock_range | 15 to 30.6 MHz | 21.26 MHz | 11.31 MHz (missed) | 18.46 MHz | model, bench model |
| tracking_bandwidth | at most 100 kHz | 64.8 kHz | 66.1 kHz | 63.5 kHz | model, bench model |
| cold_start | at most 20 us | 20.13 us (missed) | no lock in 16 of 416 starts (missed) | 19.40 us | model, bench model |
| ramp_rise | 0 cycles | 0 | 312500 (missed) | 0 | model, bench model |
| ramp_fall | 0 cycles | 0 | 0 | 0 | model, bench model |
| power | at most 25 mW | 24.23 mW | | | schematic, bench loop |
| lock_typical | at most 20 ppm | 12.10 ppm | | | schematic with the RTL in d_cosim, bench loop |
| lock_corners | at most 20 ppm | 121.7 ppm (missed) | 1.49 ppm, still aligning after 4 holds (missed) | 147.8 ppm (missed) | behavioural oscillator and dividers, the rest schematic, `make settle` by hand on commit 53dc2f2, 58 to 62 CPU minutes a corner (not in CI) |
| lock_count | 0 | 0 | 0 | 0 | schematic, bench cycles |
| lock_sign | 0 | 0 | 3 (missed) | 1 (missed) | schematic, bench cycles |
| agreement | at most 20% | 11.2% | 4.1% | 14.6% | schematic against model, bench agree |
| logic_bench | 0 failed checks | 0 (49 cases, 62 listed misses) | | | RTL against the model, bench logic |
| logic_reset | 0 unknown outputs | 0 (10 of 10 states) | | | RTL, bench reset |
| bringup | 0 failed checks | 0 (7 cases) | | | C and RTL against the model, bench bringup |
| setup_slack, hold_slack, route_violations | | not built | | | |

The stretch rows (jitter at most 1.0 ps, spur at most -45 dBc) are printed by the same runs. The jitter figure counts the oscillator (ISF from 20 charge kicks and .noise at 16 bias points of the cycle) and the reference buffer's own noise; the injector's pulse stages and the output buffer are not estimated yet, so it is a lower bound and not the whole estimate.

The block rows are the project's own, in `signoff/ilcm.toml`, for the figures that the loop and the model rest on. Bench model runs the injector, replica and DAC benches inside its own run at each corner.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| injection_current | at least 0.07 mA | 0.148 mA | 0.086 mA | 0.128 mA | schematic, bench model |
| injection_lock_range | 15 to 22 MHz | 21.26 MHz | 11.31 MHz (missed) | 18.46 MHz | schematic, bench model |
| dac_settling | at most 25.6 ns | 16.5 ns | 18.7 ns | 14.0 ns | schematic, bench model |
| oscillator_swing | 0.2 to 0.4 V a side | 0.271 V | 0.307 V | 0.260 V | schematic, bench model |
| replica_error | within 2 ps | +0.78 ps (trim 0) | -0.49 ps (trim 11) | -0.26 ps (trim 3) | schematic, bench model |
| logic_cases, bringup_cases, logic_reset_states | at least 49, 7, 10 | 49, 7, 10 | | | RTL, benches logic, bringup, reset |

Other figures of the same runs:

| Figure | tt | slow | fast | Source, run |
|---|---|---|---|---|
| replica error at trim 8 | +11.49 ps | -4.98 ps | +3.51 ps | schematic, bench model |
| divider delay, tank_p trough to div_i | 412.6 ps | 536.9 ps | 315.5 ps | schematic, bench model |
| tank Rp (differential), Q, from .ac | 268.7 Ohm, 8.61 | 283.5 Ohm, 8.91 | 263.5 Ohm, 8.62 | schematic, bench model |
| drift at the band nearest 16 fref | -0.112 MHz/K | -0.143 MHz/K | -0.101 MHz/K | schematic, bench model |
| oscillator phase noise at 1 MHz, free running | -114.9 dBc/Hz | -114.4 dBc/Hz | -116.0 dBc/Hz | schematic, bench model (ISF and .noise) |
| reference buffer timing noise a rising edge | 76 fs | 121 fs | 55 fs | schematic, bench model (.noise along the edge) |
| varactor gates settled within one LSB | 27.0 ns | 32.1 ns | 22.7 ns | schematic, bench model |
| injected current's centre against the tank_p trough | -1.09 ps | -8.57 ps | -2.77 ps | schematic, bench locked |
| spur in the tank's spectrum | -23.1 dBc | -29.4 dBc | -23.6 dBc | schematic, bench locked |
| flop clock against the divided edge, in lock at the preset code | +9.3 ps | +5.1 ps | +0.2 ps | schematic, bench locked |
| injection angle at the low and high cycles code | +11.2, -19.8 ps | -3.5, -8.1 ps | -0.3, -1.6 ps | schematic, bench cycles |
| span of the varactors over the band step, least | 3.35 | 3.06 | 3.69 | schematic, bench osc |
| oscillator current, colpitts and bias | 6.12 mA | 6.55 mA | 6.10 mA | schematic, bench osc |
| loop: inj_en, tracking start, holds, code, flop clock against the divided edge, settling after tracking starts | 61.4 ns, 227.8 ns, 1, 484 to 482, -3.51 ps, 80.3 ns | | | schematic, bench loop |

Figures of the make targets, run by hand on the committed netlists:

| Figure | Value | Corner | Run |
|---|---|---|---|
| fL from a transistor beat, oscillator 36 MHz off centre | 18.72 MHz | tt | `make lock_range` |
| lock-range estimate with Iosc at band 3 | 21.20 / 16.35 / 15.56 MHz | tt / slow / fast | `make injector` |
| replica trim step, largest | 2.44 / 3.46 / 1.06 ps | tt / slow / fast | `make replica` |
| replica supply current (vdd) | 2.25 / 2.37 / 2.29 mA | tt / slow / fast | `make replica` |
| divider chain supply current | 5.10 / 5.04 / 5.38 mA | tt / slow / fast | `make divider` |
| one hold moves div_i by | 200.83 to 200.97 ps over 8 edge positions | tt | `make hold` |
| output swing into 50 fF | 1.34 V | tt | `make output_buffer` |
| logic in d_cosim against the same RTL in Icarus | 0 cycle mismatches | tt | `make logic_cosim` |
| settling run (behavioural oscillator and dividers) | 121.7 / 1.49 (still aligning) / 147.8 ppm, missed | tt / slow / fast | `make settle` |

## Crossings

Each block's shortest bench at the four crossings of the specification's ranges, from `make crossings` on 2026-12-21 (schematic). `doc/crossings.md` gives the corners, every figure and the state of the tree for each run. The injector and replica runs predate their last changes of the day.

| Block | Bench | slow_cold | fast_hot_low | passives_slow | passives_fast |
|---|---|---|---|---|---|
| bias, colpitts, capbank, tank_buffer: range, overlap, swing a side | osc | 4.423 to 5.257 GHz, 73.3%, 0.208 V | 4.787 to 5.612 GHz, 77.6%, 0.357 V | 4.418 to 5.275 GHz, 74.4%, 0.234 V | 4.789 to 5.608 GHz, 76.9%, 0.318 V |
| divider chain: divides, delay | divider | at 5.1 GHz, 570 ps | at 4.9 GHz, 323 ps | at 5.0 GHz, 318 ps | at 5.0 GHz, 506 ps |
| divider chain: one hold | hold | one cycle, 4.9 to 7.0 ps off while high (missed) | 204.10 to 204.16 ps | no swallow at 4 of 8 positions (failed) | 199.85 to 200.53 ps |
| varactor_dac: settling, largest step over mean | dac | 24.6 ns, 2.6 | 13.4 ns, 1.7 | 17.0 ns, 1.5 | 18.2 ns, 2.1 |
| output_buffer: swing, duty | output_buffer | 0.505 to 1.225 V, 88% (failed) | 1.245 V, 47.5% | 1.382 V, 47.3% | 1.280 V, 53.5% |
| bb_flop: offset | flop | -0.25 ps | 0.50 ps | 1.25 ps | 0.00 ps |
| ref_buffer, injector: I16, lock range estimate | injector | no operating point (failed) | 0.171 mA, 20.7 MHz, pulse 50 ps off the trough | 0.128 mA, 15.8 MHz | no operating point (failed) |
| replica: error at the best trim code | replica | -33.4 ps (missed) | +12.1 ps (missed) | +15.0 ps (missed) | -28.3 ps (missed) |

The whole set took 147.6 CPU minutes on one core.

## Runs

CPU time is that of one corner of a bench, from the bench's own `cpu_minutes` (the children's user and system time). The CI column is the clean-clone run of commit 53dc2f2, where signoff ran up to 11 ngspice runs side by side on 8 cores; the last column is a run by hand at tt beside up to four other runs on the same machine. Many runs side by side cost each run up to half as much CPU time again. The whole `.ci/run` took 88 minutes of wall time (the last 17 beside three settling runs by hand) and 364 CPU minutes of user time, against an aim of 30 minutes, and the benches' CPU time is over the 200 minutes that CI may use (listed; failure note on CI over its CPU time).

| Bench | What it does | CI tt | CI slow | CI fast | by hand, tt |
|---|---|---|---|---|---|
| osc | 17 runs of 6.5 ns from a kick: every band at both DAC ends, and band 3 at mid-code | 6.5 | 6.7 | 7.8 | 4.4 (earlier run) |
| flop | one transient a mismatch sample, 10 samples | 8.4 in all, wall time of its ten runs (a deck bench prints no CPU time) | | | |
| model | bands, drift, tank, injector, replica at every trim code, DAC, ISF, .noise, then the model | 43.4 | 43.8 | 45.8 | 28.8 |
| agree | characterisation for the step, then the whole deck with a reference step up and back | 14.3 | 13.8 | 15.2 | 12.4 |
| locked | whole chain in lock with the tracking filter, 16 reference cycles of window | 11.6 | 12.9 | 16.5 | 8.1 (KLU) |
| cycles | two runs of ten reference cycles either side of centre | 14.2 | 17.4 | 16.0 | 9.4 (KLU) |
| loop | whole chain with ilcm_logic's warm start, 520 ns | 69.1 | | | 59.1 (KLU), 65.6 (default solver), both beside four other runs |
| reset, logic, bringup | Icarus, cocotb against the model | 0.1, 1.7, under 0.1 | | | |
| whole `.ci/run` | | 364, user time | | | about 255, the tt runs counted for every corner |

## Power at typical

The loop figure is the whole transistor loop in lock, both supplies, from bench loop at tt. The block figures come from each block's own bench at tt, with the block fed as in the loop, so they do not add up exactly to the loop's. A power table by block from one run is not built yet.

| Block | mW | Run |
|---|---|---|
| colpitts, bias and the bank's level shifters | 9.2 | bench osc, tt |
| tank_buffer and the divider chain | 8.0 | `make divider`, tt |
| replica | 3.4 | `make replica`, tt (vdd only) |
| output_buffer into 50 fF | 2.6 | `make output_buffer`, tt |
| injector and ref_buffer | 1.1 | `make injector`, tt |
| whole loop in lock | 24.23 | bench loop, tt |
| plan | 21.8 | against 25 |

## Known shortfalls

Each of these is on `signoff/pending`, with its attempts.

- The reference spur is about -32 dBc at every corner against -40, with the injected pulse within a few ps of the trough. The spur budget of the plan counts only the frequency offset, and the pulse itself makes most of it.
- At slow the lock range in the band nearest 16 fref is 11.3 MHz, under 15, so the model's cold start and rising ramp fail there: in 16 of 416 cold starts the 32-LSB alignment offset takes the oscillator out of lock and alignment stops a slot late. At tt every cold start locks, the worst in 20.13 us against 20, most of it in the centring step's 8-LSB edge search.
- The flop's decision is of the wrong sign at slow and fast in bench cycles, where the injection angle moves only about 0.15 ps a code.
- Five MOS devices pass a model card's drain-to-body limit at fast by up to 32 mV.
- The settling run with behavioural oscillator and dividers misses at tt and is kept out of CI for its cost. CI as a whole takes more than its 200 CPU minutes, and bench loop about 55 against 30: its length is set by the warm start's waits, the 64-cycle window and 4 ps steps.
- The replica's trim does not reach zero at the crossings, and four block benches fail at one crossing each (the output buffer at slow_cold, the hold at passives_slow, the injector bench at both ss crossings).
- The bank switches' on-resistance limits the lossiest band's start-up gain to about 1.24 at slow against 2; every band starts in bench osc at tt, slow and fast.
