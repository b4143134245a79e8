# Model

The model in `model/` is a sampled z-domain model of the whole ilcm, one step per reference cycle. It carries the injection-locked oscillator's phase, the divider with its holds and counters, the sampling flop and the logic, so that cold start, the thermal ramps and the tracking loop can be run for milliseconds of chip time in seconds of CPU. Every figure a corner needs is one `Parameters` object, which the model bench fills from its own ngspice runs at that corner. The model itself runs no simulator.

## Oscillator and divider

We track theta, the oscillator's phase against the sixteenth harmonic of the reference in output radians (positive when the oscillator leads). Each reference cycle it moves by

    theta[k+1] = theta[k] + 2 pi df / fref - beta sin theta[k],    beta = 2 pi fL / fref

where df is the free-running frequency minus 16 fref and fL = (f0 / 2Q)(I16 / Iosc) with Iosc = V0 / Rp. Inside the lock range the phase settles at the stationary angle, sin phi = df / fL. Outside it the phase slips at the beat sqrt(df^2 - fL^2). With injection off, beta is zero and the phase walks freely. At fL = 19.1 MHz (tt) the lock settles with a time constant of 8.3 ns, about 2.6 reference cycles.

Where the set has an amplitude slope S (Hz per unit of relative amplitude), the plant also carries the tank's relative amplitude a. Each pulse lifts it by 2Q·fL/f0·cos theta, it decays with the time constant 2Q/w0 between pulses, and it moves the frequency by S·a, so each cycle adds the phase that S·a gathers until the next pulse. A set without a slope says so (`amplitude_note`) and runs without this state. The sets in tests/cases/logic_corners.json have none yet.

The free-running frequency at every band and code comes from the tuning table, plus a linear or quadratic drift in temperature. The table treats the tank as one coil and one capacitance,

    f(band, code) = 1 / (2 pi sqrt(L (C_band + sum over the 16 ctrl lines of C_line(V_line(code)))))

Every ctrl line drives an identical varactor network, and C_line is its large-signal capacitance against the line's level, measured with the capbank alone at the home band's swing and frequency and interpolated by PCHIP between the measured levels. V_line comes from the DAC's static sweep: lines 0 to 14 sit at the off or on level as the code's 4 MSBs switch them, and line 15 at the fine level of code % 64. L and the home band's C_band are fitted to 8 or more oscillator runs of that band, and every other band's C_band to its own runs with L fixed. The model therefore sees every single-code step of the transistor oscillator, including the stretches where it barely tunes or turns back. A set without a tuning (the typed-in sets, and the sets in tests/cases/logic_corners.json until they are generated again) interpolates its band table linearly in code instead.

A code reaches the frequency after ceil(dac_settle_s fref) reference cycles (9 at tt), a pure delay that stands for the DAC's settling.

The divider's position against the reference is theta / 2 pi, minus one output cycle for each rising edge of `hold`, plus the starting slot. The counters see floor((16 k + position) / 4) 1.25 GHz cycles after k reference cycles, so a count over 256 reference cycles is 1024 on target and moves in steps of one 1.25 GHz cycle (4.9 MHz at the output).

## Flop

The divided edge leads the flop's clock by position / f0 plus the replica error at the current trim code and temperature, wrapped to half a reference period. The flop reads early (1) when that lead is larger than its offset. An early decision raises the code, which lowers the frequency, so the loop settles where the divided edge meets the replica's clock. One hold moves the edge 1 / f0 later (200 ps at 5 GHz). The flop clocks once every 8 reference cycles, and the loop keeps only those decisions.

## Logic

`model/logic.py` is the RTL of `ilcm_logic` written again in Python, register for register: the sequencer, band_search with its restoring divider for the secant step, freq_counter with its two-cycle sampling delay, track_filter and lock_detect. The register block is replaced by a `Registers` object and the straps by `Straps`, and the reference monitor is left out because the model's reference never stops.

The test `tests/test_model_replay.py` keeps the two in step. It runs the model closed loop, writes the plant's div_i, div_q and early edges to a file, replays them into the RTL in Icarus, and compares band, code, trim, inj_en, hold_en, hold, locked, cal_fail and the sequencer state at every clk_logic edge. Its cases are cold starts at 312.5, 306.25 and 317.0 MHz (the last takes secant steps), a cold start with CENTRE_ANGLE at -37, a reference outside every band, a warm start and a slot slip. Any difference in any of these outputs at any edge of these cases fails it.

