import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import settle  # noqa: E402
from measure.edges import MeasureError  # noqa: E402


def relaxing_tank(slope, f0=5e9, settled=0.54, start=0.42, tau=0.6e-9, stop=5e-9, step=1e-12):
    time = np.arange(0, stop, step)
    amplitude = settled + (start - settled) * np.exp(-time / tau)
    frequency = f0 + slope * (amplitude - settled)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    return time, amplitude * np.sin(phase)


@pytest.mark.parametrize("slope", [-250e6, 400e6])
def test_relaxation_known_answer(slope):
    time, wave = relaxing_tank(slope)
    found = settle.relaxation(time, wave)
    assert found["f_hz"] == pytest.approx(5e9, rel=2e-5)
    assert found["amplitude_v"] == pytest.approx(0.54, rel=2e-3)
    assert found["tau_s"] == pytest.approx(0.6e-9, rel=0.05)
    assert found["slope_hz_per_v"] == pytest.approx(slope, rel=0.05)


def test_relaxation_from_above():
    time, wave = relaxing_tank(-250e6, start=0.62)
    found = settle.relaxation(time, wave)
    assert found["slope_hz_per_v"] == pytest.approx(-250e6, rel=0.05)


def test_relaxation_refuses_short_or_garbled_records():
    time, wave = relaxing_tank(-250e6, stop=1e-9)
    with pytest.raises(MeasureError):
        settle.relaxation(time, wave)
    time, wave = relaxing_tank(-250e6)
    wave[100] = np.nan
    with pytest.raises((MeasureError, ValueError)):
        settle.relaxation(time, wave)
    # a steady tank gives no slope
    steady = 0.54 * np.sin(2 * np.pi * 5e9 * time)
    with pytest.raises(MeasureError):
        settle.relaxation(time, steady)


def test_trim_choice_nearest_in_both_orders():
    period = 200e-12
    best, error, _ = settle.trim_choice([300e-12, 308e-12, 311e-12], 310e-12, period)
    assert (best, error) == (2, pytest.approx(1e-12))
    best, error, _ = settle.trim_choice([311e-12, 308e-12, 300e-12], 310e-12, period)
    assert (best, error) == (0, pytest.approx(1e-12))
    best, error, _ = settle.trim_choice([307e-12, 312.5e-12], 310e-12, period)
    assert (best, error) == (1, pytest.approx(2.5e-12))


def test_trim_choice_wraps_one_output_period():
    best, error, errors = settle.trim_choice([100e-12, 505e-12], 310e-12, 200e-12)
    assert best == 1 and error == pytest.approx(-5e-12)
    assert errors[0] == pytest.approx(-10e-12)


def test_frequency_curve_keeps_the_band_in_code_order():
    runs = {(3, 512): {"code": 512, "f_hz": 5.0e9}, (3, 384): {"code": 384, "f_hz": 5.04e9},
            (4, 512): {"code": 512, "f_hz": 4.9e9}}
    assert settle.frequency_curve(runs, 3) == [(384, 5.04e9), (512, 5.0e9)]


class Corner:
    fref = 312.5e6


def fake_runs(curve, calls):
    def runs(band, code):
        calls.append((band, code))
        return {"band": band, "code": code, "f_hz": curve(band, code)}
    return runs


def steep_segments(band, code):
    """Falls with the code, steeply in the middle of each 64-code segment and flat at its ends."""
    segment, inside = divmod(code, 64)
    return 5.35e9 - 0.1e9 * band - 0.5e6 * (16 * segment + 16 / (1 + np.exp(-(inside - 32) / 3)))


def test_code_search_lands_within_tolerance_on_uneven_slopes():
    calls = []
    code, gain = settle.code_search(Corner, 3, fake_runs(steep_segments, calls))
    target = 16 * Corner.fref
    assert gain < 0
    # the search may stop on a bracket of four codes
    neighbours = [abs(steep_segments(3, c) - target) for c in (code - 4, code, code + 4)]
    assert abs(steep_segments(3, code) - target) <= max(settle.F_TOLERANCE, min(neighbours) + 1)
    assert len(calls) <= 10


def test_code_search_refuses_a_band_that_misses_16_fref():
    with pytest.raises(MeasureError):
        settle.code_search(Corner, 0, fake_runs(lambda band, code: 6e9 - 1e5 * code, []))


def test_band_search_takes_the_nearest_band_in_both_directions():
    for offset, expected in ((-60e6, 2), (60e6, 4)):
        band = settle.band_search(Corner, fake_runs(lambda band, code: 5.3e9 - 0.1e9 * band + offset, []))
        assert band == expected


def test_straps_follow_the_bits_most_significant_first():
    nets, lines = settle.straps("cal_code", 0b1000000001, 10, 1.2)
    assert nets.split()[0] == "cal_code9" and nets.split()[-1] == "cal_code0"
    levels = [line.split(" ", 3)[3] for line in lines.splitlines()]
    assert levels == ["pwl(0 0 2n 1.2)"] + ["0"] * 8 + ["pwl(0 0 2n 1.2)"]


def test_pace_puts_a_corner_every_step():
    line = settle.pace().splitlines()[0]
    values = line[line.index("(") + 1:line.index(")")].split()
    times = np.array([float(value) for value in values[0::2]])
    assert np.allclose(np.diff(times), settle.PACE_STEP)
    assert times[-1] == pytest.approx(settle.PACE_UNTIL)
