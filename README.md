# ilcm

The ilcm is a x16 clock multiplier for IHP SG13G2. A 306.25 to 318.75 MHz reference is turned into pairs of narrow current pulses, one sunk from each side of a differential npn13G2 Colpitts LC oscillator and half an output period apart. The oscillator locks to the sixteenth harmonic of the pulse train and runs at 4.9 to 5.1 GHz. A frequency-tracking loop keeps the free-running frequency at the centre of the lock range. It senses the injection angle with a bang-bang sampling flop, clocked through a replica of the divider's delay, and steps a resistor-string varactor DAC. A 3-bit capacitor bank picks the band. The oscillator and CML run from 1.5 V, the logic from 1.2 V.

```
 ref_in ─► ref_buffer ─┬─► injector (edge-to-pulse + HBT pair) ══► tank_p/tank_n ─► tank_buffer ─┬─► output_buffer ─► clk_out
                       │        │ pulse_centre                       ▲   ▲   ▲                    │
                       │        ▼                                    │   │   │                    ▼
                       │     replica ─► clk ┐              colpitts  │  capbank ◄─ band[2:0]   cml_div23 ─► cml_div2 ─► cml_to_cmos ─► tspc_div4 ─┐
                       │                    ▼              coil_pi (centre tap to vdd)    ▲ hold                                   div_i │
                       │              bb_flop (D = div_i) ◄──────────┼────────────────────┼─────────────────────────────────────────────┘
                       │                    │ early                  │ ctrl[15:0]         │
                       └─► tspc_div4 ─► clk_logic ─► ilcm_logic ─► varactor_dac ──────────┘
```

The tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's voltage extreme, where the injected pulse sits at zero angle (the trough of tank_p, from which the first pulse of each pair is sunk). The replica then needs no quarter-period delay that gate delays would have to match.

## Results

