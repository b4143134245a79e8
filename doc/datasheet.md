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

The rows of the specification from the clean-clone run of `.ci/run` of commit 3a93435 (2026-12-22), which ran `signoff run signoff/ilcm.toml` whole. Rows that are missed or not built are on `signoff/pending` with their reasons and attempts. Behavioural means bench settle's phase-domain oscillator and dividers, fitted in its own run at the corner, with the rest schematic.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.592 GHz | 4.426 GHz | 4.796 GHz | schematic, bench osc |
| range_high | at least 5.1 GHz | 5.432 GHz | 5.225 GHz | 5.657 GHz | schematic, bench osc |
| band_overlap | at least 20% | 75.5% | 73.0% | 78.0% | schematic, bench osc |
| static_offset | at most 10 ps | 4.84 ps | 5.22 ps | 7.71 ps | schematic, bench locked at the generated calibration, injection angle at the flop's zero; in the clean-clone run of commit 3a93435 |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -1.21 to 0.21 ps (mean -0.50 ps) | | | schematic, bench flop, 10 samples |
| jitter | at most 1.5 ps, slow | | 0.049 ps (estimate) | | model, bench model (schematic bank) |
| spur | at most -40 dBc | -31.8 dBc (missed) | -32.9 dBc (missed) | -33.2 dBc (missed) | schematic, bench locked at the generated calibration, the same runs |
| soa | 0 | 1 (missed) | 0 | 7 (missed) | schematic, bench locked |
| lock_range | 15 to 30.6 MHz | 21.26 MHz | 11.31 MHz (missed) | 18.46 MHz | model, bench model |
| tracking_bandwidth | at most 100 kHz | 64.8 kHz | 66.1 kHz | 63.5 kHz | model, bench model |
| cold_start | at most 20 us | 18.59 us | 16.56 us | 18.06 us | model, bench model (the clean-clone run of commit 980eb7a; 448 starts a corner over the grid, two references off it and 16 slots, none failed) |
| ramp_rise | 0 cycles | 0 | 0 | 0 | model, bench model (the clean-clone run of commit 980eb7a) |
| ramp_fall | 0 cycles | 0 | 0 | 0 | model, bench model |
| power | at most 25 mW | 24.24 mW | | | schematic, bench loop |
| lock_typical | at most 20 ppm | 6.88 ppm | | | schematic with the RTL in d_cosim, bench loop |
| lock_corners | at most 20 ppm | 3.333 ppm (slow gear at 1649 ns) | 1.540 ppm (1052 ns) | 0.128 ppm (1680 ns) | behavioural, bench settle from its predicted code |
| lock_count | 0 | 0 | 0 | 0 | schematic, bench cycles |
| lock_sign | 0 | 0 | 0 | 2 (missed) | schematic, bench cycles at the generated calibration, the same runs |
| agreement | at most 20% | 11.97% | 2.25% | 2.96% | schematic against model, bench agree (slow at the generated calibration) |
| logic_bench | 0 failed checks | 0 (87 cases, 1145 checks, 0 listed misses, the clean-clone run of commit 980eb7a) | | | RTL against the model, bench logic |
| logic_reset | 0 unknown outputs | 0 (10 of 10 states) | | | RTL, bench reset |
| bringup | 0 failed checks | 0 (7 cases) | | | C and RTL against the model, bench bringup |
| setup_slack, hold_slack, route_violations | | not built | | | |

The stretch rows (jitter at most 1.0 ps, spur at most -45 dBc) are printed by the same runs. The jitter figure counts the oscillator (ISF from 20 charge kicks and .noise at 16 bias points of the cycle) and the reference buffer's own noise; the injector's pulse stages and the output buffer are not estimated yet, so it is a lower bound and not the whole estimate. ISF and .noise run at slow alone, where the jitter row is.

