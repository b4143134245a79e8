import numpy as np
import pytest

from measure.edges import MeasureError
from measure.settling import code_steps, settling_time

TAU = 4e-9
START = 10e-9
STOP = 100e-9


def step(rising=True, tau=TAU, size=1.2):
    time = np.linspace(0.0, STOP, 20001)
    late = np.clip(time - START, 0.0, None)
    decay = size * np.exp(-late / tau)
    value = np.where(time < START, 0.0, size - decay) if rising else np.where(time < START, size, decay)
    return time, value


@pytest.mark.parametrize("rising", [True, False])
def test_exponential_step_settles_in_tau_log_ratio(rising):
    time, value = step(rising)
    tolerance = 1.2 / 64
    assert settling_time(time, value, START, STOP, tolerance) == pytest.approx(TAU * np.log(64), rel=0.01)


def test_slower_step_takes_longer():
    time, fast = step(tau=TAU)
    _, slow = step(tau=2 * TAU)
    tolerance = 1.2 / 64
    assert settling_time(time, slow, START, STOP, tolerance) == pytest.approx(2 * settling_time(time, fast, START, STOP, tolerance), rel=0.01)


@pytest.mark.parametrize("early, late", [(0.3, -0.06), (-0.06, 0.3)])
def test_last_exit_counts_not_the_largest(early, late):
    time = np.linspace(0.0, STOP, 9001)
    value = np.zeros_like(time)
    value[(time > 20e-9) & (time < 22e-9)] = early
    value[(time > 40e-9) & (time < 45e-9)] = late
    assert settling_time(time, value, START, STOP, 0.05) == pytest.approx(45e-9 - START, abs=0.05e-9)


def test_step_inside_tolerance_settles_at_once():
    time, value = step(size=0.01)
    assert settling_time(time, value, START, STOP, 0.02) == 0.0


def test_unsettled_window_is_an_error():
    time, value = step(tau=40e-9)
    with pytest.raises(MeasureError):
        settling_time(time, value, START, STOP, 1.2 / 64)


def test_garbled_input_fails():
    time, value = step()
    with pytest.raises(MeasureError):
        settling_time(time, value[:-1], START, STOP, 0.01)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        settling_time(time, broken, START, STOP, 0.01)
    with pytest.raises(MeasureError):
        settling_time(time[::-1], value, START, STOP, 0.01)
    with pytest.raises(MeasureError):
        settling_time(time, value, START, 2 * STOP, 0.01)
    with pytest.raises(MeasureError):
        settling_time(time, value, START, STOP, 0.0)


def test_code_steps_known_answer_and_reversal():
    assert code_steps([0.0, 0.02, 0.05, 0.04]) == pytest.approx([0.02, 0.03, -0.01])


def test_code_steps_refuse_garbled_sweep():
    with pytest.raises(MeasureError):
        code_steps([0.1])
    with pytest.raises(MeasureError):
        code_steps([0.0, np.nan, 0.1])
    with pytest.raises(MeasureError):
        code_steps(np.zeros((2, 3)))
