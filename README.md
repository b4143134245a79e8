# ilcm

The ilcm is a x16 clock multiplier for IHP SG13G2. A 306.25 to 318.75 MHz reference is turned into narrow current pulses that are injected into a differential npn13G2 Colpitts LC oscillator, which locks to the sixteenth harmonic of the pulse train and runs at 4.9 to 5.1 GHz. A frequency-tracking loop keeps the free-running frequency at the centre of the lock range. It senses the injection angle with a bang-bang sampling flop, clocked through a replica of the divider's delay, and steps a resistor-string varactor DAC. A 3-bit capacitor bank picks the band. The oscillator and CML run from 1.5 V, the logic from 1.2 V.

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

The tank_buffer senses the tank's capacitor current, so the divider clocks at the tank's voltage extreme, where the injected pulse sits at zero angle (the trough of tank_p, from which the injector sinks its pulse). The replica then needs no quarter-period delay that gate delays would have to match.

## Results

Figures from the latest runs; each names its bench and corner, and all come from the schematic (no block is drawn yet). The table is replaced as runs are redone; `signoff/pending` lists every row that is not met or not built.

| Row | Limit | Result | Corner | Source and run |
|---|---|---|---|---|
| range_low | at most 4.9 GHz | 4.590 / 4.424 / 4.794 GHz | tt / slow / fast | schematic, bench osc in `signoff run` |
| range_high | at least 5.1 GHz | 5.429 / 5.221 / 5.654 GHz | tt / slow / fast | schematic, bench osc in `signoff run` |
| band_overlap | at least 20% | 75.6 / 73.0 / 78.0% | tt / slow / fast | schematic, bench osc in `signoff run` |
| flop_offset_mismatch | within 10 ps, mean plus or minus 3 sigma | -1.21 to 1.31 ps (mean 0.05, sigma 0.42, in steps of the 0.25 ps sweep) | tt, 10 samples | schematic, bench flop in `signoff run` |
| lock_typical | at most 20 ppm | 1356 (not locked) | tt | schematic, bench loop in `signoff run` |
| power | at most 25 mW | 26.9 mW (not in lock) | tt | schematic, bench loop in `signoff run` |
| every other row | | not built yet | | `signoff/pending` |

The datasheet (`doc/datasheet.md`) has the ports, every figure with its run, the power by block and the known shortfalls. `doc/cells.md` gives each leaf cell's ports and levels, `doc/design_review.rst` the faults found in the plan with their fixes and runs, and `doc/failures/` one short note for each design failure met on the way. The plots `doc/tuning_curves.png` and `doc/lock_transient.png` are made by `scripts/plots.py`, from a run of `make osc` and from the loop run of `signoff run` above.

## Status

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The project is at `SIGNOFF OPEN`. The whole transistor loop runs at typical but does not lock yet: the oscillator settles 8.5 MHz below 16 fref at the preset code and the injection does not pull it in (`doc/failures/86-loop-did-not-lock.md`). Most other rows of the specification wait for parts that are not built yet (the sequencer and the rest of the logic, the model, the drawn capbank, the flow and the faults). `signoff/pending` lists each of them with its reason.

## Using it

The project needs the machine's EDA tools on PATH: `signoff` (the sign-off command, installed and tested on this machine), ngspice 45 with the XSPICE code models and d_cosim's Icarus shim, xschem, Icarus Verilog, and the IHP SG13G2 kit in `/opt/pdk`. Python packages are in `requirements.txt`.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs the packages, builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/` |
| `make test` | installs the Python packages and runs the tests (pytest: measurement code, runner and the tracking filter's Icarus testbench) |
| `make all` | netlists the xschem leaf cells into `build/netlist/` and compiles the logic for d_cosim |
| `make osc`, `make loop` | one bench at one corner while designing (`ILCM_CORNER=slow make osc`) |
| `make divider`, `make hold`, `make replica`, `make injector`, `make output_buffer`, `make flop`, `make logic_cosim` | the block benches of the design review's findings |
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
| `tests/` | tests, with own inputs in `tests/cases/` and outside files in `tests/fixtures/` |
