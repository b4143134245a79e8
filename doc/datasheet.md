# ilcm datasheet

The ilcm multiplies a 306.25 to 318.75 MHz reference by 16 into a 4.9 to 5.1 GHz clock. Narrow current pulses, one per reference cycle, are sunk from one side of a differential npn13G2 Colpitts tank, which locks to their sixteenth harmonic. The tank's free-running frequency is set by a 3-bit cap_cmim bank and 16 MOS varactor segments. A bang-bang sampling flop compares the divided output with the reference delayed through a replica of the divider path, and the tracking filter steps the varactor DAC towards the centre of the lock range.

Every figure below is from the schematic (no block is drawn yet), names the bench that made it, and gives the corner. None comes from the model, which is not built yet.

## Top level

The present top level is the analog core (`spice/core.sp`) and the tracking filter in d_cosim (`spice/logic.sp`). The band, the preset code, the injection enable, the hold input and the tracking enable are driven by the bench until the sequencer and the register block exist.

| Port | Direction | Level | Description |
|---|---|---|---|
| ref_in | in | 1.2 V CMOS | reference, 306.25 to 318.75 MHz |
| clk_out | out | 1.2 V CMOS | 4.9 to 5.1 GHz into 50 fF |
| clk_logic | out | 1.2 V CMOS | reference / 4, clock of the logic |
| band2..band0 | in | 1.2 V CMOS | capacitor bank |
| code9..code0 | in | 1.2 V CMOS | varactor DAC, from the tracking filter through sg13g2_buf_1 |
| inj_en | in | 1.2 V CMOS | injection on |
| hold | in | 1.2 V CMOS | each rising edge retards the divider by one output cycle |
| rst | in | 1.2 V CMOS | resets the /4 counters |
| en | in | 1.2 V CMOS | bias on |
| tank_p, tank_n | pads | | the external coil |
| vdd, vdd_logic, gnd | supply | | 1.5 V and 1.2 V, each within 5% |

## Results

| Row | Limit | Result | Corner | Source | Run |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.590 / 4.424 / 4.794 GHz | tt / slow / fast | schematic | bench osc, in `signoff run` |
| range_high | at least 5.1 GHz | 5.429 / 5.221 / 5.654 GHz | tt / slow / fast | schematic | bench osc, in `signoff run` |
| band_overlap | at least 20% | 75.6 / 73.0 / 78.0% | tt / slow / fast | schematic | bench osc, in `signoff run` |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -1.21 to 1.31 ps (mean 0.05, sigma 0.42, in steps of the 0.25 ps sweep) | tt, 10 samples | schematic | bench flop, in `signoff run` |
| lock_typical | at most 20 ppm | 1356 (not locked) | tt | schematic | bench loop, in `signoff run` |
| power | at most 25 mW | 26.9 mW (not in lock) | tt | schematic | bench loop, in `signoff run` |

Other figures of the same runs:

| Figure | Value | Corner | Run |
|---|---|---|---|
| span of the varactors over the band step, least | 3.35 / 3.06 / 3.69 | tt / slow / fast | bench osc |
| collector DC below vdd | 6.7 / 6.9 / 6.8 mV | tt / slow / fast | bench osc |
| start-up from en, band nearest 5.0 GHz | 25.8 / 30.9 / 21.0 ns | tt / slow / fast | bench osc |
| DAC gain near mid-code | 0.29 MHz/LSB | tt | bench osc |
| sixteenth-harmonic injected current | 0.245 / 0.153 / 0.288 mA | tt / slow / fast | `make injector` |
| one hold moves div_i by | 197.96 to 200.40 ps over 8 edge positions | tt | `make hold` |
| divider delay, tank extreme to div_i | 420 / 536 / 336 ps | tt / slow / fast | `make divider` |
| output swing into 50 fF | 1.34 / 1.25 / 1.40 V | tt / slow / fast | `make output_buffer` |

Random jitter, the spur, the static offset and every model row are not built yet.

## Runs

CPU time is summed over every ngspice process of a run, from the run's own log or from the bench's `cpu_minutes`. The design review estimated 45 minutes for the loop.

| Run | What it does | Corner | CPU minutes |
|---|---|---|---|
| bench loop | two free-running runs (55 ns) and an injected run (78 ns) for the slot, in parallel, then the whole run with holds and tracking (about 640 ns) | tt | 89.3 |
| bench osc | 16 band and code ends plus 4 runs at mid-code, two at a time | each corner | about 9 |
| bench flop | one transient a mismatch sample | tt, 10 samples | about 0.6 a sample |

## Power at typical

The loop figure is the whole transistor loop in lock, both supplies, from bench loop at tt. The block figures come from each block's own bench at tt, with the block fed as in the loop, so they do not add up exactly to the loop's.

| Block | mW | Run |
|---|---|---|
| colpitts, bias and the bank's level shifters | 9.2 | bench osc, tt |
| tank_buffer and the divider chain | 10.6 | `make divider`, tt |
| replica | about 3.8 | `make replica`, tt |
| output_buffer into 50 fF | 2.6 | `make output_buffer`, tt |
| injector (average) and ref_buffer | about 0.7 | `make injector`, tt |
| whole loop with injection on, not locked | 26.9 | bench loop, tt, in `signoff run` |
| plan | 21.8 | against 25 |

## Known shortfalls

Each of these is on `signoff/pending`.

- Power is over the 25 mW limit. The divider chain draws about 7 mA where the plan has 4.5, cml_div23 alone 3.7 mA against 1.8, and the Colpitts runs 2.5 mA a side against 2 for start-up gain.
- The replica tracks the divider path within 2 ps only at tt. Before the loop trim it was +33 ps at slow and -20 ps at fast (`make replica`), because the converter copy sees a sharp step where the real converter sees a 1.25 GHz edge.
- The divider's latch tails saturate at the slow and cold crossing, although the chain still divides.
- The oscillator's small-signal start-up gain at the lossiest band is about 1.6 at tt and 1.24 at slow, against a target of 2. Every band starts in bench osc at tt, slow and fast.
- The injector gives 0.153 mA at the sixteenth harmonic at slow against 0.245 mA at tt.
- MOS devices are not in the SOA count, because the kit's PSP model reports its limits at Newton iterates that never become a solution. The cell benches check peak terminal voltages from their waveforms instead (`make injector`, `make output_buffer`, `make divider`).