static_offset is the injection angle at the flop's zero as its row defines it: bench locked measures the injected current's centroid against the tank_p trough and the flop clock's lead on div_i in the same window, takes the angle less the lead (the flop's zero taken at zero lead), and adds half the DAC's limit cycle, 0.5 ps (half of one DAC step's angle at the steepest code). The lead is held at 1.0 ps by its own row, so a stale calibration fails. Bench settle's earlier runs put the loop's zero 14 to 18 ps of lead away; that was the bench's phase-domain div_i, whose edge took 21 ps against the transistor divider's 108 ps at tt (mended, failure note on the settling run's div_i edge). The whole-chain benches start from an operating point with the tank kicked, at the stored calibration; the README says how the start and the slot are defined. `scripts/calibration.py` writes `benches/calibration.json` from one named run of benches locked, cycles and model at tt, slow and fast (holds from the chain's slot error, code from a secant on its folded lead, trim from bench model); the README gives the method and the committed file's two runs.

The block rows are the project's own, in `signoff/ilcm.toml`, for the figures that the loop and the model rest on. Bench model runs the injector, replica and DAC benches inside its own run at each corner.

| Row | Limit | tt | slow | fast | Source, run |
|---|---|---|---|---|---|
| injection_current | at least 0.07 mA | 0.148 mA | 0.086 mA | 0.128 mA | schematic, bench model |
| injection_lock_range | 15 to 22 MHz | 21.26 MHz | 11.31 MHz (missed) | 18.46 MHz | schematic, bench model |
| dac_settling | at most 25.6 ns | 23.9 ns | 20.1 ns | 24.3 ns | schematic, bench model by hand in a clean clone of commit 419d043 (the redrawn DAC) |
| dac_gain_ratio | at most 3 | 1.846 | 2.506 | 2.278 | schematic, bench model by hand in a clean clone of commit 419d043 |
| dac_step_ratio | at most 2 | 1.203 | 1.477 | 1.299 | schematic, bench model by hand in a clean clone of commit 419d043 |
| oscillator_swing | 0.2 to 0.4 V a side | 0.271 V | 0.307 V | 0.260 V | schematic, bench model |
| replica_error | within 2 ps | +0.18 ps (trim 2) | -0.49 ps (trim 13) | -0.31 ps (trim 9) | schematic, bench model |
| hold_swallow, hold_error | 8 positions, within 2 ps | 8, 1.26 ps | 8, 1.35 ps | 8, 1.31 ps | schematic, bench hold (cml_div23 behind tank_buffer) |
| flop_lead | within 1.0 ps | +1.72 ps (missed) | -0.68 ps | +2.88 ps (missed) | schematic, bench locked at the generated calibration, the same runs |
| flop_slot | 0 | 0 | 0 | 0 | schematic, bench locked at the generated calibration, the same runs |
| angle_drift | at most 2 ps | 4.56 ps (missed) | 7.23 ps (missed) | 1.36 ps | schematic, bench cycles at the generated calibration, the same runs |
| logic_cases, bringup_cases, logic_reset_states | at least 49, 7, 10 | 49, 7, 10 | | | RTL, benches logic, bringup, reset |

Other figures of the same runs:

