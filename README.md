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

Figures of every row, from the clean-clone run of `.ci/run` of commit 53dc2f2 (2026-12-21), which ran `signoff run signoff/ilcm.toml` whole on 8 cores. The source of each row is schematic (ngspice on the xschem netlists; no block is drawn yet), model (the z-domain model with parameters measured by the same bench at that corner) or RTL (Icarus). `signoff/pending` lists every row that is missed or not built, with its best figure and attempts.

| Row | Limit | tt | slow | fast | Source | Verdict |
|---|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.592 GHz | 4.425 GHz | 4.796 GHz | schematic | met |
| range_high | at least 5.1 GHz | 5.432 GHz | 5.224 GHz | 5.657 GHz | schematic | met |
| band_overlap | at least 20% | 75.5% | 73.0% | 78.0% | schematic | met |
| static_offset | at most 10 ps | 1.09 ps | 8.57 ps | 2.77 ps | schematic | met |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -0.46 to 0.96 ps over 10 samples | | | schematic | met |
| jitter | at most 1.5 ps, slow | | 0.049 ps | | model estimate, schematic bank, oscillator and reference buffer only | met |
| spur | at most -40 dBc | -31.7 dBc | -33.3 dBc | -32.6 dBc | schematic | missed, listed |
| soa | 0 | 0 | 0 | 5 | schematic | missed at fast, listed |
| lock_range | 15 to 30.6 MHz | 21.26 MHz | 11.31 MHz | 18.46 MHz | model | missed at slow, listed |
| tracking_bandwidth | at most 100 kHz | 64.8 kHz | 66.1 kHz | 63.5 kHz | model | met |
| cold_start | at most 20 us | 20.13 us | no lock in 16 of 416 starts | 19.40 us | model | missed at tt and slow, listed |
| ramp_rise | 0 cycles | 0 | 312500 | 0 | model | missed at slow, listed |
| ramp_fall | 0 cycles | 0 | 0 | 0 | model | met |
| power | at most 25 mW | 24.23 mW | | | schematic | met |
| lock_typical | at most 20 ppm | 12.10 ppm | | | schematic, RTL in d_cosim | met |
| lock_corners | at most 20 ppm | 121.7 ppm | 1.49 ppm, still aligning | 147.8 ppm | behavioural oscillator and dividers, `make settle` by hand | missed, not in CI, listed |
| lock_count | 0 | 0 | 0 | 0 | schematic | met |
| lock_sign | 0 | 0 | 3 | 1 | schematic | missed at slow and fast, listed |
| agreement | at most 20% | 11.2% | 4.1% | 14.6% | schematic against model | met |
| logic_bench | 0 failed checks | 0 (49 cases, 62 listed misses) | | | RTL against the model | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |
| bringup | 0 failed checks | 0 (7 cases) | | | C and RTL against the model | met |
| setup_slack, hold_slack, route_violations | | | | | | not built, listed |
| injection_current (block) | at least 0.07 mA | 0.148 mA | 0.086 mA | 0.128 mA | schematic | met |
| injection_lock_range (block) | 15 to 22 MHz | 21.26 MHz | 11.31 MHz | 18.46 MHz | schematic | missed at slow, listed |
| dac_settling (block) | at most 25.6 ns | 16.5 ns | 18.7 ns | 14.0 ns | schematic | met |
| oscillator_swing (block) | 0.2 to 0.4 V a side | 0.271 V | 0.307 V | 0.260 V | schematic | met |
| replica_error (block) | within 2 ps | +0.78 ps | -0.49 ps | -0.26 ps | schematic, at the trim nearest zero | met |

Rows marked block are the project's own, in `signoff/ilcm.toml`, for the block figures that the loop and the model rest on. The logic's fault (slot alignment stopping on the wrong decision polarity) is caught by logic_bench. Every failed row stood on `signoff/pending`. The whole `.ci/run` took 364 CPU minutes of user time, nearly all of it in the benches, with up to 11 ngspice runs side by side on 8 cores, which costs each run up to half as much again as runs by hand beside fewer others; by hand the same benches would take about 255 (the tt runs counted for every corner; the datasheet gives each). Both are over the 200 CPU minutes that CI may use, and the wall time (88 minutes for the whole of `.ci/run`, the last 17 beside three settling runs by hand) is over its 30-minute aim; both are listed.

The datasheet (`doc/datasheet.md`) has the ports, every figure with its bench, the CPU time of each bench, the power by block, the crossings and the known shortfalls. `doc/logic.md` and `doc/registers.md` describe the logic and its registers, `doc/model.md` the model, `doc/cells.md` each leaf cell's ports and levels, `doc/crossings.md` the crossing runs, `doc/design_review.rst` the faults found in the plan and in the first loop with their fixes and runs, and `doc/failures/` one short note for each design failure met on the way. The plots `doc/tuning_curves.png` and `doc/lock_transient.png` are made by `scripts/plots.py`.

## Status

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The project is not signed off. The whole transistor loop on ilcm_logic locks at tt from the straps of a stored calibration: the logic enables injection at 61.4 ns, issues one hold, starts tracking at 227.8 ns, and over the last 64 reference cycles the output is 12.10 ppm off 16 fref at 24.23 mW (bench loop in the clean-clone run). The logic's locked flag is still low at the run's end, 520 ns, because it follows the slow gear. The logic calibrates the oscillator from cold against the model at tt, and the RTL, the model's copy of the sequencer and the C bring-up agree. The corners show what is left: the reference spur is about -32 dBc at every corner, the lock range at slow is 11.3 MHz in the band the oscillator runs in, so the alignment offset takes some cold starts at slow out of lock, the worst cold start at tt takes 20.13 us against 20, the flop's decision is of the wrong sign at slow and fast in the ten-cycle runs, and the replica's trim does not cover the crossings. The loop bench takes about 55 CPU minutes against the 30 of its repair (failure note on CI over its CPU time). The capbank layout, the logic's flow and the circuit faults are not built yet. `signoff/pending` lists each item with its reason.

## Using it

On a fresh machine `bash .ci/run` does all the set-up and runs the main job, and `make test` runs the tests. The project needs the machine's EDA tools on PATH: `signoff` (the sign-off command, installed and tested on this machine), ngspice 45 with the XSPICE code models and d_cosim's Icarus shim, xschem, Icarus Verilog, and the IHP SG13G2 kit in `/opt/pdk`. Python packages are in `requirements.txt`.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs the packages, builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest: measurement code, model, runner, register map, and the RTL's Icarus testbenches) |
| `make all` | netlists the xschem leaf cells into `build/netlist/`, compiles ilcm_logic for d_cosim and regenerates `c/ilcm_registers.h` from `doc/registers.md` |
| `make osc`, `make loop`, `make model`, `make locked`, `make cycles` | one bench at one corner while designing (`ILCM_CORNER=slow make osc`) |
| `make agree`, `make settle` | the phase-step comparison and the settling run at one corner |
| `make calibration` | writes `benches/calibration.json`, the stored calibration of the whole-chain benches, from the last settling runs at tt, slow and fast (`build/runs/settle`) |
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
