import numpy as np
import pytest

from measure.edges import MeasureError
from measure.timing import chain_delay, fundamental, trim_choice, troughs, window_delays

FIN = 5.0e9
PHASE = 0.3


def tank(stop=4e-9, step=4e-12, dip=0.0):
    """tank_p and tank_n around 1.5 V, 0.27 V a side, with an optional pulse dip at each tank_p trough."""
    time = np.arange(0.0, stop, step)
    tank_p = 1.5 + 0.27 * np.sin(2 * np.pi * FIN * time + PHASE)
    tank_n = 1.5 - 0.27 * np.sin(2 * np.pi * FIN * time + PHASE)
    if dip:
        offset = (time - trough_p(0)) % (1 / FIN)
        offset = np.minimum(offset, 1 / FIN - offset)
        tank_p -= dip * np.exp(-0.5 * (offset / 25e-12) ** 2)
    return time, tank_p, tank_n


def trough_p(k):
    return ((1.5 * np.pi - PHASE) / (2 * np.pi) + k) / FIN


def test_troughs_of_a_known_sine():
    time, tank_p, tank_n = tank()
    found = troughs(time, tank_p - tank_n, FIN, 1e-9, 4e-9)
    expect = trough_p(np.arange(5, 20))
    assert found == pytest.approx(expect, abs=0.05e-12)


def test_troughs_are_not_the_positive_peaks():
    # the positive peaks of v(tank_p) - v(tank_n) sit half an output cycle away
    time, tank_p, tank_n = tank()
    found = troughs(time, tank_p - tank_n, FIN, 1e-9, 4e-9)
    peaks = trough_p(np.arange(5, 20)) - 0.5 / FIN
    assert np.all(np.abs(found - peaks) > 90e-12)
    inverted = troughs(time, tank_n - tank_p, FIN, 1e-9, 4e-9)
    assert inverted == pytest.approx(peaks, abs=0.05e-12)


def test_troughs_ignore_the_pulse_dip_and_harmonics():
    time, tank_p, tank_n = tank(dip=0.06)
    tank_p = tank_p + 0.03 * np.sin(4 * np.pi * FIN * time)
    found = troughs(time, tank_p - tank_n, FIN, 1e-9, 4e-9)
    assert found == pytest.approx(trough_p(np.arange(5, 20)), abs=0.05e-12)


def test_fundamental_amplitude_and_sign():
    time, tank_p, tank_n = tank()
    amplitude = fundamental(time, tank_p - tank_n, FIN, 1e-9, 4e-9)
    assert abs(amplitude) == pytest.approx(0.54, rel=1e-3)
    # sin(wt + phase) is cos(wt + phase - pi/2)
    assert np.angle(amplitude) == pytest.approx(PHASE - np.pi / 2, abs=1e-3)


def test_troughs_refuse_garbled_input():
    time, tank_p, tank_n = tank()
    with pytest.raises(MeasureError):
        troughs(time, (tank_p - tank_n)[:-1], FIN, 1e-9, 4e-9)
    broken = tank_p.copy()
    broken[300] = np.nan
    with pytest.raises(MeasureError):
        troughs(time, broken, FIN, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        troughs(time, tank_p, FIN, 3.9e-9, 4e-9)
    with pytest.raises(MeasureError):
        troughs(time, tank_p, FIN, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        troughs(time, tank_p, 0.0, 1e-9, 4e-9)
    # a tone far from the tank frequency is not a tank
    with pytest.raises(MeasureError):
        troughs(time, np.sin(2 * np.pi * 1.3e9 * time), FIN, 1e-9, 4e-9)
    with pytest.raises(MeasureError):
        troughs(time[::-1], tank_p, FIN, 1e-9, 4e-9)


def divider_chain():
    """Edges of a x16 chain with known stage delays, from the troughs of tank_p."""
    origin = trough_p(np.arange(0, 64))
    buffer = origin + 42e-12
    first = buffer[::2] + 55e-12
    second = first[::2] + 60e-12
    convert = second + 90e-12
    final = convert[::4] + 48e-12
    return [origin, buffer, first, second, convert, final]


def test_chain_delay_from_the_trough():
    stages = divider_chain()
    total, parts = chain_delay(stages, stages[-1][-1])
    assert parts == pytest.approx([42e-12, 55e-12, 60e-12, 90e-12, 48e-12], abs=1e-15)
    assert total == pytest.approx(295e-12, abs=1e-15)


def test_chain_delay_from_the_wrong_extreme_differs():
    stages = divider_chain()
    stages[0] = stages[0] - 0.5 / FIN
    total, parts = chain_delay(stages, stages[-1][-1])
    assert total == pytest.approx(395e-12, abs=1e-15)
    assert parts[0] == pytest.approx(142e-12, abs=1e-15)


def test_chain_delay_picks_the_latest_cause_in_either_order():
    late, early = 1.0e-9, 0.8e-9
    total, _ = chain_delay([[early, late], [1.05e-9]], 1.05e-9)
    assert total == pytest.approx(50e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        chain_delay([[late, early], [1.05e-9]], 1.05e-9)


def test_chain_delay_refuses_missing_edges():
    with pytest.raises(MeasureError):
        chain_delay([[2e-9], [1e-9]], 1e-9)
    with pytest.raises(MeasureError):
        chain_delay([[1e-9]], 1e-9)
    with pytest.raises(MeasureError):
        chain_delay([[np.nan, 0.5e-9], [1e-9]], 1e-9)
    with pytest.raises(MeasureError):
        chain_delay([[], [1e-9]], 1e-9)


def test_window_delays_tie_each_edge_to_its_window():
    period = 3.2e-9
    causes = 10e-9 + period * np.arange(32) + 0.15e-9
    # one effect every 8 causes, with a delay that grows by 2 ps a window
    effects = causes[3::8] + 450e-12 + 2e-12 * np.arange(4)
    starts = 10e-9 + 0.75 * period + 8 * period * np.arange(4) - 8 * period + 3 * period
    delays = window_delays(causes, effects, starts, 8 * period)
    assert delays == pytest.approx(450e-12 + 2e-12 * np.arange(4), abs=1e-16)


def test_window_delays_refuse_an_empty_window_and_bad_input():
    causes = np.array([1e-9, 2e-9, 3e-9])
    effects = np.array([1.4e-9])
    with pytest.raises(MeasureError):
        window_delays(causes, effects, [0.5e-9, 1.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        window_delays(causes, [], [0.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        window_delays(causes[::-1], effects, [0.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        window_delays(causes, [np.nan], [0.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        window_delays(causes, effects, [0.5e-9], 0.0)


def test_trim_choice_nearest_zero_and_largest_step_in_either_order():
    errors = np.array([-9.0, -6.5, -4.0, -1.5, 1.2, 3.0])
    code, error, step = trim_choice(errors)
    assert (code, error, step) == (4, 1.2, pytest.approx(2.7))
    code, error, step = trim_choice(-errors[::-1])
    assert (code, error, step) == (1, -1.2, pytest.approx(2.7))
    # a step of the other sign is still a step
    assert trim_choice([0.5, -3.5, -1.0])[2] == pytest.approx(4.0)


def test_trim_choice_refuses_garbled_input():
    with pytest.raises(MeasureError):
        trim_choice([1.0])
    with pytest.raises(MeasureError):
        trim_choice([1.0, np.nan])
    with pytest.raises(MeasureError):
        trim_choice([[1.0, 2.0]])
