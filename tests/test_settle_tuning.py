import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ngrun  # noqa: E402
import settle  # noqa: E402
import tuning  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from model.parameters import Tuning, line_levels, summed_line_capacitance  # noqa: E402

CORNER = ngrun.CORNERS["tt"]
# levels like the redrawn DAC: a set bit pulls its lines to gnd, a clear one leaves them at 0.45 vdd_logic,
# and the fine line falls from near 0.45 vdd_logic to near gnd over the 64 LSB values
OFF, ON = 0.537, 0.0
FINE = [0.529 - value * 0.527 / 63 for value in range(64)]
LEVELS = tuning.Levels(OFF, ON, FINE, 0.0)
INDUCTANCE = 0.93e-9
BAND_CAPACITANCE = 0.71e-12


def varactor(volts):
    """A line that loses capacitance as its level rises, most steeply near 0.25 V."""
    return 21e-15 - 3.5e-15 * np.tanh((np.asarray(volts) - 0.25) / 0.12)


def curve():
    volts = np.array(settle.segment_voltages(LEVELS))
    return volts, varactor(volts)


def model_tuning():
    volts, farads = curve()
    return Tuning(INDUCTANCE, [BAND_CAPACITANCE] * 8, volts, farads, OFF, ON, FINE)


def model_line(volts, farads, level):
    """One line's capacitance at level as the model's tuning takes it: every line at that level, over 16."""
    return float(summed_line_capacitance(np.array([0]), volts, farads, level, level, [level] * 64)[0]) / 16


def function_points(text):
    """The (volts, pF) pairs of a ph_cline function, after its clamp."""
    body = text.split("), ", 2)[2].rstrip(")}")
    numbers = np.array([float(value) for value in body.split(",")])
    return numbers[0::2], numbers[1::2]


# the line function

def test_line_function_follows_the_model_curve_in_ngspice(tmp_path):
    volts, farads = curve()
    probes = [-0.2, 0.0, 0.05, 0.2, 0.26, 0.41, 0.529, 0.9]
    sources = "\n".join(f"v{k} in{k} 0 {value}\nb{k} out{k} 0 v='ph_cline(v(in{k}))'" for k, value in enumerate(probes))
    deck = (f"* line function\n{settle.line_function(volts, farads)}\n{sources}\n.control\nop\n"
            f"print {' '.join(f'v(out{k})' for k in range(len(probes)))}\n.endc\n.end\n")
    log = ngrun.run(deck, tmp_path, "function")
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip().startswith("v(out"):
            found[int(name.strip()[5:-1])] = float(value) * 1e-12
    assert sorted(found) == list(range(len(probes)))
    for k, value in enumerate(probes):
        # beyond the curve the function holds its end value
        held = min(max(value, volts[0]), volts[-1])
        assert found[k] == pytest.approx(model_line(volts, farads, held), rel=1e-4)


def test_line_function_stays_within_the_model_pchip_between_points():
    volts, farads = curve()
    grid, values = function_points(settle.line_function(volts, farads))
    assert grid[0] == pytest.approx(volts[0]) and grid[-1] == pytest.approx(volts[-1])
    assert np.all(np.diff(grid) > 0)
    probes = np.linspace(volts[0], volts[-1], 5001)
    model = np.array([model_line(volts, farads, value) for value in probes])
    assert np.max(np.abs(np.interp(probes, grid, values) * 1e-12 / model - 1)) < 1e-4


def test_line_function_keeps_the_composed_frequency_within_a_hundredth_of_a_code_step():
    # unevenly spaced fine levels, so that the ones between measured points fall anywhere
    fine = [0.531 - 0.529 * (value / 63) ** 1.3 for value in range(64)]
    volts = np.array(settle.segment_voltages(tuning.Levels(OFF, ON, fine, 0.0)))
    farads = varactor(volts)
    truth = Tuning(INDUCTANCE, [BAND_CAPACITANCE] * 8, volts, farads, OFF, ON, fine)
    grid, values = function_points(settle.line_function(volts, farads))
    codes = np.arange(1024)
    lines = np.array([line_levels(code, OFF, ON, fine) for code in codes])
    composed = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * (BAND_CAPACITANCE + np.interp(lines, grid, values * 1e-12).sum(axis=1))))
    exact = np.array([float(truth.frequency(0, code)) for code in codes])
    step = np.abs(np.diff(exact))
    nearest_step = np.minimum(np.r_[step, step[-1]], np.r_[step[0], step])
    assert np.max(np.abs(composed - exact) / nearest_step) < 0.01