Figures of every row, from the clean-clone run of `.ci/run` of commit 95673cc (2026-12-25), which ran `signoff run signoff/ilcm.toml` whole on 8 cores and ended SIGNOFF OPEN. The source of each row is schematic (ngspice on the xschem netlists; no block is drawn yet), model (the z-domain model with parameters measured by the same bench at that corner), behavioural (bench settle's phase-domain oscillator and dividers, fitted in its own run, with the rest schematic) or RTL (Icarus). `signoff/pending` lists every row that is missed or not built, with its best figure and attempts.

| Row | Limit | tt | slow | fast | Source | Verdict |
|---|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.566 GHz | 4.410 GHz | 4.748 GHz | schematic | met |
| range_high | at least 5.1 GHz | 5.390 GHz | 5.190 GHz | 5.594 GHz | schematic | met |
| band_overlap | at least 20% | 74.9% | 71.0% | 78.4% | schematic | met |
| static_offset | at most 10 ps | 1.24 ps | 0.60 ps | 2.84 ps | schematic, at the generated calibration | met |
| static_offset_held | at most 10 ps | 3.48 ps at -40 C, 6.89 ps at 125 C | | | schematic, tt with the 27 C calibration held | met |
| static_offset_retrimmed | at most 10 ps | 0.89 ps at -40 C, 2.09 ps at 125 C | | | schematic, tt with a cold start's trim | met |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -1.21 to 0.21 ps (mean -0.50 ps) over 10 samples | | | schematic | met |
| jitter | at most 1.5 ps, slow | | 0.049 ps | | model estimate, schematic bank, oscillator and reference buffer only | met |
| spur | at most -40 dBc | -31.3 dBc | -33.1 dBc | -32.6 dBc | schematic, at the generated calibration | missed, listed |
| soa | 0 | 1 | 0 | 7 | schematic | missed at tt and fast, listed |
| lock_range | 15 to 30.6 MHz | 21.07 MHz | 11.22 MHz | 18.45 MHz | model | missed at slow, listed |
| tracking_bandwidth | at most 100 kHz | 64.8 kHz | 66.1 kHz | 63.5 kHz | model | met |
| cold_start | at most 20 us | 18.1 us | 17.34 us | 17.0 us | model, with the measured tuning of the band nearest 16 fref | met |
| ramp_rise | 0 cycles | 0 | 0 | 0 | model, the replica's error against temperature from bench replica (at slow held at its 125 C value) | met |
| ramp_fall | 0 cycles | 0 | 0 | 0 | model, as ramp_rise | met |
| power | at most 25 mW | 24.58 mW | | | schematic | met |
| lock_typical | at most 20 ppm | 3.25 ppm | | | schematic, RTL in d_cosim | met |
| lock_corners | at most 20 ppm | 0.526 ppm | 1.844 ppm | 1.662 ppm | behavioural, bench settle from its searched code | met |
| lock_count | 0 | 0 | 0 | 0 | schematic | met |
| lock_sign | 0 | 0 | 0 | 0 | schematic | met |
| agreement | at most 20% | 7.93% | 5.85% | 11.09% | schematic against model | met |
| logic_bench | 0 failed checks | 0 (87 cases, 0 listed misses) | | | RTL against the model | met |
| logic_reset | 0 unknown outputs | 0 (10 states) | | | RTL | met |
| bringup | 0 failed checks | 0 (7 cases) | | | C and RTL against the model | met |
| setup_slack, hold_slack, route_violations | | | | | | not built, listed |
| injection_current (block) | at least 0.07 mA | 0.148 mA | 0.086 mA | 0.128 mA | schematic | met |
| injection_lock_range (block) | 15 to 22 MHz | 21.07 MHz | 11.22 MHz | 18.45 MHz | schematic | missed at slow, listed |
| dac_settling (block) | at most 25.6 ns | 23.4 ns | 20.0 ns | 24.4 ns | schematic | met |
| dac_gain_ratio (block) | at most 3 | 1.846 | 2.506 | 2.278 | schematic, every code of the band nearest 16 fref | met |
| dac_step_ratio (block) | at most 2 | 1.203 | 1.477 | 1.299 | schematic, every code of the band nearest 16 fref | met |
| oscillator_swing (block) | 0.2 to 0.4 V a side | 0.272 V | 0.308 V | 0.258 V | schematic | met |
| replica_error (block) | within 2 ps | +0.22 ps (trim 5) | -0.65 ps (trim 9) | 0.00 ps (trim 5) | schematic, at the trim nearest zero | met |
| hold_swallow, hold_error (block) | 8 positions, within 2 ps | 8, 1.26 ps | 8, 1.35 ps | 8, 1.31 ps | schematic, cml_div23 alone | met |
| flop_lead (block) | within 1.0 ps | -0.47 ps | +0.03 ps | -0.28 ps | schematic, at the generated calibration | met |
| flop_slot (block) | 0 | 0 | 0 | 0 | schematic, at the generated calibration | met |
| angle_drift (block) | at most 2 ps | 4.14 ps | 11.56 ps | 2.53 ps | schematic, at the generated calibration | missed, listed |

Rows marked block are the project's own, in `signoff/ilcm.toml`, for the block figures that the loop and the model rest on. The logic's fault (slot alignment stopping on the wrong decision polarity) is caught by logic_bench. Every failed row stood on `signoff/pending`. The CPU time of each bench and of the whole `.ci/run` is in the datasheet's CPU table.

The datasheet (`doc/datasheet.md`) has the ports, every figure with its bench, the CPU time of each bench, the power by block, the crossings and the known shortfalls. `doc/logic.md` and `doc/registers.md` describe the logic and its registers, `doc/model.md` the model, `doc/cells.md` each leaf cell's ports and levels, `doc/crossings.md` the crossing runs, `doc/design_review.rst` the faults found in the plan, in the first loop and in the calibrated loop with their fixes and runs, and `doc/failures/` one short note for each design failure met on the way. The plots `doc/tuning_curves.png` and `doc/lock_transient.png` are made by `scripts/plots.py`.

### Tuning

Every code of the varactor DAC moves the free-running frequency the same way with a bounded step. Bench model measures the band nearest 16 fref at the codes below, runs a segment deck of the varactor lines' large-signal capacitance against ctrl, and composes the tuning at every code from both; the figures come from the same clean-clone run of commit 95673cc (schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| band, codes run | 3: 0, 256, 352, 383, 384, 416, 512, 768, 1023 | 0: 0, 256, 288, 319, 320, 352, 512, 768, 1023 | 7: 0, 256, 416, 447, 448, 480, 512, 768, 1023 |
| single-code step, least to largest (mean) | 190.0 to 350.7 kHz (291.4) | 170.2 to 426.4 kHz (288.6) | 159.5 to 363.4 kHz (279.7) |
| codes whose step does not lower the frequency | 0 of 1023 | 0 of 1023 | 0 of 1023 |
| tuning span of the band | 298.10 MHz | 295.25 MHz | 286.10 MHz |
| largest misfit of the composed tuning at a run code | 3.85 MHz | 3.94 MHz | 4.52 MHz |

### The loop at the corners

`make loop_corners` runs the whole transistor loop with ilcm_logic in d_cosim, warm-started from the stored calibration, until LOCKED (then 64 reference cycles more) or CAL_FAIL or 3000 ns, at slow and fast, with the reference's first edge at 1 ns and one output period later. The tank is judged from its zero crossings against 16 fref. It ran by hand in a clean clone of commit 8bf3691, four runs at once on 8 cores (2026-12-24), on the replica front end and calibration before the present ones, and has not been run on these. At slow the loop locks from both phases. At fast the two runs had not ended after 158 CPU minutes each (roughly 2500 ns at slow's 3.8 CPU s a simulated ns, an estimate), so whether the loop locks at fast on transistors is not shown (listed, loop_corners).

