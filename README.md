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
                       └─► tspc_div4 ─► clk_logic ─► track_filter ─► varactor_dac ────────┘
```

The tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's voltage extreme, where the injected pulse sits at zero angle (the trough of tank_p, from which the first pulse of each pair is sunk). The replica then needs no quarter-period delay that gate delays would have to match.

## Results

Figures of the rows that are built, from one clean-clone run of `.ci/run` (2026-12-21, commit b4ce201), which ran `signoff run signoff/ilcm.toml` whole. All come from the schematic (no block is drawn yet). `signoff/pending` lists every row that is not met or not built, with its best figure.

| Row | Limit | tt | slow | fast | Verdict |
|---|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.592 GHz | 4.426 GHz | 4.796 GHz | met |
| range_high | at least 5.1 GHz | 5.432 GHz | 5.224 GHz | 5.657 GHz | met |
| band_overlap | at least 20% | 75.6% | 73.0% | 78.0% | met |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -0.46 to 0.96 ps over 10 samples | | | met |
| lock_typical | at most 20 ppm | 15.9 ppm | | | met |
| power | at most 25 mW | 25.71 mW | | | missed, on `signoff/pending` |
| injection_current (block) | at least 0.07 mA | 0.133 mA | 0.085 mA | 0.112 mA | met |
| injection_lock_range (block) | 15 to 22 MHz | 19.2 MHz | 16.2 MHz | 13.6 MHz | missed at fast, on `signoff/pending` |
| dac_settling (block) | at most 25.6 ns | 16.5 ns | 18.7 ns | 14.0 ns | met |
| oscillator_swing (block) | 0.2 to 0.4 V a side | 0.273 V | 0.283 V | 0.273 V | met |
| replica_error (block) | within 2 ps | +198.4 ps | +273.5 ps | +138.9 ps | missed, on `signoff/pending` |
| every other row of the specification | | | | | not built yet, on `signoff/pending` |

Rows marked block are the project's own, in `signoff/ilcm.toml`, for the block figures that the loop rests on.

The last line of that run was `SIGNOFF OPEN ilcm (not signed off)`. The datasheet (`doc/datasheet.md`) has the ports, every figure with its bench, the CPU time of each bench, the power by block and the known shortfalls. `doc/cells.md` gives each leaf cell's ports and levels, `doc/design_review.rst` the faults found in the plan and in the first loop with their fixes and runs, and `doc/failures/` one short note for each design failure met on the way. The plots `doc/tuning_curves.png` and `doc/lock_transient.png` are made by `scripts/plots.py`, from a run of `make osc` at tt and from the loop run above.

## Status

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The project is at `SIGNOFF OPEN`: the whole transistor loop locks at typical from preset codes (15.9 ppm over the last 64 reference cycles, with the divided edge 21.7 ps ahead of the flop clock and tracking still stepping), and every row that is built runs at tt, slow and fast where the specification asks. Three rows are missed and listed: power (25.71 mW), the replica's error, and the lock-range estimate at fast. Most other rows wait for parts that are not built yet (the sequencer and the rest of the logic, the model, the drawn capbank, the flow and the faults). `signoff/pending` lists each of them with its reason.

## Using it

On a fresh machine `bash .ci/run` does all the set-up and runs the main job, and `make test` runs the tests. The project needs the machine's EDA tools on PATH: `signoff` (the sign-off command, installed and tested on this machine), ngspice 45 with the XSPICE code models and d_cosim's Icarus shim, xschem, Icarus Verilog, and the IHP SG13G2 kit in `/opt/pdk`. Python packages are in `requirements.txt`.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs the packages, builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest: measurement code, runner and the tracking filter's Icarus testbench) |
| `make all` | netlists the xschem leaf cells into `build/netlist/` and compiles the logic for d_cosim |
| `make osc`, `make loop` | one bench at one corner while designing (`ILCM_CORNER=slow make osc`) |
| `make divider`, `make hold`, `make replica`, `make injector`, `make dac`, `make output_buffer`, `make flop`, `make logic_cosim` | the block benches of the design review's findings |
| `make plots` | redraws the PNG plots in `doc/` from the last `make loop` and `make osc` runs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic each; `doc/cells.md` gives their ports and levels |
| `spice/` | hand-written levels (coil_pi, oscillator, divider, core, logic) and the behavioural blocks |
| `rtl/` | SystemVerilog logic |
| `benches/` | ngspice benches and their scripts |
| `measure/` | measurement code used by the benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, plots |
| `tests/` | tests, with their own inputs in `tests/cases/`; no test uses an outside file yet |
