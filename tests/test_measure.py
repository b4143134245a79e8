import numpy as np
import pytest

from measure.edges import MeasureError, crossings, frequency_error_ppm, phase_error
from measure.power import average_power_mw


def square(freq, stop, delay=0.0, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, np.where(np.sin(2 * np.pi * freq * (time - delay)) > 0, 1.2, 0.0)


def test_crossings_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_error_known_offset():
    fref = 312.5e6
    ref = np.arange(100) / fref
    out = np.arange(1600) / (16 * fref * (1 + 50e-6))
    assert frequency_error_ppm(out, ref, 16) == pytest.approx(50.0, abs=0.5)
    slow = np.arange(1600) / (16 * fref * (1 - 50e-6))
    assert frequency_error_ppm(slow, ref, 16) == pytest.approx(-50.0, abs=0.5)


def test_frequency_error_catches_a_wrong_ratio():
    fref = 312.5e6
    ref = np.arange(100) / fref
    out = np.arange(800) / (8 * fref)
    assert frequency_error_ppm(out, ref, 16) == pytest.approx(-0.5e6, rel=1e-3)


def test_frequency_error_needs_enough_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(100) * 1e-10, np.arange(10) * 3.2e-9, 16)
    with pytest.raises(MeasureError):
        frequency_error_ppm([], np.arange(100) * 3.2e-9, 16)


def test_phase_error_sign_and_wrap():
    period = 3.2e-9
    ref = np.arange(10) * period
    assert phase_error(ref - 5e-12, ref, period) == pytest.approx(np.full(10, 5e-12))
    assert phase_error(ref + 5e-12, ref, period) == pytest.approx(np.full(10, -5e-12))
    with pytest.raises(MeasureError):
        phase_error([], ref, period)


def test_average_power_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    amps = np.where(time < 5e-9, 2e-3, 4e-3)
    assert average_power_mw(time, 1.5, amps, 0, 10e-9) == pytest.approx(4.5, rel=1e-2)
    assert average_power_mw(time, 1.5, amps, 6e-9, 10e-9) == pytest.approx(6.0, rel=1e-3)


def test_average_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        average_power_mw(time, 1.5, np.ones(11), 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        average_power_mw(time, 1.5, np.ones(11), 5e-9, 5e-9)
