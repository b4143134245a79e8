import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dac  # noqa: E402
import logic_corners  # noqa: E402
import ngrun  # noqa: E402
import tuning  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from model.parameters import CODES, Parameters, Tuning, line_levels, load_corner_sets  # noqa: E402
from model.plant import Plant  # noqa: E402

CASES = Path(__file__).parent / "cases"
FREQUENCY = 5e9
SWING = 0.27
# levels like today's DAC: lines 0 to 14 at the rails, line 15 on a 64-unit string with half units at both ends
OFF, ON = 0.0, 1.2
FINE = [(value + 0.5) / 64 * 1.2 for value in range(64)]
LEVELS = tuning.Levels(OFF, ON, FINE, 0.0)


def linear_curve(base=15e-15, slope=10e-15):
    volts = sorted(set([OFF, ON] + FINE[::2] + [FINE[-1]]))
    return volts, [base + slope * value for value in volts]


def synthetic(inductance=1.1e-9, capacitance=(0.60e-12, 0.63e-12, 0.66e-12, 0.70e-12, 0.74e-12, 0.78e-12, 0.82e-12, 0.86e-12),
              curve=None):
    volts, farads = curve or linear_curve()
    return Tuning(inductance, list(capacitance), volts, farads, OFF, ON, FINE)


def measured_from(truth, home=3, codes=(0, 256, 480, 511, 512, 544, 768, 1023)):
    measured = {band: {code: float(truth.frequency(band, code)) for code in (0, 512, 1023)} for band in range(8)}
    measured[home] = {code: float(truth.frequency(home, code)) for code in codes}
    return measured


# extraction

def sampled(capacitance_per_side, conductance=1e-4, harmonic=0.0, cycles=12, steps=50):
    """Currents of a linear capacitor and a resistor from each tank side to ground, as the deck reads them."""
    time = np.arange(cycles * steps + 1) / (steps * FREQUENCY)
    omega = 2 * np.pi * FREQUENCY
    drive = SWING * np.sin(omega * time)
    into_p = capacitance_per_side * SWING * omega * np.cos(omega * time) + conductance * drive
    into_p += harmonic * np.sin(3 * omega * time)
    return time, into_p


def test_linear_capacitor_reads_half_its_value_differentially():
    time, current = sampled(60e-15, harmonic=5e-4)
    period = 1 / FREQUENCY
    found = tuning.quadrature_capacitance(time, current, FREQUENCY, SWING, 2 * period, 10 * period)
    assert found == pytest.approx(30e-15, rel=1e-3)


def test_a_swapped_current_reads_negative():
    time, current = sampled(60e-15)
    period = 1 / FREQUENCY
    assert tuning.quadrature_capacitance(time, -current, FREQUENCY, SWING, 0, 4 * period) == pytest.approx(-30e-15, rel=1e-3)


def test_garbled_waveforms_fail():
    time, current = sampled(60e-15)
    period = 1 / FREQUENCY
    bad = current.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        tuning.quadrature_capacitance(time, bad, FREQUENCY, SWING, 0, 4 * period)
    with pytest.raises(MeasureError):
        tuning.quadrature_capacitance(time, current, FREQUENCY, SWING, 10 * period, 14 * period)
    with pytest.raises(MeasureError):
        tuning.quadrature_capacitance(time[::10], current[::10], FREQUENCY, SWING, 0, 4 * period)
    with pytest.raises(MeasureError):
        tuning.quadrature_capacitance(time, current[:-1], FREQUENCY, SWING, 0, 4 * period)


def test_settling_readings_extrapolate_to_their_limit():
    assert tuning.settled([1.0 - 0.5, 1.0 - 0.35, 1.0 - 0.245]) == pytest.approx(1.0)
    assert tuning.settled([2.0, 2.0, 2.0]) == 2.0
    # readings that do not shrink by a steady ratio keep the last
    assert tuning.settled([1.0, 1.2, 1.1]) == 1.1
    assert tuning.settled([1.0, 1.1, 1.3]) == 1.3


def test_line_curve_spreads_the_fixed_share_over_sixteen_lines():
    volts = np.linspace(0, 1.2, 16)
    line = 20e-15 + 5e-15 * volts
    fixed = 80e-15
    totals = fixed + 15 * line[0] + line
    found = tuning.line_curve(volts, totals, volts[0])
    assert np.allclose(found - found[0], line - line[0], rtol=0, atol=1e-21)
    assert found[0] == pytest.approx(line[0] + fixed / 16)
    with pytest.raises(MeasureError):
        tuning.line_curve(volts, totals, 1.5)


STAND_IN = """.subckt capbank tank_p tank_n b2 b1 b0 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd_logic gnd
Cp tank_p gnd C='40f + 20f*v(c15)'
Cn tank_n gnd C='40f + 20f*v(c15)'
Rp tank_p vdd 10k
Rn tank_n vdd 10k
.ends
"""
STAND_IN_HEAD = ".param vdd=1.5\n.param vdd_logic=1.2\n"