| Corner, phase | Outcome | locked rose | holds | code start, end (least to largest on the way) | tank off 16 fref, wander | CPU minutes |
|---|---|---|---|---|---|---|
| slow, 0 | LOCKED | 1664.4 ns | 2 | 293, 289 (288 to 319) | -2.30 ppm, 6.51 ps | 117.4 |
| slow, 1 | LOCKED | 1727.3 ns | 3 | 293, 289 (288 to 319) | -2.30 ppm, 6.51 ps | 122.1 |
| fast, 0 | not finished: stopped by hand after 158 CPU minutes with neither LOCKED, CAL_FAIL nor the 3000 ns limit reached | | | | | 158 |
| fast, 1 | not finished, as fast 0 | | | | | 158 |

### How the whole-chain figures are measured

The whole-chain benches (locked, cycles, agree) and bench loop start from an operating point, not from empty capacitors. The tank is kicked to about its swing by a short current pulse, and the DAC lines and the logic's outputs are held at the stored calibration's levels through the operating point. In locked, cycles and agree the prescaler's latches start in a known state, the dividers' reset is released 6.5 output periods after the kick (between two edges of the converter's clock at every corner), and the reference starts so that the first injected pulse comes eight output periods after the kick's trough. That start leaves div_i one output period before the trough nearest the injected pulse (slot -1) at tt, slow and fast, and the bench then issues the stored number of holds.

Band, code, trim and holds come from the stored calibration. `scripts/calibration.py` writes `benches/calibration.json` from one named run of benches locked, cycles and model at tt, slow and fast, either a signoff run folder or the hand runs in `build/runs`. Every record must come from HEAD on an unmodified tree, and a missing or garbled field stops the generator before it writes anything. At each corner it keeps the band and takes the trim that puts the chain's flop zero (bench locked's angle less lead) nearest zero angle, where a cold start's centring puts it, from bench model's replica error at every trim code. Every lead is moved by the replica's change from the trim the runs were made at, so a new trim needs no further round. The holds become the stored holds plus the chain's slot error, modulo 16, because each hold moves div_i one output period later. The code is where the folded lead crosses zero on a secant through the leads at the stored code (bench locked) and 15 LSB either side of it (bench cycles), rounded. Each side of bench cycles starts at its own code, so its divider can settle a slot away from bench locked's, and its lead is taken in the slot nearest the flop's zero; a side more than one slot away stops the generator. A zero outside the three measured codes is flagged as extrapolated, and the chain is run again at that code before the file is committed (failure note on the calibration secant at slow). The file names its run and keeps each corner's inputs. Where bench settle's summary lies in the same run folder, its code is printed against the chain's, and is not used.

The whole-chain benches refuse a `benches/calibration.json` that git does not hold exactly as committed at HEAD. A corner that the file lacks takes `benches/calibration_provisional.json`, typed in from hand runs of benches locked and cycles (2026-12-24). Each whole-chain bench prints which file it took, and benches locked and cycles name it in their `run.json`. The committed `benches/calibration.json` comes from the generator's run on the records of commit d031ece, by hand in a clean clone (band, code, trim and holds 3 / 368 / 3 / 1 at tt, 0 / 287 / 7 / 1 at slow and 7 / 416 / 0 / 1 at fast). The runs were made at trims 5 / 9 / 5, where the chain's flop zero sat at -3.71 / -4.18 / -7.69 ps of angle, and every zero lay between two measured leads. At tt, for example, the leads moved to trim 3 were +5.93, -3.21 and -10.58 ps at codes 358, 373 and 388, so one code moves the lead about 0.61 ps there and the zero falls at 368. The earlier generator took its codes from bench settle, and the transistor chain did not agree with them (failure note on the settling run's zero off the chain's).

