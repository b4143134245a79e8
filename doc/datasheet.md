# ilcm datasheet

The ilcm multiplies a 306.25 to 318.75 MHz reference by 16 into a 4.9 to 5.1 GHz clock. Each reference edge makes a pair of narrow current pulses, one sunk from each side of a differential npn13G2 Colpitts tank and half an output period apart, and the tank locks to their sixteenth harmonic. The tank's free-running frequency is set by a 3-bit cap_cmim bank and 16 MOS varactor segments. A bang-bang sampling flop compares the divided output with the reference delayed through a replica of the divider path, and the tracking filter steps the varactor DAC towards the centre of the lock range.

Every figure below is from the schematic (no block is drawn yet), names the bench that made it, and gives the corner. None comes from the model, which is not built yet.

## Top level

The present top level is the analog core (`spice/core.sp`) and the tracking filter in d_cosim (`spice/logic.sp`). Until the sequencer and the register block exist, the loop bench ties the band, the preset code, the injection enable and the tracking enable to constant levels, releases reset at fixed times, and applies a fixed count of holds.

| Port | Direction | Level | Description |
|---|---|---|---|
| ref_in | in | 1.2 V CMOS | reference, 306.25 to 318.75 MHz |
| clk_out | out | 1.2 V CMOS | 4.9 to 5.1 GHz into 50 fF |
| clk_logic | out | 1.2 V CMOS | reference / 4, clock of the logic |
| band2..band0 | in | 1.2 V CMOS | capacitor bank |
| code9..code0 | in | 1.2 V CMOS | varactor DAC, from the tracking filter through sg13g2_buf_1 |
| inj_en | in | 1.2 V CMOS | injection on |
| hold | in | 1.2 V CMOS | each rising edge retards the divider by one output cycle; at least 8 ns high and 8 ns low |
| rst | in | 1.2 V CMOS | resets the /4 counters |
| en | in | 1.2 V CMOS | bias on |
| tank_p, tank_n | pads | | the external coil |
| vdd, vdd_logic, gnd | supply | | 1.5 V and 1.2 V, each within 5% |

## Results

The rows of the specification that are built, from one clean-clone run of `.ci/run` (2026-12-21, commit b4ce201), which ran `signoff run signoff/ilcm.toml` whole. Every other row is on `signoff/pending` with its reason.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.592 GHz | 4.426 GHz | 4.796 GHz | bench osc |
| range_high | at least 5.1 GHz | 5.432 GHz | 5.224 GHz | 5.657 GHz | bench osc |
| band_overlap | at least 20% | 75.6% | 73.0% | 78.0% | bench osc |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -0.46 to 0.96 ps (10 samples, sigma 0.24 ps) | | | bench flop |
| lock_typical | at most 20 ppm | 15.9 ppm | | | bench loop |
| power | at most 25 mW | 25.71 mW (missed) | | | bench loop |

The block rows are the project's own, in `signoff/ilcm.toml`, for the figures the loop rests on.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| injection_current | at least 0.07 mA | 0.133 mA | 0.085 mA | 0.112 mA | bench injector |
| injection_lock_range | 15 to 22 MHz | 19.2 MHz | 16.2 MHz | 13.6 MHz (missed) | bench injector |
| dac_settling | at most 25.6 ns | 16.5 ns | 18.7 ns | 14.0 ns | bench dac |
| oscillator_swing | 0.2 to 0.4 V a side | 0.273 V | 0.283 V | 0.273 V | bench osc |
| replica_error | within 2 ps | +198.4 ps | +273.5 ps | +138.9 ps (missed) | bench replica |

Other figures of the same runs:

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| span of the varactors over the band step, least | 3.35 | 3.06 | 3.69 | bench osc |
| collector DC below vdd | 6.7 mV | 6.9 mV | 6.8 mV | bench osc |
| start-up from en, band nearest 5.0 GHz | 25.8 ns | 30.9 ns | 21.0 ns | bench osc |
| DAC gain near mid-code | 0.292 MHz/LSB | 0.293 MHz/LSB | 0.278 MHz/LSB | bench osc |
| oscillator current, colpitts and bias | 6.13 mA | 6.55 mA | 6.10 mA | bench osc |
| injected current's peak, pulse width | 4.98 mA, 81.7 ps | 4.37 mA, 127.0 ps | 5.50 mA, 56.1 ps | bench injector |
| pulse_centre after the injected current's centre | 70.7 ps | 90.3 ps | 53.5 ps | bench injector |
| injection pair's peak VBC, VCE | 0.23 V, 1.32 V | 0.13 V, 1.18 V | 0.25 V, 1.39 V | bench injector |
| varactor gates settled within one LSB | 27.0 ns | 32.1 ns | 22.7 ns | bench dac |
| DAC LSB, mean and largest | 18.7, 30.9 mV | 17.8, 31.6 mV | 19.7, 30.6 mV | bench dac |
| replica delay, divider path, copy error | 509.0, 387.6, +17.3 ps | 663.0, 505.2, +9.0 ps | 386.2, 297.5, +11.1 ps | bench replica |
| replica supply current (vdd) | 3.26 mA | 3.30 mA | 3.43 mA | bench replica |
| loop: divided edge ahead of the flop clock, spread over the window | 21.7 ps, 2.4 ps | | | bench loop |
| loop: DAC code at start and end | 484, 487 | | | bench loop |
| ngspice SOA warnings (HBTs and resistors) | loop 0, osc 0, injector 0, dac 0, replica 1 (injector pair during power-up) | osc 0, injector 0, dac 0, replica 1 | osc 0, injector 0, dac 0, replica 1 | each bench |