def test_segment_deck_reads_a_stand_in_bank(tmp_path):
    # linear capacitors set by line 15's level: the bank reads (40 + 20 V) / 2 fF at every step
    volts = np.linspace(0.0, 1.2, 16)
    curve = tuning.run_segments(ngrun.CORNERS["tt"], tmp_path, FREQUENCY, SWING, 0.0, volts,
                                cells=STAND_IN, head=STAND_IN_HEAD)
    expected = (40e-15 + 20e-15 * volts) / 2
    assert np.allclose(curve["total_f"], expected, rtol=0.01, atol=0)
    assert np.allclose(np.diff(curve["line_f"]), np.diff(expected), rtol=0.01, atol=0)
    assert curve["line_f"][0] == pytest.approx(expected[0] / 16, rel=0.01)
    assert curve["volts"] == volts.tolist() and curve["cpu_s"] >= 0


def test_segment_deck_refuses_too_few_or_falling_voltages(tmp_path):
    with pytest.raises(ValueError):
        tuning.run_segments(ngrun.CORNERS["tt"], tmp_path, FREQUENCY, SWING, 0.0, np.linspace(0, 1.2, 15))
    with pytest.raises(ValueError):
        tuning.run_segments(ngrun.CORNERS["tt"], tmp_path, FREQUENCY, SWING, 0.0, np.linspace(1.2, 0, 16))


def test_segment_results_missing_fail(tmp_path):
    with pytest.raises(OSError):
        tuning.read_segments(tmp_path, FREQUENCY, SWING, 1)


def test_segment_deck_steps_line_15_alone():
    text = tuning.segment_deck(ngrun.CORNERS["tt"], FREQUENCY, SWING, 0.0, [0.0, 0.6, 1.2], cells=STAND_IN,
                               head=STAND_IN_HEAD)
    assert text.startswith("* capbank")
    assert text.count("alter vline dc") == 3 and text.count("\nrun\n") == 3
    bank = next(line for line in text.splitlines() if line.startswith("Xbank"))
    assert bank.split()[3:23] == ["0", "0", "0", "line"] + ["hold"] * 15 + ["vdd"]


# levels

def test_msbs_switch_their_groups():
    on = tuning.switched(np.array([64, 128, 256, 512, 1023, 63]))
    assert np.flatnonzero(on[0]).tolist() == [14]
    assert np.flatnonzero(on[1]).tolist() == [12, 13]
    assert np.flatnonzero(on[2]).tolist() == [8, 9, 10, 11]
    assert np.flatnonzero(on[3]).tolist() == list(range(8))
    assert on[4].all() and not on[5].any()


def test_compact_levels_come_back():
    lines = line_levels(np.arange(CODES), 0.1, 1.1, FINE)
    found = tuning.compact_levels(lines)
    assert found.off_v == pytest.approx(0.1) and found.on_v == pytest.approx(1.1)
    assert found.fine_v == pytest.approx(FINE) and found.deviation_v < 1e-12


def test_a_level_off_the_compact_form_fails():
    lines = line_levels(np.arange(CODES), 0.0, 1.2, FINE)
    lines[700, 3] += 0.4e-3
    assert tuning.compact_levels(lines).deviation_v == pytest.approx(0.4e-3)
    lines[700, 3] += 0.2e-3
    with pytest.raises(MeasureError, match="line 3 at code 700"):
        tuning.compact_levels(lines)


def test_garbled_levels_fail():
    lines = line_levels(np.arange(CODES), 0.0, 1.2, FINE)
    with pytest.raises(MeasureError):
        tuning.compact_levels(lines[:-1])
    lines[5, 15] = np.nan
    with pytest.raises(MeasureError):
        tuning.compact_levels(lines)


def static_file(folder, lines):
    """static.txt as the DAC's static deck writes it: a (sweep, value) pair a vector, ctrl15 first, then i(vdac)."""
    sweep = np.arange(CODES) + 0.5
    columns = []
    for net in dac.CTRL_NETS:
        columns += [sweep, lines[:, int(net[len("ctrl"):])]]
    columns += [sweep, np.full(CODES, -40e-6)]
    np.savetxt(folder / "static.txt", np.column_stack(columns))


def test_levels_read_from_the_static_sweep(tmp_path):
    static_file(tmp_path, line_levels(np.arange(CODES), 0.0, 1.2, FINE))
    found = tuning.read_levels(tmp_path)
    assert found.off_v == 0.0 and found.on_v == 1.2 and found.fine_v == pytest.approx(FINE)