Each corner's stored calibration is made at that corner's own temperature. Bench drift holds typical's while the temperature moves: it runs the chain at tt at -40 and 125 C with the stored band, trim and holds, at the code where the free-running frequency is 16 fref there (a secant over 5 ns kicked oscillator runs with the tank's loads), from bench locked's start, and takes the static offset as bench locked does (static_offset_held). It then takes the trim a cold start at that temperature would choose, the one that puts the flop's zero nearest zero angle, from bench replica's code deck at that temperature, and moves the lead by the replica's change (static_offset_retrimmed). At both temperatures the chain's angle at the free-running zero-detuning code is about -17 ps, so the lock range's centre does not sit at zero detuning there.

static_offset is the injection angle at the flop's zero, taken as the row defines it. Bench locked runs the chain at the stored code and measures two things in the same window: the injection angle (the injected current's centroid against the tank_p trough, each reference cycle) and the flop clock's lead on div_i. The lead is folded by whole output periods into the slot nearest the flop's zero. The periods taken off are the slot error (`slot_error`, positive where div_i comes early), and the lead before the fold is printed as `lead_unfolded_ps`. The flop's zero is taken at zero folded lead, so the figure is the measured angle less the folded lead. Half the DAC's limit cycle is added, taken as 0.5 ps, which is half of one DAC step's angle at the steepest code (the bound of the lead row). The folded lead is printed as its own figure and held at 1.0 ps by the row flop_lead, so a stale code fails instead of moving the offset unseen. Bench cycles folds the leads of both its sides by one slot, taken from both sides' leads. Bench settle's earlier runs put the loop's zero 14 to 18 ps of lead away from here. That came from the bench: its phase-domain div_i rose in 21 ps, while the transistor divider's div_i rises in 108 ps at tt, as slowly as replica_clk (failure note on the settling run's div_i edge). With the edge matched, and the flop's 2 ps of hysteresis removed by an inverter pair in front of each input of its SR latch, the settling run's tracking settles at a lead of +2.0 ps at tt and +0.19 ps at slow. At slow the provisional calibration's two holds are one too many. div_i comes one output period late there (slot error -1), which is why static_offset read 192.7 ps in the clean-clone run, before the lead was folded (failure note on the provisional holds at slow).

## Status

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The project is not signed off; the last run's verdict was SIGNOFF OPEN (the clean-clone run of commit 95673cc). The whole transistor loop on ilcm_logic locks at tt from an operating point with the straps of the stored calibration: the logic enables injection at 45.9 ns, issues one hold, starts tracking at 212.3 ns, and over the last 64 reference cycles the output is 3.25 ppm off 16 fref at 24.58 mW (bench loop). The logic's locked flag is still low at 520 ns, because it follows the slow gear. The logic calibrates the oscillator from cold against the model at tt, slow and fast with each corner's parameter set from bench model, whose band nearest 16 fref carries the measured tuning at every code and whose replica error follows temperature, and the RTL, the model's copy of the sequencer and the C bring-up agree. Bench settle searches its code with the flop and reaches the slow gear in its first window at every corner (0.526 / 1.844 / 1.662 ppm off at tt / slow / fast), but it settles at codes 349 / 274 / 408, 19, 13 and 8 codes below the transistor chain's zero. The replica's front end follows the injector over temperature and MOS corner, and the stored calibration is generated from the chain's own benches, which puts static_offset within its row at tt, slow and fast (1.24 / 0.60 / 2.84 ps) and the flop clock's lead within its row at every corner. With typical's 27 C calibration held, the chain's static offset is 3.48 ps at -40 C and 6.89 ps at 125 C (bench drift). With slow's calibration held at 27 C the chain's flop zero sits about 12 ps of angle off (by hand), so the front end does not yet follow the divider at slow MOS over temperature (listed, drift_corners). Warm-started from the calibration before the present one, the whole transistor loop with the logic reached LOCKED at slow from two reference phases one output period apart, and its two runs at fast were stopped unfinished (section on the loop at the corners); make loop_corners has not been run since. The corners show what is left: the reference spur is about -32 dBc at every corner, the lock range at slow is about 11.2 MHz in the band the oscillator runs in, and the injection angle drifts in the ten-cycle runs at every corner. The capbank layout, the logic's flow and the circuit faults are not built yet, and the repairs of the tank, the injector's timing and the calibration are the next work. The whole `.ci/run` took 205.4 CPU minutes of user time, tests and faults included, and the benches' own figures add up to 198.3, close to the 200 that CI must stay within before the layout, flow and faults (listed, ci_cpu). `signoff/pending` lists each item with its reason.