## Phase noise and jitter

The locked output's phase noise follows the injection below fL and the oscillator above it:

    L_ILO(f) = (16^2 L_REF(f) wL^2 cos^2 phi + w^2 L_VCO(f)) / (wL^2 cos^2 phi + w^2)

with wL = 2 pi fL and w = 2 pi f. L_VCO comes from the ISF (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", section on the ISF): Gamma_rms^2 (i^2 / df) / (2 q_max^2 dw^2), raised by the 1/f^3 corner. L_REF is the injector's and ref_buffer's timing-jitter density at fref, 0.5 (2 pi fref)^2 S_t. The output buffer adds its own flat floor. The integrated jitter is sigma_t = sqrt(2 integral 10^(L/10) df) / (2 pi f0) from 10 kHz to 100 MHz, and each source is integrated on its own as well, so the terms add as variances. The reference source itself is never included.

## Rows

Each row function takes a `Parameters` object alone. The logic's registers are the RTL's reset values except LATENCY, which we set to the decision latency that the parameters give (`registers_for`): one cycle for the code register, the DAC's settling in clk_logic cycles, one time constant of the lock, two for the flop clocking every second cycle and two retiming flops. That is 9 at tt and slow, the reset value, and 8 at fast.

| Row | How it is computed |
|---|---|
| lock_range_mhz | fL from I16, V0, Rp and Q |
| tracking_bw_khz | from the slow gear's slope: it moves one LSB every SLOW_K clk_logic cycles at most, so a one-LSB disturbance is followed up to f_logic / (2 pi SLOW_K); not measured from a simulated response |
| cold_start_us | reset release to `locked`, worst over 306.25 to 318.75 MHz in 0.5 MHz steps, 309.1 and 316.3 MHz, and all 16 starting slots (448 runs, each stopped at 60 us); a run that never locks counts as 60 us |
| cold_start_failed | the runs of cold_start_us that never locked |
| ramp_rise_unlocked_cycles, ramp_fall_unlocked_cycles | cold start at one end of -40 to 125 C, then a 1 ms ramp to the other (312,500 reference cycles); cycles in which the plant slips, `locked` is low or the band differs from the one chosen at start |
| jitter_ps | integrated jitter at the centre of the lock range (phi = 0) |

`phase_step_response` gives the output's delay against time after the reference is delayed by a step, with tracking frozen, for the agreement bench.

### Figures from the measured sets

`python3 -m model tt` (and `slow`, `fast`) takes the sets that bench model measured at each corner, as `scripts/logic_corners.py` wrote them into `tests/cases/logic_corners.json` (bench model by hand at tt, slow and fast on commit d031ece, 2026-12-25). These are model figures on schematic parameters from `python3 -m model` on 2026-12-25, with the long fine count, the realigning edge search, the 448 starts and the replica's error against temperature (at tt and fast from -40, 27 and 125 C, at slow its 125 C value alone). The sets have no amplitude slope, so the amplitude state is off and CENTRE_ANGLE is 0.

| Row | tt | slow | fast | CPU s at tt, slow, fast |
|---|---|---|---|---|
| lock_range_mhz | 21.07 | 11.22 | 18.45 | under 0.01 each |
| tracking_bw_khz | 64.76 | 66.06 | 63.47 | under 0.01 each |
| cold_start_us | 18.1 | 17.34 | 17.0 | 7.4, 6.8, 8.3 |
| cold_start_failed | 0 | 0 | 0 | with cold_start_us |
| ramp_rise_unlocked_cycles | 0 | 0 | 0 | 1.1 to 1.2 |
| ramp_fall_unlocked_cycles | 0 | 0 | 0 | 1.1 to 1.2 |

On the sets of 2026-12-21, the slowest start at tt (308.75 MHz, slot 3) spent 3.6 us in the band search, 2.7 us in fine acquisition with its long count, 4.9 us in six alignments, 6.5 us in centring and 0.9 us in tracking, and over the 448 starts at each corner the first alignment's offset lay between 4.6 and 10.2 MHz below target with every alignment in the right slot; these were not run again on the present sets.

With a slope, `registers_for` sets CENTRE_ANGLE to 128 sin(atan(2Q·S/f0)). Note that the plant's own midpoint angle is smaller than that formula by about Q fref / (pi f0), about a sixth, because the lift decays within 0.55 ns of each 3.2 ns reference period. For example, the tt set with S = -67 MHz per unit locks at -2.3 degrees at zero offset in the plant, against -13.0 degrees from the formula, so a CENTRE_ANGLE from the formula (-29) moves the model's centring past the zero angle (+2.5 degrees after tracking, against -3.9 without it). Which of the two the tank follows is for bench model's slope and bench locked to show.

The older typed-in sets (`Parameters.typical()`, `slow()`, `fast()`) stay as the unit tests' inputs and are taken by `python3 -m model CORNER --typed` only. At slow and fast every cold start and both ramps fail on them, because their bands and trims predate the replica's trim.

Note that the typed-in sets' jitter figures are not estimates of the circuit. The noise fields of those sets are the plan's jitter budget turned back into densities (oscillator 0.1 ps, reference path 0.4 ps, output buffer 0.3 ps at 19 MHz of lock range). The model bench measures them at slow with its own .noise and ISF runs.

On the typed-in tt set every one of the 416 cold starts locks, the median in 16.8 us and the worst in 20.85 us (310.75 MHz): 3.6 us of band search, 3.5 us of fine acquisition with four counts, 2.0 us in the two alignments, 10.9 us of centring (nearly all of it finding the lock edges) and 0.9 us of tracking. Centring leaves the code between 0.03 and 4.1 MHz below centre. The 32 runs beyond the spur's 3.06 MHz are at 312.25 and 312.75 MHz, where band 3's table changes its DAC gain at code 512. With centring off the worst cold start is 10.7 us.

On the typed-in slow and fast sets no cold start locks. The replica's error from bench replica, modulo one output period, is +73.5 ps at slow and -61.1 ps at fast, beyond the 50 ps that the stationary angle can cover, so the flop has no zero in the lock range. The failure notes on tracking at LATENCY 5, on centring in a slipped slot, on the fine window and on the replica error beyond the lock angle give each case.

### Parameter sets

| Set | Band table | I16, swing | Replica error at trim 8 | Divider delay | DAC settling |
|---|---|---|---|---|---|
| `typical()` | bench osc at tt | 0.133 mA, 0.27 V a side | +198.4 ps | 387.3 ps | 27.0 ns |
| `slow()` | bench osc at slow | 0.085 mA, 0.207 V a side | +273.5 ps | 504.8 ps | 32.1 ns |
| `fast()` | bench osc at fast | 0.112 mA, 0.313 V a side | +138.9 ps | 297.1 ps | 22.7 ns |

All three take Rp 273 Ohm and Q 8.8 from the injector bench's tank constants, the flop's offset as the mean of bench flop's 10 mismatch samples (0.25 ps), and 1.5 ps a trim step from the plan, because the replica has no trim yet. No drift run exists, so each set uses the plan's estimate of 60 MHz over -40 to 125 C, falling with temperature.

## Model bench

Bench model (`benches/model.py`) measures every parameter at its corner with ngspice on the schematic netlists, runs the model on them and prints the model's rows with the block figures they rest on. Its runs go one after another. `benches/characterise.py` holds the runs, and the agree and settle benches call it for the parts they need.

| Part | Runs | What for |
|---|---|---|
| bands | every band at code 512 (5 ns from a kick near the swing), then codes 0 and 1023 of each band within one band spacing of 16 times 306.25 to 318.75 MHz, the top band's code 0 and the bottom band's code 1023 | band search counts at code 512, fine acquisition and centring in the bands a cold start can settle in, the range ends for the case outside every band |
| bands, DAC curve | codes 256 and 768 of the band nearest 16 fref | the DAC's curve where the loop tracks |
| tuning | the home band at four more codes about the 64-code boundary B nearest 16 fref (B - 32, B - 1, B, B + 32); the capbank alone, driven at the home run's frequency and swing, with line 15 stepped through the off and on levels and every second fine level of the dac part's static sweep (35 transients of 16 cycles) | the tuning table, fitted to every band run |
| drift | the same band and code at -40 and 125 C (one run at slow and fast, where the corner sits at one end) | the thermal ramps |
| tank | .ac of the tank with the core off | Rp and Q, with the swing of the code-512 run the fL estimate |
| injector | bench injector | I16 |
| replica | bench replica: a code run and a full run, both from the operating point | divider delay, replica error at every trim code |
| replica drift | bench replica's full run alone (trim 8) at -40, 27 and 125 C besides the corner's own; a run without an operating point (ss below 125 C) is printed as failed and left out of the fit | the replica error against temperature in the ramps |
| dac | bench dac | DAC and varactor-gate settling |
| isf, noise | 20 ISF kicks in one transient, .noise at 16 bias points, ref_buffer .noise along its edge; slow only | jitter_ps, which is judged at slow only |

At tt and fast no noise run is made, so the parameter set carries zero noise, with the tank's charge swing from its .ac, and the bench prints no jitter row.

The runs by hand on 2026-12-21, one corner at a time beside other benches on the same machine, took these wall seconds a part (nearly all of it ngspice's CPU time) and the bench's printed CPU minutes:

| Corner | replica | injector | dac | bands | drift | tank | isf | noise | cpu_minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 189 | 95 | 122 | 214 | 18 | 2 | | | 10.86 |
| slow | 166 | 106 | 118 | 183 | 14 | 4 | 131 | 63 | 13.23 |
| fast | 178 | 78 | 96 | 209 | 12 | 2 | | | 9.77 |

The tuning part was first run at tt on 2026-12-23, after the runs in the table. Its segment deck took 0.75 CPU minutes and its four more oscillator runs about 40 wall seconds. The fit put L at 0.934 nH and came within 0.16 MHz of the home band's eight runs and within 1.1 MHz of every other band run. The composed table of band 3 turns back over the first 14 single-code steps of every 64-code segment, by up to 27 kHz a step, and its largest step is 1.40 MHz (code 31 to 32) against a mean of 293 kHz. Oscillator runs of 12 ns at codes 512, 520 and 527 of band 3, outside the bench, confirm the turn: code 527 lies 0.259 MHz above code 512 in the transistors and in the table.

The bands took 22, 17 and 19 oscillator runs of 5 ns at tt, slow and fast: eight at code 512, both ends of five, three and four bands, the range ends, and two more codes for the DAC's curve. Before these cuts (two workers, ISF and .noise at every corner, the replica's runs from 115 ns of uic start, every band at three codes) the bench took 28.8 CPU minutes at tt by hand.

The replica's code run holds each trim code for two reference periods and reads it at r3, ahead of the converter copy's input coupling, in the second period. That coupling has a time constant near 20 ns, so a code read at replica_clk depends on how long the run has been going, and the first period after a code change reads up to 0.8 ps off (failure note on trim codes read while the coupling settled). The full run, with the tank at 16 fref, the divider, the injector and the flop's d input on div_i, is read from five reference periods on and lasts ten. It gives the error at code 8, and the code run the step from code 8 to each other code.

The bench writes `parameters.json` and `run.json` (bench, corner, commit, whether the tree was modified, date) into its run folder.

### Logic bench's sets

The logic and bring-up benches read their tt, slow and fast sets from `tests/cases/logic_corners.json`, which `scripts/logic_corners.py` writes from the `parameters.json` and `run.json` of one run of bench model at each corner:

    python3 scripts/logic_corners.py build/runs/model --name "runs by hand on 9dc7f72"

The argument is a folder holding the three runs at any depth (`build/runs/model` by hand, or a signoff run folder). The file's `source` line names the generator and the run, and `runs` gives each corner's bench, commit, date and folder. A corner without a finished run, or with two, stops the generator. Each set takes the amplitude slope from the figure amplitude_slope_mhz in the run's `characterised.json` where it is there, and `amplitude_slope` says for every corner whether it was measured; a set without it carries none rather than a typed-in value. The sets carry the run's tuning as it is, and `tuning` says for every corner whether there is one.

## API

The package needs NumPy and SciPy only. Units are SI throughout (Hz, s, A, V, Ohm, C, degrees Celsius).

### Parameters (`model/parameters.py`)

`Parameters` is a dataclass. Every field must be given and finite, or construction raises `ValueError`.

| Field | Meaning |
|---|---|
| corner | name of the corner (`tt`, `slow`, `fast`) |
| fref_hz | reference frequency; the output target is 16 fref_hz |
| temperature_c | temperature at which the band table was measured |
| bands | 8 lists (band 0 to 7) of `[code, f_hz]` pairs, codes rising in 0..1023, at least one a band; linear interpolation in code, clamped at the ends |
| drift_hz_per_k, drift_hz_per_k2 | f(T) = f(table) + d1 (T - Tc) + d2 (T - Tc)^2, Tc = temperature_c |
| i16_a | injected current at the sixteenth harmonic, differential |
| v0_v | oscillator fundamental amplitude, differential (twice the amplitude a side) |
| rp_ohm, q | tank's differential parallel resistance and quality factor |
| divider_delay_s | tank extreme to div_i edge (only shifts the edge times that `Plant.step` reports) |
| replica_error_s | 16 values, trim code 0 to 15: replica delay minus divider path; positive moves the flop's clock later, so the divided edge reads earlier |
| replica_drift_s_per_k, replica_drift_s_per_k2 | the replica error's change with temperature, r1 (T - Tc) + r2 (T - Tc)^2, added at every trim code; 0 in a file written before the fields existed, which means not measured |
| flop_offset_s | lead of the divided edge over the flop clock at which the decision flips |
| dac_settle_s | code change to frequency within one LSB; the plant applies each code after ceil(dac_settle_s fref) reference cycles |
| isf_rms | Gamma_rms of the oscillator's impulse sensitivity function |
| tank_noise_a2_hz | differential noise current density into the tank, single-sided (A^2/Hz) |
| charge_max_c | q_max, the tank capacitance times the differential amplitude |
| flicker_corner_hz | 1/f^3 corner of the oscillator's phase noise (0 for none) |
| reference_jitter_s2_hz | timing-jitter density of the injector and ref_buffer (s^2/Hz, single-sided, white) |
| reference_flicker_corner_hz | its 1/f corner (0 for none) |
| buffer_jitter_s2_hz | output buffer's timing-jitter density (s^2/Hz, white) |
| tuning | optional `Tuning`: L (inductance_h), C_band of bands 0 to 7 (band_capacitance_f), one line's curve (curve_v rising, curve_f), off_v, on_v and the 64 fine levels (fine_v); every level must lie within the curve. Where it is given, `frequency()` and `frequency_table()` come from it at every code of every band |

Derived: `fout_hz` (16 fref), `iosc_a` (v0_v / rp_ohm), `lock_range_hz` = (fout/2Q)(i16/iosc), `frequency(band, code, temperature_c=None)`, `drift_hz(temperature_c)`, `replica_drift_s(temperature_c)`, `frequency_table()`.

`tuning` is None in a file written before the field existed, and the band table is used. A tuning round-trips through `to_json()` and `from_json()` with the rest, and a missing, unknown or garbled field of it raises `ValueError`.

`amplitude_slope_hz` is bench model's amplitude slope (figure amplitude_slope_mhz of its slope part), or None where the run measured none; a file written before the field existed reads as None. `centre_angle_rad` gives atan(2Q·S/f0), None without a slope.

`Parameters.typical()`, `Parameters.slow()` and `Parameters.fast()` give the schematic's figures at tt, slow and fast (`Parameters.corner_set(name)` picks one). `to_json()` and `Parameters.from_json(text)` round-trip exactly; a missing, unknown or garbled field raises `ValueError`. `replace(**changes)` returns a copy with fields changed.

`load_corner_sets(path)` reads the tt, slow and fast sets of a case file written by `scripts/logic_corners.py` and raises `ValueError` for a file that the generator did not write, a missing set, or a set of another corner.

`Parameters.from_figures(figures, flop_offset_s=0.0, buffer_jitter_s2_hz=None)` builds a set from the dict that `characterise()` returns. It merges the DAC curve into its band, fits the drift through the three temperatures (linear where only two differ) and the replica's error at trim 8 the same way where two or more temperatures ran, interpolates the replica error over the trims measured (one value for every trim where there are none), weights the ISF by the noise current over the 16 bias points, takes the 1/f^3 corner from the oscillator's noise at 10 kHz and 1 MHz, and spreads an rms jitter white over half the rate of its edges (fref / 2 for the reference path, 8 fref for the output buffer). It takes the tuning where the dict has one. An incomplete or garbled dict raises `ValueError`.

### Plant (`model/plant.py`)

```python
plant = Plant(params, temperature=None, slot=0, phase=0.0)
edges, early = plant.step(band, code, inj_en, hold, trim)   # one reference cycle
early = plant.advance(band, code, inj_en, hold, trim)        # the same, without edge times
```

Each call is one reference cycle. `hold` is the level of the hold line during that cycle; its rising edge retards the divider by one output period. `early` is the flop's decision at this cycle's reference edge (1: div_i already high at the replica clock's edge); the real flop clocks once every 8 reference cycles, so the caller keeps every eighth value. `edges` lists the divider's quarter transitions in the cycle as `(time_s, index)`, the time from this cycle's reference edge with the divider delay included, index 0 div_i rising, 1 div_q rising, 2 div_i falling, 3 div_q falling. There are usually four, fewer or more while the oscillator slips or after a hold.

| Attribute | Meaning |
|---|---|
| theta | oscillator phase against 16 times the reference, output radians, positive leading |
| offset_hz | free-running offset from 16 fref in the last cycle (band, applied code, temperature) |
| locked | injection on and abs(offset_hz) below the lock range |
| count | 1.25 GHz cycles counted by the divider since the start (integer), as the counters see them |
| position | divider against the reference in output cycles (theta / 2 pi - holds + slot) |
| temperature | may be set between steps (thermal ramps) |
| lead(trim) | divided edge ahead of the flop clock, seconds, wrapped to half a reference period |
| shift_reference(delay_s) | delays the reference from now on (a phase step) |

`slot` (0 to 15, or any float) places the divider against the reference at the start, in output cycles. Also `stationary_angle(offset_hz, fl_hz)` (None outside the lock range) and `beat_hz(offset_hz, fl_hz)`.

### Logic (`model/logic.py`)

```python
logic = Logic(registers=Registers(), straps=Straps())
logic.clock(early, count)       # one clk_logic cycle (4 reference cycles)
```

`early` is the flop's output at this clk_logic edge, before the logic's two retiming flops; `count` is `plant.count`. The outputs after the edge are attributes: `band`, `dac_code`, `trim`, `inj_en`, `hold_en`, `hold`, `locked`, `lock_lost`, `cal_fail`, `slow_gear`, `holds` and `state` (the name of the sequencer state, as in the register map). `Registers` holds the register values, by default the RTL's reset values (start_wait 1, centre_angle 0, settle_wait 4, fine_gain 16, lock_wait 4, decision_wait 4, centre on, centre_limit 1024, latency 9, slow_k 192, track_limit 1024). `Straps` holds the stored calibration (cal_valid, cal_band, cal_code, cal_trim), and cal_valid gives a warm start.

### Runs and rows (`model/loop.py`, `model/noise.py`)

| Function | Returns |
|---|---|
| `run(params, cycles, fref_hz=None, slot=0, phase=0.0, registers=None, straps=None, temperature=None, stop_when_locked=False, trace=False)` | a `Run` with the final `plant` and `logic`, `locked_at` (first reference cycle with `locked`), `unlocked_cycles` after it, and with `trace` a dict of per-clk_logic series (state, band, code, offset, lead, plant locked); `temperature` may be a function of the reference cycle; registers default to the RTL's |
| `cold_start(params, fref_hz=None, slot=0, registers=None)` | `(time_us, state)`: reset release to `locked`, or `None` and the final state (for example `CAL_FAIL`) |
| `decision_latency(params)`, `registers_for(params)` | the decision latency in clk_logic cycles, and the reset values with LATENCY set to it and CENTRE_ANGLE from the set's slope, which the rows use unless given other registers |
| `lock_range_mhz(params)` | fL in MHz |
| `tracking_bw_khz(params, registers=None)` | slow gear's slope over 2 pi times a one-LSB disturbance, kHz |
| `cold_start_figures(params, registers=None, references=None, slots=range(16))` | `(worst_us, failed)` over the grid, the two off-grid references (`cold_start_references()`) and the slots, a run that never locks counted as 60 us; `cold_start_us` returns the first |
| `ramp_rise_unlocked_cycles(params)`, `ramp_fall_unlocked_cycles(params)` | reference cycles out of lock or out of the start band during a 1 ms ramp from -40 to 125 C and back |
| `jitter_ps(params)` | integrated jitter 10 kHz to 100 MHz, reference source excluded |
| `jitter_terms_ps(params)` | the same by source: `oscillator`, `reference_path`, `output_buffer`, `total` |
| `phase_step_response(params, step_s, cycles=64, offset_hz=0.0)` | `(time_s, delay_s)`: output edges' delay against time after the reference is delayed by step_s at time 0, tracking frozen |
| `rows(params, registers=None, jitter=True)` | `(figures, seconds)`: every row above in a dict, and the CPU seconds of each; `jitter=False` leaves out jitter_ps for a set without noise figures |

`model/noise.py` has the phase-noise terms as arrays over offset frequency: `vco_noise`, `reference_noise`, `buffer_noise`, `ilo_noise`, `terms` and `integrated_jitter(offset_hz, noise_dbc_hz, fout_hz)`.

`python3 -m model tt` (or `slow`, `fast`) prints every row and noise term of the model's own set as `name = value` lines, with the CPU seconds of each row.
