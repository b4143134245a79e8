import numpy as np
import pytest

from measure.injection import angle_drift, flop_zero_angle

PATTERN = np.array([2.5, -2.5, 1.0, -1.0])


def test_ramp_under_the_pattern():
    cycles = np.arange(10)
    angles = 0.3 * cycles + np.resize(PATTERN, 10)
    assert angle_drift(angles) == pytest.approx(2.7)


def test_drift_keeps_its_sign():
    angles = -0.5 * np.arange(10) + np.resize(PATTERN, 10)
    assert angle_drift(angles) == pytest.approx(-4.5)
    assert angle_drift(angles[::-1]) == pytest.approx(4.5)


def test_steady_angle_has_no_drift():
    assert angle_drift(3.0 + np.resize(PATTERN, 12)) == pytest.approx(0.0)


@pytest.mark.parametrize("angles", [[1.0, 2.0, 3.0, 4.0], [1.0, np.nan, 2.0, 3.0, 4.0, 5.0], [[1.0, 2.0]] * 6, []])
def test_short_or_garbled_record_fails(angles):
    with pytest.raises(ValueError):
        angle_drift(angles)


def test_flop_zero_takes_the_lead_off():
    assert flop_zero_angle([3e-12, 5e-12], [9e-12, 11e-12]) == pytest.approx(-6e-12)
    assert flop_zero_angle([9e-12, 11e-12], [3e-12, 5e-12]) == pytest.approx(6e-12)


@pytest.mark.parametrize("angle, lead", [([], [1e-12]), ([1e-12], []), ([np.inf], [0.0]), ([0.0], [np.nan])])
def test_flop_zero_missing_input_fails(angle, lead):
    with pytest.raises(ValueError):
        flop_zero_angle(angle, lead)