| Figure | tt | slow | fast | Source, run |
|---|---|---|---|---|
| replica error at trim 8 | +6.82 ps | -8.55 ps | -1.16 ps | schematic, bench model |
| divider delay, tank_p trough to div_i | 412.9 ps | 537.7 ps | 315.0 ps | schematic, bench model |
| tank Rp (differential), Q, from .ac | 268.7 Ohm, 8.61 | 283.5 Ohm, 8.91 | 263.5 Ohm, 8.62 | schematic, bench model |
| drift at the band nearest 16 fref | -0.112 MHz/K | -0.143 MHz/K | -0.101 MHz/K | schematic, bench model |
| oscillator phase noise at 1 MHz, free running | | -114.4 dBc/Hz | | schematic, bench model (ISF and .noise, slow only) |
| reference buffer timing noise a rising edge | | 121 fs | | schematic, bench model (.noise along the edge, slow only) |
| fref/4 spurs at clk_out | -38.7 dBc | -45.6 dBc | -41.1 dBc | schematic, bench locked |
| flop clock's lead on div_i, start slot, holds | +1.72 ps, -1, 1 | -0.68 ps, -1, 1 | +2.88 ps, -1, 1 | schematic, bench locked at the generated calibration, in the clean-clone run of commit 3a93435 |
| span of the varactors over the band step, least | 3.35 | 3.06 | 3.69 | schematic, bench osc |
| settling run: tracking start, holds, code fitted, predicted and at the end, trim found, last 64 cycles off 16 fref | 228.4 ns, 1, 487, 467, 475, 2, 3.333 ppm | 224.0 ns, 1, 374, 361, 364, 13, 1.540 ppm | 229.8 ns, 1, 610, 573, 569, 7, 0.128 ppm | behavioural, bench settle in the clean-clone run of commit 3a93435 (bias lines from the whole chain's operating point, div_i with the transistor divider's rise) |
| settling run: flop clock's lead on div_i over the last 64 reference cycles, slow gear at | +1.14 ps, 1649 ns | -0.35 ps, 1052 ns | +2.72 ps, 1680 ns | behavioural, the same runs |
| settling run: amplitude-to-frequency slope used (solved on the transistor lock) | -179.1 MHz/V | -85.9 MHz/V | -224.8 MHz/V | schematic oscillator and injector lock inside bench settle, the same runs |
| loop: inj_en, tracking start, holds, code, flop clock against the divided edge, settling after tracking starts | 45.9 ns, 212.3 ns, 1, 479 to 479, +0.54 ps, 105.8 ns (the window began before the phase had settled to 3 ps) | | | schematic, bench loop |

Figures of the make targets, run by hand on the committed netlists:

| Figure | Value | Corner | Run |
|---|---|---|---|
| fL from a transistor beat, oscillator 36 MHz off centre | 18.72 MHz | tt | `make lock_range` (before the replica's fixed capacitors changed; the replica does not take part) |
| lock-range estimate with Iosc at band 3 | 21.20 / 16.35 / 15.56 MHz | tt / slow / fast | `make injector` |
| replica trim step, largest | 1.25 / 1.74 / 0.92 ps | tt / slow / fast | `make replica`, 2026-12-21 |
| replica supply current (vdd) | 2.25 / 2.37 / 2.29 mA | tt / slow / fast | `make replica`, 2026-12-21 |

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

CPU time is that of one corner of a bench, from the bench's own `cpu_minutes` (the children's user and system time), in the clean-clone run of `.ci/run` of commit 3a93435 on 8 cores, where signoff ran the benches side by side, one a core, and every bench ran its own ngspice runs one after another. The share is the plan's for that bench, and each bench's `minutes` in `signoff/ilcm.toml` is at most twice it. The whole `.ci/run` took 28.9 minutes of wall time and 154.0 CPU minutes of user time (1.0 of system time on top).

| Bench | What it does | tt | slow | fast | Share a corner |
|---|---|---|---|---|---|
| osc | 16 runs of 6 ns from a kick: every band at its DAC ends | 1.73 | 1.75 | 1.99 | 5 |
| hold | cml_div23 behind tank_buffer, 8 holds an eighth of an input cycle apart in one run | 0.60 | 0.55 | 0.68 | 1 |
| flop | one transient a mismatch sample, 10 samples | not printed (a deck bench prints no CPU time) | | | 5 in all |
| model | bands, drift, tank, injector, replica from an operating point, DAC; ISF and .noise at slow; then the model | 6.43 | 7.53 | 6.42 | 8, 10 at slow |
| agree | tank and injector for the model, then the whole chain from an operating point with a reference step at cycle 7 | 4.65 | 4.70 | 5.69 | 7 |
| locked | whole chain from an operating point at the stored calibration, 16 reference cycles of window | 3.4 | 3.3 | 4.3 | 7 |
| cycles | two runs of ten reference cycles either side of the stored code | 5.0 | 4.8 | 6.4 | 9 |
| settle | oscillator and tank runs, a transistor oscillator-plus-injector lock, bias lines from the whole chain's operating point, divider and lock runs, two lead decks for the predicted code, then the settling run to its slow gear and 64-cycle window | 19.20 | 14.34 | 20.40 | 16 aimed, 32 at most |
| loop | whole chain with ilcm_logic's warm start from an operating point, 520 ns | 26.4 | | | 40 |
| reset, logic, bringup | Icarus, cocotb against the model | 0.05, 0.85, not printed | | | 5 in all |
| whole `.ci/run` | | 154.0, user time | | | near 225 with the flow, the layout and the faults |