def test_missing_or_cut_static_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        tuning.read_levels(tmp_path)
    static_file(tmp_path, line_levels(np.arange(CODES), 0.0, 1.2, FINE))
    text = (tmp_path / "static.txt").read_text().splitlines()
    (tmp_path / "static.txt").write_text("\n".join(text[:500]) + "\n")
    with pytest.raises(ngrun.SimulationError):
        tuning.read_levels(tmp_path)


def test_sweep_takes_the_levels_and_the_fine_ends():
    volts = tuning.sweep_voltages(LEVELS)
    assert len(volts) >= tuning.LEAST_VOLTAGES and volts == sorted(set(volts))
    assert {OFF, ON, FINE[0], FINE[-1]} <= set(volts)


# composition and fit

def test_composition_reads_like_its_equation():
    truth = synthetic()
    levels = line_levels(700, OFF, ON, FINE)
    assert (levels[:15] == ON).sum() == 700 // 64
    capacitance = truth.band_capacitance_f[2] + sum(15e-15 + 10e-15 * level for level in levels)
    assert truth.frequency(2, 700) == pytest.approx(1 / (2 * math.pi * math.sqrt(1.1e-9 * capacitance)), rel=1e-12)


def test_fit_recovers_a_synthetic_tank():
    truth = synthetic()
    volts, farads = linear_curve()
    found, residuals = tuning.fit(measured_from(truth), 3, volts, farads, LEVELS)
    assert found.inductance_h == pytest.approx(truth.inductance_h, rel=1e-3)
    assert found.band_capacitance_f == pytest.approx(truth.band_capacitance_f, rel=1e-3)
    assert max(abs(residual) for _, _, _, residual in residuals) < 1e3
    assert len([entry for entry in residuals if entry[0] == 3]) == 8


def test_fit_residuals_show_a_wrong_point():
    truth = synthetic()
    volts, farads = linear_curve()
    measured = measured_from(truth)
    measured[3][544] += 2e6
    _, residuals = tuning.fit(measured, 3, volts, farads, LEVELS)
    worst = max(residuals, key=lambda entry: abs(entry[3]))
    assert worst[:2] == (3, 544) and worst[3] < -1e6


def test_fit_refuses_too_few_or_garbled_runs():
    truth = synthetic()
    volts, farads = linear_curve()
    few = measured_from(truth, codes=(0, 256, 512, 768, 1023, 480, 544))
    with pytest.raises(MeasureError, match="8 needed"):
        tuning.fit(few, 3, volts, farads, LEVELS)
    missing = measured_from(truth)
    del missing[6]
    with pytest.raises(MeasureError):
        tuning.fit(missing, 3, volts, farads, LEVELS)
    for value in (float("nan"), "5 GHz", -5e9):
        garbled = measured_from(truth)
        garbled[3][512] = value
        with pytest.raises(MeasureError):
            tuning.fit(garbled, 3, volts, farads, LEVELS)
    # frequencies that rise with the lines' capacitance give no inductance
    rising = measured_from(truth)
    rising[3] = {code: 4e9 + 1e5 * code for code in rising[3]}
    with pytest.raises(MeasureError):
        tuning.fit(rising, 3, volts, farads, LEVELS)


def test_boundary_codes_straddle_the_crossing():
    codes = (0, 256, 512, 768, 1023)
    frequencies = (5.15e9, 5.07e9, 4.99e9, 4.92e9, 4.85e9)
    # 5.0 GHz falls near code 480, so the boundary at 512
    assert tuning.boundary_codes(codes, frequencies, 5.0e9) == [480, 511, 512, 544]
    assert tuning.boundary_codes(codes, frequencies, 6.0e9) == [32, 63, 64, 96]


# per-code figures

def test_an_even_table_has_ratios_near_one():
    figures = tuning.code_figures(np.linspace(5.1e9, 4.9e9, CODES))
    assert figures["gain_ratio"] == pytest.approx(1.0) and figures["step_ratio"] == pytest.approx(1.0)
    assert figures["not_falling"] == 0


def test_a_flat_stretch_shows_as_a_large_gain_ratio():
    # 0.15 fF an LSB, with a stretch 100 times flatter over the middle of the fine line's range,
    # and half an LSB's rise from the off level to the fine line's bottom and from its top to the on level
    rises = [0.15e-15 / 100 if 20 <= value < 40 else 0.15e-15 for value in range(63)]
    fine = 15e-15 + np.concatenate([[0.0], np.cumsum(rises)])
    volts = [OFF] + FINE + [ON]
    farads = [fine[0] - 0.075e-15] + fine.tolist() + [fine[-1] + 0.075e-15]
    figures = tuning.code_figures(synthetic(curve=(volts, farads)).table(3))
    assert 50 < figures["gain_ratio"] < 200
    assert all(code % 64 in range(20, 40) for code, _ in figures["smallest"])


