import numpy as np
import pytest

from measure.harmonic import centroid, flip_point, harmonic, mean, width

F = 312.5e6


def pulse_train(amplitude, pulse_width, delay, periods=3, points=20000):
    time = np.linspace(0, periods / F, points * periods + 1)
    phase = np.mod(time - delay, 1 / F)
    return time, np.where(phase < pulse_width, amplitude, 0.0)


def test_harmonic_of_rectangular_pulses():
    time, current = pulse_train(6e-3, 100e-12, 0.5e-9)
    expected = 2 * 6e-3 * 100e-12 * F * np.sinc(16 * F * 100e-12)
    assert abs(harmonic(time, current, F, 16, periods=2)) == pytest.approx(expected, rel=2e-3)


def test_harmonic_amplitude_and_sign_of_a_sine():
    time = np.linspace(0, 2 / F, 40001)
    value = 0.5 * np.cos(2 * np.pi * 16 * F * time)
    assert harmonic(time, value, F, 16, periods=2) == pytest.approx(0.5, abs=1e-4)
    assert harmonic(time, -value, F, 16, periods=2) == pytest.approx(-0.5, abs=1e-4)
    assert abs(harmonic(time, value, F, 15, periods=2)) < 1e-4


def test_mean_of_pulse_train():
    time, current = pulse_train(12e-3, 100e-12, 0.3e-9)
    assert mean(time, current, F, 2) == pytest.approx(12e-3 * 100e-12 * F, rel=2e-3)


def test_centroid_and_width_find_the_pulse():
    time, current = pulse_train(1.0, 100e-12, 0.5e-9, periods=1)
    assert centroid(time, current, 0, time[-1]) == pytest.approx(0.55e-9, abs=0.5e-12)
    assert width(time, current, 0.5, 0, time[-1]) == pytest.approx(100e-12, abs=0.5e-12)


@pytest.mark.parametrize("decisions, expected", [
    ([0, 0, 0, 1, 1], 0.5),
    ([1, 1, 1, 0, 0], 0.5),
    ([0, 1, 0, 1, 1], -0.5),
])
def test_flip_point_in_both_directions(decisions, expected):
    assert flip_point([-2, -1, 0, 1, 2], decisions) == pytest.approx(expected)


def test_flip_point_ignores_sweep_order():
    assert flip_point([2, 1, 0, -1, -2], [1, 1, 1, 0, 0]) == pytest.approx(-0.5)
    assert flip_point([1, -2, 2, 0, -1], [0, 0, 1, 1, 0]) == pytest.approx(0.5)


@pytest.mark.parametrize("skews, decisions", [
    ([0, 1, 2], [0, 0, 0]),
    ([0, 1, 2], [0, 0.5, 1]),
    ([0, 1], [0, 1, 1]),
    ([0, np.nan, 2], [0, 1, 1]),
    ([0, 0, 2], [0, 1, 1]),
])
def test_flip_point_rejects_bad_sweeps(skews, decisions):
    with pytest.raises(ValueError):
        flip_point(skews, decisions)


def test_harmonic_rejects_short_or_garbled_records():
    time = np.linspace(0, 0.5 / F, 100)
    with pytest.raises(ValueError):
        harmonic(time, np.zeros_like(time), F, 16)
    time = np.linspace(0, 2 / F, 100)
    garbled = np.zeros_like(time)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        harmonic(time, garbled, F, 16)
    with pytest.raises(ValueError):
        harmonic(time[::-1], np.zeros_like(time), F, 16)
    with pytest.raises(ValueError):
        harmonic(time, np.zeros(99), F, 16)
    with pytest.raises(ValueError):
        harmonic(time[[0, 1, 3, 2] + list(range(4, 100))], np.zeros_like(time), F, 1)


def test_centroid_rejects_empty_pulse():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        centroid(time, np.zeros_like(time), 0, 1e-9)


def test_harmonic_phase_follows_a_delay():
    time = np.linspace(0, 2 / F, 40001)
    delay = 20e-12
    value = 0.5 * np.cos(2 * np.pi * 16 * F * (time - delay))
    expected = 0.5 * np.exp(-2j * np.pi * 16 * F * delay)
    assert harmonic(time, value, F, 16, periods=2) == pytest.approx(expected, abs=1e-4)
    assert harmonic(time, 0.5 * np.sin(2 * np.pi * 16 * F * time), F, 16, periods=2) == pytest.approx(-0.5j, abs=1e-4)


def test_harmonic_and_mean_read_the_last_periods():
    time = np.linspace(0, 4 / F, 80001)
    amplitude = np.where(time < 2 / F, 1.0, 0.25)
    value = amplitude * (1 + np.cos(2 * np.pi * 16 * F * time))
    assert harmonic(time, value, F, 16, periods=2) == pytest.approx(0.25, abs=1e-3)
    assert mean(time, value, F, 2) == pytest.approx(0.25, abs=1e-3)
    assert mean(time, value, F, 4) == pytest.approx(0.625, abs=1e-3)


def test_width_and_centroid_of_a_late_narrow_pulse():
    time = np.linspace(0, 2e-9, 20001)
    value = np.where((time >= 1.2e-9) & (time < 1.25e-9), 1.0, 0.0) + np.where(time < 0.1e-9, 1.0, 0.0)
    assert width(time, value, 0.5, 0.5e-9, 2e-9) == pytest.approx(50e-12, abs=0.3e-12)
    assert centroid(time, value, 0.5e-9, 2e-9) == pytest.approx(1.225e-9, abs=0.3e-12)
    assert centroid(time, -value, 0.5e-9, 2e-9) == pytest.approx(1.225e-9, abs=0.3e-12)
    with pytest.raises(ValueError):
        width(time, value, 0.5, 1.3e-9, 2e-9)
    with pytest.raises(ValueError):
        centroid(time, value, 1.5e-9, 3e-9)


def test_flip_point_takes_the_span_from_first_to_last_change():
    skews = np.arange(8) * 0.25
    assert flip_point(skews, [0, 0, 1, 0, 0, 1, 1, 1]) == pytest.approx((0.25 + 1.25) / 2)
    assert flip_point(skews * 2, [0, 0, 1, 0, 0, 1, 1, 1]) == pytest.approx(0.25 + 1.25)


def test_flip_point_checks_the_direction_when_asked():
    assert flip_point([-1, 0, 1, 2], [0, 0, 1, 1], rising=True) == pytest.approx(0.5)
    assert flip_point([-1, 0, 1, 2], [1, 1, 0, 0], rising=False) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        flip_point([-1, 0, 1, 2], [1, 1, 0, 0], rising=True)
    with pytest.raises(ValueError):
        flip_point([-1, 0, 1, 2], [0, 0, 1, 1], rising=False)