The benches' own figures add up to about 151 CPU minutes, nearly all of the run's user time. The longest single run is bench loop (26.4 minutes). One bench's time moves by 20% or more from run to run on this machine (the same decks took 161.2 CPU minutes of user time in the clean-clone run of commit 6feaa6b and 178.9 in that of commit 97557c3). The clean-clone runs of commits 31b17bd and 199c882, whose decks give the same figures, took 172.0 and 187.2 CPU minutes of user time (32.1 and 33.6 minutes of wall time), with bench settle at 20.2 to 22.7 CPU minutes at tt and fast; 187.2 leaves 13 under the 200 that CI must stay within. The clean-clone run of commit 980eb7a (the calibration's new alignment and centring) took 158.6 CPU minutes of user time and 30.9 minutes of wall time, with bench model at 6.46 / 7.66 / 6.43, bench settle at 21.19 / 14.31 / 20.62 and bench loop at 26.6 CPU minutes. Bench settle now runs to its slow gear and window at every corner and takes 53.9 CPU minutes over its three corners against the 48 of its aim, 5.9 over; the shares that other benches leave unused pay for it: loop 13.6, osc 9.5, agree 6.0, locked 10.0, cycles 10.8, model 5.6 and hold 1.2 under theirs. About 6 CPU minutes a corner of bench settle go to its fits and lead decks, and its predicted code misses its own equilibrium by 3 to 8 codes (listed, settle_cpu).

## Power at typical

The loop figure is the whole transistor loop in lock, both supplies, from bench loop at tt. The block figures come from each block's own bench at tt, with the block fed as in the loop, so they do not add up exactly to the loop's. A power table by block from one run is not built yet.

| Block | mW | Run |
|---|---|---|
| colpitts, bias and the bank's level shifters | 9.2 | bench osc, tt |
| tank_buffer and the divider chain | 8.0 | `make divider`, tt |
| replica | 3.4 | `make replica`, tt (vdd only) |
| output_buffer into 50 fF | 2.6 | `make output_buffer`, tt |
| injector and ref_buffer | 1.1 | `make injector`, tt |
| whole loop in lock | 24.24 | bench loop, tt, clean-clone run of commit 3a93435 |
| plan | 21.8 | against 25 |

## Known shortfalls

Each of these is on `signoff/pending`, with its attempts.

- The reference spur is about -32 dBc at every corner against -40. The tank's frequency against amplitude, the pulse's tails and the output chain set it, and none is mended yet.
- At slow the lock range in the band nearest 16 fref is 11.3 MHz, under 15, because the injector's pulse width and spacing follow gate delay. The model's cold start and rising ramp fail there, and the worst cold start at tt takes 20.03 us against 20, most of it in the centring step's edge search.
- The settling run's zero lies 4 and 10 codes below the transistor chain's at tt and slow (475 against 479, 364 against 374), and the cause is not found. The stored calibration comes from the chain's own benches. flop_lead misses at tt, where one code moves the lead 2.8 ps, and at fast, where the lead turns back on the DAC's flat stretch and the generator kept the stored code.
- The injection angle still drifts by 4.6 and 7.2 ps over ten reference cycles at tt and slow, and the flop's decision is of the wrong sign twice at fast, where the angle moves only about 0.03 ps a code.
- Seven MOS devices pass a model card's limit at fast by up to 33 mV, and one in cml_div23 at tt.
- Bench settle takes 15 to 22 CPU minutes a corner against the 16 aimed, because its predicted code misses its own equilibrium by 3 to 8 codes.
- The replica's trim does not reach zero at the crossings, and four block benches failed at one crossing each in the last crossing runs (the output buffer at slow_cold, the divider chain's hold at passives_slow, the injector bench at both ss crossings).
- The bank switches' on-resistance limits the lossiest band's start-up gain to about 1.24 at slow against 2; every band starts in bench osc at tt, slow and fast.
