import numpy as np
import pytest

from measure.edges import MeasureError
from measure.phase_step import cycle_delays, edge_delays, paired_response, step_error_pct

FREF = 312.5e6
PERIOD = 1 / FREF
GRID = PERIOD / 16


def test_edge_delays_constant_lag_and_lead():
    edges = 1e-9 + np.arange(64) * GRID
    assert edge_delays(edges + 12e-12, 1e-9, GRID) == pytest.approx(np.full(64, 12e-12), abs=1e-16)
    assert edge_delays(edges - 12e-12, 1e-9, GRID) == pytest.approx(np.full(64, -12e-12), abs=1e-16)


def test_edge_delays_unwrap_past_half_a_period():
    # a slow train drifts 3 ps an edge, well past GRID / 2 after 64 edges
    drift = 3e-12 * np.arange(64)
    edges = np.arange(64) * GRID + drift
    assert edge_delays(edges, 0.0, GRID) == pytest.approx(drift, abs=1e-16)


def test_edge_delays_refuse_garbled_input():
    with pytest.raises(MeasureError):
        edge_delays([1e-9], 0.0, GRID)
    with pytest.raises(MeasureError):
        edge_delays([1e-9, np.nan, 2e-9], 0.0, GRID)
    with pytest.raises(MeasureError):
        edge_delays([2e-9, 1e-9], 0.0, GRID)
    with pytest.raises(MeasureError):
        edge_delays([1e-9, 2e-9], 0.0, 0.0)


def pulsed_train(cycles, late_in_window, early_outside):
    """Edges of 16 a cycle; inside the window they are late_in_window late, outside early."""
    ref = np.arange(cycles + 1) * PERIOD
    edges, delays = [], []
    for start in ref[:-1]:
        for n in range(16):
            share = n / 16
            delay = late_in_window if 0.3 <= share < 0.95 else early_outside
            edges.append(start + n * GRID + delay)
            delays.append(delay)
    return ref, np.array(edges), np.array(delays)


def test_cycle_delays_read_only_the_window():
    ref, edges, delays = pulsed_train(5, 7e-12, -30e-12)
    measured = edge_delays(edges, 0.0, GRID)
    assert measured == pytest.approx(delays, abs=1e-16)
    assert cycle_delays(edges, measured, ref) == pytest.approx(np.full(5, 7e-12), abs=1e-16)


def test_cycle_delays_need_edges_in_every_window():
    ref, edges, delays = pulsed_train(5, 7e-12, 0.0)
    keep = ~((edges > ref[2]) & (edges < ref[3]))
    with pytest.raises(MeasureError):
        cycle_delays(edges[keep], delays[keep], ref)
    with pytest.raises(MeasureError):
        cycle_delays(edges, delays[:-1], ref)
    with pytest.raises(MeasureError):
        cycle_delays(edges, delays, ref, window=(0.9, 0.2))


def paired_trace(step, drift, rise_share, fall_share):
    """Values a cycle with the step at cycle 5 and the step back at 12, the responses as shares."""
    cycles = np.arange(20)
    trace = 4e-12 + drift * cycles
    trace[5:12] += step * rise_share[:7]
    trace[12:19] += step * (rise_share[6] - fall_share[:7])
    return trace


def test_paired_response_known_steps_and_drift():
    step = 20e-12
    share = 1 - 0.6 ** np.arange(1, 9)
    expected = np.concatenate([[0.0], share[:7]])
    values = paired_trace(step, 0.0, share, share)
    assert paired_response(values, 5, 12, step) == pytest.approx(expected, abs=1e-9)
    # a linear drift cancels, a delay the other way reads the same against a negative step,
    # and half the step reads twice
    drifting = paired_trace(step, 0.7e-12, share, share)
    assert paired_response(drifting, 5, 12, step) == pytest.approx(expected, abs=1e-9)
    assert paired_response(-values, 5, 12, -step) == pytest.approx(expected, abs=1e-9)
    assert paired_response(values, 5, 12, step / 2) == pytest.approx(2 * expected, abs=1e-9)


def test_paired_response_averages_unequal_rise_and_fall():
    step = 20e-12
    rise = np.full(8, 1.0)
    fall = np.full(8, 0.6)
    values = paired_trace(step, 0.0, rise, fall)
    # rise reads 1 after the step, the fall 0.6 of the step back
    assert paired_response(values, 5, 12, step)[1:] == pytest.approx(np.full(7, 0.8), abs=1e-9)


def test_paired_response_refuses_short_or_garbled_input():
    with pytest.raises(MeasureError):
        paired_response(np.zeros(18), 5, 12, 1e-12)
    with pytest.raises(MeasureError):
        paired_response(np.zeros(20), 5, 12, 0.0)
    with pytest.raises(MeasureError):
        paired_response(np.zeros(20), 12, 5, 1e-12)
    values = np.zeros(20)
    values[7] = np.nan
    with pytest.raises(MeasureError):
        paired_response(values, 5, 12, 1e-12)


@pytest.mark.parametrize("first, second", [([0.0, 0.5, 1.0], [0.0, 0.3, 0.9]), ([0.0, 0.3, 0.9], [0.0, 0.5, 1.0])])
def test_step_error_largest_difference_either_order(first, second):
    assert step_error_pct(first, second) == pytest.approx(20.0)


def test_step_error_late_difference_counts():
    assert step_error_pct([0.0, 0.4, 0.8, 1.0], [0.0, 0.4, 0.8, 0.7]) == pytest.approx(30.0)


def test_step_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        step_error_pct([0.0, 1.0], [0.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        step_error_pct([0.0, np.nan], [0.0, 1.0])
    with pytest.raises(MeasureError):
        step_error_pct([0.5], [0.5])
