import numpy as np
import pytest

from measure.edges import MeasureError
from measure.timing import hold_shift, swallowed_cycles

PERIOD = 200e-12
OUTPUT = 2 * PERIOD


def divided(swallows=(), stop=20e-9, offset=37e-12, pulls=()):
    """Output edges of a divide-by-2 that skips one input cycle at each swallow time.

    pulls lists (start, stop, shift): edges in that stretch come shift later."""
    edges = []
    t = offset
    pending = sorted(swallows)
    while t < stop:
        edges.append(t)
        step = OUTPUT
        if pending and t + OUTPUT > pending[0]:
            step += PERIOD
            pending.pop(0)
        t += step
    edges = np.array(edges)
    for start, end, shift in pulls:
        edges[(edges >= start) & (edges < end)] += shift
    return edges


def test_one_swallow_counts_one():
    edges = divided([6e-9])
    assert swallowed_cycles(edges, PERIOD, 2, 5e-9, 10e-9) == 1
    assert swallowed_cycles(edges, PERIOD, 2, 10e-9, 15e-9) == 0
    assert swallowed_cycles(edges, PERIOD, 2, 1e-9, 5e-9) == 0


def test_two_swallows_count_two():
    edges = divided([6e-9, 8e-9])
    assert swallowed_cycles(edges, PERIOD, 2, 5e-9, 10e-9) == 2


def test_shift_is_one_input_period_and_its_sign():
    edges = divided([6e-9])
    assert hold_shift(edges, PERIOD, 2, (2e-9, 5e-9), (8e-9, 12e-9), 1) == pytest.approx(PERIOD, abs=1e-15)
    # the same windows read the other way round move back by the period
    assert hold_shift(edges, PERIOD, 2, (8e-9, 12e-9), (2e-9, 5e-9), -1) == pytest.approx(-PERIOD, abs=1e-15)


def test_shift_keeps_a_pull_while_held():
    # a 1.3 ps pull from 5 to 12 ns shows in the held window and comes back after it
    edges = divided([6e-9], pulls=[(5e-9, 12e-9, 1.3e-12)])
    assert hold_shift(edges, PERIOD, 2, (2e-9, 5e-9), (8e-9, 12e-9), 1) == pytest.approx(PERIOD + 1.3e-12, abs=1e-15)
    assert hold_shift(edges, PERIOD, 2, (8e-9, 12e-9), (13e-9, 18e-9), 0) == pytest.approx(-1.3e-12, abs=1e-15)
    # the pull the other way reads negative
    edges = divided([6e-9], pulls=[(5e-9, 12e-9, -0.7e-12)])
    assert hold_shift(edges, PERIOD, 2, (2e-9, 5e-9), (8e-9, 12e-9), 1) == pytest.approx(PERIOD - 0.7e-12, abs=1e-15)


def test_no_swallow_reads_zero_not_a_period():
    edges = divided()
    assert swallowed_cycles(edges, PERIOD, 2, 5e-9, 10e-9) == 0
    assert hold_shift(edges, PERIOD, 2, (2e-9, 5e-9), (8e-9, 12e-9), 0) == pytest.approx(0.0, abs=1e-15)


def test_runt_and_stopped_output_fail():
    edges = divided([6e-9])
    runt = np.sort(np.append(edges, edges[20] + 90e-12))
    with pytest.raises(MeasureError):
        swallowed_cycles(runt, PERIOD, 2, 5e-9, 10e-9)
    stopped = edges[edges < 7e-9]
    with pytest.raises(MeasureError):
        swallowed_cycles(stopped, PERIOD, 2, 5e-9, 10e-9)
    with pytest.raises(MeasureError):
        swallowed_cycles(edges, PERIOD, 2, 0.0, 5e-9)


def test_garbled_edges_fail():
    edges = divided([6e-9])
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        swallowed_cycles(garbled, PERIOD, 2, 5e-9, 10e-9)
    with pytest.raises(MeasureError):
        hold_shift(edges[::-1], PERIOD, 2, (2e-9, 5e-9), (8e-9, 12e-9), 1)
    with pytest.raises(MeasureError):
        hold_shift(edges, PERIOD, 2, (2e-9, 2.5e-9), (8e-9, 12e-9), 1)