@pytest.mark.parametrize("volts, farads", [
    ([0.0, 0.3, 0.2], [20e-15, 19e-15, 18e-15]),
    ([0.0, 0.3, np.nan], [20e-15, 19e-15, 18e-15]),
    ([0.0, 0.3, 0.6], [20e-15, -19e-15, 18e-15]),
    ([0.0, 0.3, 0.6], [20e-15, 19e-15]),
    ([0.3], [20e-15]),
])
def test_line_function_refuses_a_garbled_curve(volts, farads):
    with pytest.raises(MeasureError):
        settle.line_function(volts, farads)


def test_segment_voltages_reach_past_every_level():
    volts = settle.segment_voltages(LEVELS)
    assert volts == sorted(set(volts))
    assert volts[0] == pytest.approx(ON - settle.CURVE_MARGIN)
    assert volts[-1] == pytest.approx(OFF + settle.CURVE_MARGIN)
    assert set(tuning.sweep_voltages(LEVELS)) <= set(volts)


def test_segment_deck_runs_past_its_last_window_at_any_frequency():
    periods = tuning.SETTLE_CYCLES + tuning.WINDOWS * tuning.WINDOW_CYCLES
    for frequency in np.linspace(4.4e9, 5.7e9, 401):
        rounded = settle.segment_frequency(frequency)
        assert rounded == pytest.approx(frequency, rel=5e-5)
        deck = tuning.segment_deck(CORNER, rounded, 0.27, OFF, np.linspace(0, 0.6, 16), cells="*", head="*")
        stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
        assert stop >= periods / rounded * (1 - 1e-12)


# the composition

def band_runs(truth, codes):
    return [(code, float(truth.frequency(0, code))) for code in codes]


def test_composition_recovers_the_inductance_and_band_capacitance():
    truth = model_tuning()
    volts, farads = curve()
    found = settle.composition(band_runs(truth, [384, 512, 544, 600, 640]), 544, volts, farads, LEVELS)
    assert found["inductance_h"] == pytest.approx(INDUCTANCE, rel=1e-9)
    assert found["band_capacitance_f"] == pytest.approx(BAND_CAPACITANCE, rel=1e-9)
    assert max(abs(residual) for _, _, residual in found["residuals"]) < 1.0


def test_composition_meets_the_pivot_run_exactly():
    truth = model_tuning()
    volts, farads = curve()
    runs = band_runs(truth, [384, 512, 544, 600, 640])
    # the search's runs scatter by some 100 kHz about the composition
    runs = [(code, f + offset) for (code, f), offset in zip(runs, [80e3, -120e3, 60e3, 100e3, -90e3])]
    found = settle.composition(runs, 544, volts, farads, LEVELS)
    residuals = {code: residual for code, _, residual in found["residuals"]}
    assert abs(residuals[544]) < 1.0
    assert max(abs(value) for value in residuals.values()) < 300e3
    assert found["inductance_h"] == pytest.approx(INDUCTANCE, rel=0.05)


def test_composition_refuses_too_few_or_garbled_runs():
    truth = model_tuning()
    volts, farads = curve()
    runs = band_runs(truth, [384, 512, 640])
    with pytest.raises(MeasureError):
        settle.composition(runs[:2], 512, volts, farads, LEVELS)
    with pytest.raises(MeasureError):
        settle.composition(runs, 500, volts, farads, LEVELS)
    with pytest.raises(MeasureError):
        settle.composition(runs[:2] + [(640, float("nan"))], 512, volts, farads, LEVELS)
    # a frequency that rises with the lines' capacitance gives a negative inductance
    rising = [(code, 10e9 - f) for code, f in runs]
    with pytest.raises(MeasureError):
        settle.composition(rising, 512, volts, farads, LEVELS)
    # a level beyond the curve has no capacitance
    with pytest.raises(MeasureError):
        settle.composition(runs, 512, volts[volts < 0.5], farads[volts < 0.5], LEVELS)


# the composed frequency in the library

def fitted(truth):
    volts, farads = curve()
    return {
        "dc_v": 1.2, "cside_f": 1.1e-12, "amplitude_v": 0.54, "tau_s": 0.6e-9, "slope_hz_per_v": -2.6e8,
        "cinj_f": 20e-15,
        "tuning": {"inductance_h": truth.inductance_h, "band_capacitance_f": truth.band_capacitance_f[0],
                   "curve_v": list(volts), "curve_f": list(farads), "levels": LEVELS},
        "load": {"fast_f": 44e-15, "slow_f": 11e-15, "slow_ohm": 290e3},
    }