def test_a_reversed_step_makes_the_gain_ratio_infinite():
    volts, farads = linear_curve()
    farads = list(farads)
    farads[5] = farads[4] - 0.05e-15
    reversed_table = synthetic(curve=(volts, farads)).table(3)
    figures = tuning.code_figures(reversed_table)
    assert figures["gain_ratio"] == math.inf and figures["not_falling"] > 0
    assert figures["smallest_step_hz"] < 0


def test_garbled_tables_fail():
    with pytest.raises(MeasureError):
        tuning.code_figures(np.linspace(5.1e9, 4.9e9, CODES - 1))
    table = np.linspace(5.1e9, 4.9e9, CODES)
    table[3] = np.inf
    with pytest.raises(MeasureError):
        tuning.code_figures(table)


def test_figures_carry_the_tuning_back():
    truth = synthetic()
    volts, farads = linear_curve()
    fitted, residuals = tuning.fit(measured_from(truth), 3, volts, farads, LEVELS)
    curve = {"total_f": farads, "last_window_f": farads, "hold_v": OFF, "frequency_hz": FREQUENCY,
             "swing_v": SWING, "cpu_s": 1.0, "wall_s": 1.0}
    found = json.loads(json.dumps(tuning.figures(fitted, residuals, 3, curve, LEVELS)))
    assert Tuning.from_figures(found) == fitted
    assert found["span_hz"] == pytest.approx(fitted.frequency(3, 0) - fitted.frequency(3, 1023))
    assert found["codes"] == [0, 256, 480, 511, 512, 544, 768, 1023]
    del found["fine_v"]
    with pytest.raises(ValueError):
        Tuning.from_figures(found)


# the model with a tuning

def test_parameters_take_the_tuning_at_every_code_with_the_drift():
    truth = synthetic()
    params = Parameters.typical().replace(tuning=truth)
    assert params.frequency(3, 700) == pytest.approx(float(truth.frequency(3, 700)))
    assert params.frequency(3, 700, 127.0) - params.frequency(3, 700) == pytest.approx(100 * params.drift_hz_per_k)
    table = params.frequency_table()
    assert len(table) == 8 and all(len(band) == CODES for band in table)
    assert table[5][333] == pytest.approx(params.frequency(5, 333))
    plant = Plant(params)
    assert plant.free_running_hz(3, 700) == pytest.approx(params.frequency(3, 700))


def test_parameters_with_a_tuning_round_trip_json():
    params = Parameters.typical().replace(tuning=synthetic())
    again = Parameters.from_json(params.to_json())
    assert again == params and isinstance(again.tuning, Tuning)


def test_old_parameters_without_a_tuning_still_load():
    data = json.loads((CASES / "model_parameters_tt.json").read_text())
    assert "tuning" not in data
    params = Parameters.from_json(json.dumps(data))
    assert params.tuning is None and params.frequency(3, 512) == pytest.approx(4.99405e9)


@pytest.mark.parametrize("change", [
    lambda tuning: tuning.pop("fine_v"),
    lambda tuning: tuning.update(spare=1.0),
    lambda tuning: tuning.update(inductance_h=-1e-9),
    lambda tuning: tuning.update(inductance_h="1n"),
    lambda tuning: tuning["curve_v"].reverse(),
    lambda tuning: tuning["curve_f"].__setitem__(3, float("nan")),
    lambda tuning: tuning["curve_f"].__setitem__(3, -1e-15),
    lambda tuning: tuning["fine_v"].pop(),
    lambda tuning: tuning["band_capacitance_f"].pop(),
    lambda tuning: tuning["band_capacitance_f"].__setitem__(0, 0.0),
    lambda tuning: tuning.update(on_v=1.5),
])
def test_garbled_tunings_fail(change):
    data = json.loads(Parameters.typical().replace(tuning=synthetic()).to_json())
    change(data["tuning"])
    with pytest.raises(ValueError):
        Parameters.from_json(json.dumps(data))


def test_logic_corners_carry_the_tuning(tmp_path):
    for corner in ("tt", "slow", "fast"):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        params = Parameters.corner_set(corner)
        if corner == "tt":
            params = params.replace(tuning=synthetic())
        (folder / "parameters.json").write_text(params.to_json())
        (folder / "run.json").write_text(json.dumps({"bench": "model", "corner": corner, "commit": "0" * 40,
                                                     "modified": False, "date": "2026-01-01 00:00 UTC"}))
    output = tmp_path / "corners.json"
    assert logic_corners.main([str(tmp_path), "--output", str(output)]) == 0
    sets = load_corner_sets(output)
    assert sets["tt"].tuning == synthetic() and sets["slow"].tuning is None
    notes = json.loads(output.read_text())["tuning"]
    assert "every code" in notes["tt"] and "band table" in notes["slow"]