Figures of the make targets, run by hand on the committed netlists:

| Figure | Value | Corner | Run |
|---|---|---|---|
| divider delay, tank_p trough to div_i | 387.3 / 504.8 / 297.1 ps | tt / slow / fast | `make divider` |
| divider chain supply current | 5.10 / 5.04 / 5.38 mA | tt / slow / fast | `make divider` |
| divider at slow_cold | divides at 5.1 GHz, lowest HBT VCE 0.40 V, highest VBC 0.44 V | slow_cold | `ILCM_CORNER=slow_cold make divider` |
| one hold moves div_i by | 200.83 to 200.97 ps over 8 edge positions | tt | `make hold` |
| output swing into 50 fF | 1.34 V | tt | `make output_buffer` |
| lock range from the stationary phase | divided edge moves 0.49 ps per LSB near code 488, about 19 MHz of fL | tt | hand runs of the loop deck at codes 440, 480, 520 and 560 with tracking held in reset, on the committed netlists except the replica, which had no trim capacitor yet (the trim moves the flop clock, not the divided edge) |

Random jitter, the spur, the static offset and every model row are not built yet.

## Runs

CPU time is that of one corner of a bench. The loop's is summed from its own `cpu_minutes`; the others are wall times of their run folders in the clean-clone run, one ngspice thread a process, so they are estimates. The whole clean-clone `.ci/run` took 35 minutes on 8 cores (30 of them in `signoff run`), against an aim of 30.

| Run | What it does | Corner | CPU minutes |
|---|---|---|---|
| bench osc | 16 band and code ends plus 4 runs at band centre, two ngspice processes at a time | each corner | about 10 (4.7 to 5.4 minutes of wall time) |
| bench injector | three runs on a driven tank (injection on, off, no reference) | each corner | about 2 |
| bench dac | code steps into the capbank's loads and a static sweep | each corner | about 2.5 |
| bench replica | replica and divider path on a driven tank, 90 ns to settle | each corner | about 5.6 |
| bench flop | one transient a mismatch sample | tt, 10 samples | about 0.6 a sample |
| bench loop | whole transistor loop, 390 ns: start-up, 7 holds, tracking, 64 reference cycles | tt | 28.2 (from the bench's cpu_minutes) |
| whole `signoff run` | all of the above | | about 97 |

## Power at typical

The loop figure is the whole transistor loop in lock, both supplies, from bench loop at tt. The block figures come from each block's own bench at tt, with the block fed as in the loop, so they do not add up exactly to the loop's. A power table by block from one run is not built yet.

| Block | mW | Run |
|---|---|---|
| colpitts, bias and the bank's level shifters | 9.2 | bench osc, tt |
| tank_buffer and the divider chain | 8.0 | `make divider`, tt |
| replica | 4.9 | `make replica`, tt (vdd only) |
| output_buffer into 50 fF | 2.6 | `make output_buffer`, tt |
| injector and ref_buffer | 1.06 | bench injector, tt |
| whole loop in lock | 25.71 | bench loop, tt |
| plan | 21.8 | against 25 |

## Known shortfalls

Each of these is on `signoff/pending`.

- Power is 25.71 mW against 25. The replica draws 3.3 mA where the plan has 2.3, and the Colpitts runs 2.5 mA a side against 2.
- The replica misses its 2 ps at every corner: +198 / +274 / +139 ps at tt / slow / fast. The injector's pulse_centre comes after the injected current, by 71 / 90 / 53 ps, and no copy of the divider path can be shorter than the path. The loop at tt works with one more hold and a trim capacitor set by hand runs at tt, which leaves slow and fast off centre by tens of ps modulo one output cycle.
- The lock-range estimate is 13.6 MHz at fast, under the 15 MHz of the design window, and the injector's sinks run partly in triode.
- The varactor gates behind the capbank's bias resistors settle in 27 / 32 / 23 ns against 25.6 ns, although the DAC's ctrl lines settle in time.
- The bank switches' on-resistance limits the lossiest band's start-up gain to about 1.24 at slow against 2. Every band starts in bench osc at tt, slow and fast.
- `make hold` at slow_cold swallows exactly one cycle per hold but sits 5 to 7 ps off while hold is high.
- MOS devices are not in ngspice's SOA count. The cell benches check peak MOS terminal voltages from their waveforms instead (injector, DAC, output buffer, divider).
