import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from measure.spur import reference_spurs, worst_spur

CASE = json.loads((Path(__file__).parent / "cases/spur_tones.json").read_text())
F = CASE["reference_hz"]
ORDER = CASE["order"]
PERIODS = CASE["periods"]


def carrier(phase_index=0.0, am_index=0.0, offset=0.3e-9):
    time = np.linspace(offset, offset + PERIODS / F, CASE["points_per_period"] * PERIODS + 1)
    wobble = 2 * np.pi * F * time
    value = (1 + am_index * np.cos(wobble)) * np.cos(ORDER * wobble + phase_index * np.sin(wobble))
    return time, value


def test_phase_modulation_gives_equal_spurs_at_the_bessel_ratio():
    time, value = carrier(CASE["phase_index"])
    lower, upper = reference_spurs(time, value, F, ORDER, PERIODS)
    expected = 20 * np.log10(jv(1, CASE["phase_index"]) / jv(0, CASE["phase_index"]))
    assert expected == pytest.approx(CASE["phase_index_dbc"], abs=0.01)
    assert lower == pytest.approx(expected, abs=0.05)
    assert upper == pytest.approx(expected, abs=0.05)


def test_twice_the_modulation_is_six_db_up():
    time, value = carrier(2 * CASE["phase_index"])
    assert worst_spur(time, value, F, ORDER, PERIODS) == pytest.approx(CASE["phase_index_dbc"] + 6.02, abs=0.1)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_unequal_spurs_are_told_apart_and_the_larger_is_taken(sign):
    # AM and PM add on one side and cancel on the other: 0.015 against 0.005 of the carrier
    time, value = carrier(sign * CASE["am_pm_index"], CASE["am_index"])
    lower, upper = reference_spurs(time, value, F, ORDER, PERIODS)
    big, small = 20 * np.log10(0.015), 20 * np.log10(0.005)
    assert (upper, lower) == pytest.approx((big, small) if sign > 0 else (small, big), abs=0.2)
    assert worst_spur(time, value, F, ORDER, PERIODS) == pytest.approx(big, abs=0.2)


def test_clean_carrier_has_no_spur():
    time, value = carrier()
    assert worst_spur(time, value, F, ORDER, PERIODS) < -100


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1 / F, 1000), np.ones(1000)),
    (np.linspace(0, PERIODS / F, 1000), np.where(np.arange(1000) == 9, np.nan, 1.0)),
    (np.linspace(0, PERIODS / F, 1000), np.zeros(1000)),
])
def test_missing_short_garbled_or_silent_input_fails(time, value):
    with pytest.raises(ValueError):
        reference_spurs(time, value, F, ORDER, PERIODS)