def test_library_composes_the_model_frequency_from_the_lines(tmp_path):
    truth = model_tuning()
    codes = [0, 63, 64, 479, 511, 512, 1023]
    blocks = []
    for code in codes:
        levels = settle.dac_lines(LEVELS, code)
        sources = "\n".join(f"v{code}_{line} ctrl{line}_{code} 0 {level!r}" for line, level in enumerate(levels))
        ctrl = " ".join(f"{net}_{code}" for net in ngrun.bus("ctrl", 16))
        blocks.append(f"{sources}\nx{code} tp{code} tn{code} {ctrl} ip{code} in{code} 0 psi{code} amp{code} fdev{code} "
                      f"vdd_logic 0 phase_oscillator\nrp{code} ip{code} 0 1g\nrn{code} in{code} 0 1g\n"
                      f".ic v(psi{code})=0 v(amp{code})=0.54")
    record = " ".join(f"v(fdev{code})" for code in codes)
    deck = (f"* composed frequency\n{ngrun.header(CORNER)}{settle.phase_parameters(CORNER, fitted(truth), 0, 0, 0, 0, 0.1, '0')}"
            "vdd_logic vdd_logic 0 1.2\n" + "\n".join(blocks)
            + f"\n.control\ntran 1p 4p uic\nwrdata fdev.txt {record}\n.endc\n.end\n")
    ngrun.run(deck, tmp_path, "library")
    wave = ngrun.read_columns(tmp_path / "fdev.txt", [str(code) for code in codes])
    for code in codes:
        assert wave[str(code)][0] + 16 * CORNER.fref == pytest.approx(float(truth.frequency(0, code)), abs=2e3)


# the line load

def admittance(frequency, fast, slow, ohms):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * fast + 1j * omega * slow / (1 + 1j * omega * ohms * slow)


def band_frequencies():
    low, high = settle.LOAD_BAND
    return np.geomspace(low, high, 31)


@pytest.mark.parametrize("fast, slow, ohms", [(44e-15, 11e-15, 290e3), (9.3e-15, 183e-15, 24.7e3)])
def test_load_network_recovers_its_parts(fast, slow, ohms):
    frequency = band_frequencies()
    found = settle.load_network(frequency, admittance(frequency, fast, slow, ohms))
    assert found["fast_f"] == pytest.approx(fast, rel=0.01)
    assert found["slow_f"] == pytest.approx(slow, rel=0.01)
    assert found["slow_ohm"] == pytest.approx(ohms, rel=0.01)
    assert found["misfit"] < 0.01


def test_load_network_refuses_garbled_admittances():
    frequency = band_frequencies()
    good = admittance(frequency, 44e-15, 11e-15, 290e3)
    with pytest.raises(MeasureError):
        settle.load_network(frequency, -good)
    bad = good.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        settle.load_network(frequency, bad)
    with pytest.raises(MeasureError):
        settle.load_network(frequency[:5], good[:5])
    with pytest.raises(MeasureError):
        settle.load_network(frequency[::-1], good)
    # a plain capacitor has no slow part to fit
    with pytest.raises(MeasureError):
        settle.load_network(frequency, 2j * np.pi * frequency * 50e-15)


STAND_IN = """.subckt capbank tank_p tank_n b2 b1 b0 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vdd vdd_logic gnd
Cfast c15 gnd 40f
Rslow c15 slow 300k
Cslow slow gnd 12f
Rp tank_p vdd 10k
Rn tank_n vdd 10k
.ends
"""
STAND_IN_HEAD = ".param vdd=1.5\n.param vdd_logic=1.2\n"


def test_line_load_reads_a_stand_in_bank(tmp_path):
    found = settle.line_load(CORNER, tmp_path, 3, LEVELS, cells=STAND_IN, head=STAND_IN_HEAD)
    assert found["level_v"] == pytest.approx(0.5 * (OFF + ON))
    assert found["fast_f"] == pytest.approx(40e-15, rel=0.01)
    assert found["slow_f"] == pytest.approx(12e-15, rel=0.01)
    assert found["slow_ohm"] == pytest.approx(300e3, rel=0.01)


def test_read_load_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        settle.read_load(tmp_path)
    (tmp_path / "load.txt").write_text("1e6 -1e-9\n2e6 -2e-9\n")
    with pytest.raises(MeasureError):
        settle.read_load(tmp_path)
    (tmp_path / "load.txt").write_text("1e6 -1e-9 -3e-7\n2e6 -2e-9 oops\n")
    with pytest.raises(MeasureError):
        settle.read_load(tmp_path)


# presets

def test_line_presets_follow_the_dac_levels():
    code = 512 + 64 + 5
    levels = settle.dac_lines(LEVELS, code)
    assert levels == pytest.approx(list(line_levels(code, OFF, ON, FINE)))
    assert levels[0] == ON and levels[14] == ON and levels[8] == OFF and levels[15] == FINE[5]
    lines = settle.load_levels(LEVELS, code).splitlines()
    assert len(lines) == 16
    assert lines[15] == f".ic v(xosc.xg15.slow)={FINE[5]:.5f}"