## Using it

On a fresh machine `bash .ci/run` does all the set-up and runs the main job, and `make test` runs the tests. The project needs the machine's EDA tools on PATH: `signoff` (the sign-off command, installed and tested on this machine), ngspice 45 with the XSPICE code models and d_cosim's Icarus shim, xschem, Icarus Verilog, and the IHP SG13G2 kit in `/opt/pdk`. Python packages are in `requirements.txt`.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs the packages, builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest: measurement code, model, runner, register map, and the RTL's Icarus testbenches) |
| `make all` | netlists the xschem leaf cells into `build/netlist/`, compiles ilcm_logic for d_cosim and regenerates `c/ilcm_registers.h` from `doc/registers.md` |
| `make osc`, `make loop`, `make model`, `make locked`, `make cycles` | one bench at one corner while designing (`ILCM_CORNER=slow make osc`) |
| `make drift` | the whole chain at tt away from 27 C with the stored calibration held (`ILCM_TEMP=125 make drift`) |
| `make agree`, `make settle` | the phase-step comparison and the settling run at one corner (bench settle runs to its slow gear and 64 reference cycles after it, up to 2500 ns, as in CI) |
| `make settle_long` | bench settle at one corner up to 4000 ns, to the slow gear and its window (up to about 45 CPU minutes), into `build/runs/settle_long` |
| `make calibration` | writes `benches/calibration.json`, the stored calibration of the whole-chain benches, from the runs of benches locked, cycles and model at tt, slow and fast in `build/runs`, or in a signoff run with `RUN=build/signoff/ilcm`; the file must be committed before the benches take it |
| `make loop_corners` | the whole transistor loop with ilcm_logic in d_cosim, warm-started from the stored calibration, run until LOCKED or CAL_FAIL at slow and fast from two reference phases one output period apart (hours of CPU a run, `LOOP_JOBS` at a time), results in `build/runs/loop_corners/table.md` |
| `make logic_corners` | writes `tests/cases/logic_corners.json`, the logic bench's tt, slow and fast parameter sets, from the last model runs (`build/runs/model`) |
| `make logic`, `make bringup`, `make reset` | the cocotb bench around the model, the C bring-up through ctypes, and the Icarus reset test |
| `make divider`, `make hold` (cml_div23 alone, also in CI), `make replica`, `make injector`, `make dac`, `make output_buffer`, `make flop`, `make logic_cosim`, `make lock_range` | block benches |
| `make model_rows` | the model's rows from its own typed-in parameter sets, without ngspice |
| `make crossings`, `make crossings_hold` and the like | each block's shortest bench at slow_cold, fast_hot_low, passives_slow and passives_fast, results in `doc/crossings.md` |
| `make plots` | redraws the PNG plots in `doc/` from the last `make loop` and `make osc` runs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each; `doc/cells.md` gives their ports and levels |
| `spice/` | hand-written levels (coil_pi, oscillator, divider, core, logic) and the behavioural blocks |
| `rtl/` | SystemVerilog logic (`ilcm_logic` and its modules, and the d_cosim wrapper); `doc/logic.md` and `doc/registers.md` describe it |
| `model/` | the sampled z-domain model (NumPy and SciPy); `doc/model.md` describes it |
| `c/` | the C bring-up code and the register header generated from `doc/registers.md` |
| `benches/` | ngspice benches and their scripts, the cocotb benches (`benches/logic/`) and the reset testbench |
| `scripts/` | plots, the register header generator and the crossing runs |
| `measure/` | measurement code used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, plots |
| `tests/` | tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/`; no test uses an outside file |
