import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
import ngrun  # noqa: E402

PS = 1e-12
CORNER = ngrun.CORNERS["tt"]


# trim choice

def test_trim_puts_the_flop_zero_at_zero_angle():
    delays = np.arange(16) * 1.2 * PS
    trim, leads = drift.cold_start_trim(0.0, 6.1 * PS, delays, 2)
    assert trim == 0
    assert leads[2] == pytest.approx(6.1 * PS)
    assert leads[0] == pytest.approx(3.7 * PS)
    assert drift.cold_start_trim(0.0, -6.1 * PS, delays, 2)[0] == 7
    # the flop's zero sits at angle less lead
    assert drift.cold_start_trim(-16.2 * PS, -6.2 * PS, delays, 9)[0] == 1
    assert drift.cold_start_trim(16.2 * PS, -6.2 * PS, delays, 0)[0] == 15


def test_trim_takes_the_nearest_either_side():
    delays = np.array([0.0, 1.0, 3.0, 4.0]) * PS
    assert drift.cold_start_trim(0.0, -2.3 * PS, delays, 0)[0] == 2
    assert drift.cold_start_trim(0.0, -1.8 * PS, delays, 0)[0] == 1
    assert drift.cold_start_trim(0.0, 2.3 * PS, delays, 3)[0] == 1
    assert drift.cold_start_trim(1.0 * PS, -1.2 * PS, delays, 0)[0] == 2


@pytest.mark.parametrize("angle, lead, delays, held", [
    (0.0, float("nan"), [0.0, 1e-12], 0),
    (float("inf"), 1e-12, [0.0, 1e-12], 0),
    (0.0, 1e-12, [], 0),
    (0.0, 1e-12, [0.0, float("inf")], 0),
    (0.0, 1e-12, [0.0, 1e-12], 2),
])
def test_trim_refuses_garbled_input(angle, lead, delays, held):
    with pytest.raises(ValueError):
        drift.cold_start_trim(angle, lead, delays, held)


# zero-detuning search

def fake_oscillator(monkeypatch, slope_hz, zero_code, ran):
    target = 16 * CORNER.fref

    def frequency(corner, folder, band, code):
        ran.append(code)
        return target + slope_hz * (zero_code - code)

    monkeypatch.setattr(drift, "frequency", frequency)


@pytest.mark.parametrize("zero_code", [287, 470, 390])
def test_search_finds_the_code_of_16_fref(monkeypatch, tmp_path, zero_code):
    ran = []
    fake_oscillator(monkeypatch, 0.28e6, zero_code, ran)
    code, offset = drift.zero_detuning(CORNER, tmp_path, 3, 373)
    assert code == zero_code
    assert abs(offset) < 0.3e6
    assert len(ran) <= 4


def test_search_without_a_code_near_16_fref_fails(monkeypatch, tmp_path):
    ran = []
    fake_oscillator(monkeypatch, 0.28e6, 1500, ran)
    with pytest.raises(ngrun.SimulationError):
        drift.zero_detuning(CORNER, tmp_path, 3, 373)
