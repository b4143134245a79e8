import numpy as np
import pytest

from benches import osc
from measure.edges import MeasureError, crossings
from measure.oscillation import check_start

KICK = osc.START_KICK


def kicked(growth_rate, stop=6e-9, step=4e-12, frequency=5e9):
    """A tank at rest with 1e-10 V of numerical wiggle, then a swing from 0.1 V after the kick."""
    time = np.arange(0.0, stop, step)
    start = KICK[0] + KICK[2]
    swing = np.minimum(0.5, 0.1 * np.exp(growth_rate * (time - start)))
    value = np.where(time < start, 1e-10 * np.sin(2 * np.pi * 60e9 * time),
                     swing * np.sin(2 * np.pi * frequency * (time - start)))
    return time, value, crossings(time, value, 0.0, "rise")


def test_growth_counts_from_the_first_cycle_after_the_kick():
    time, value, edges = kicked(1e9)
    peaks = osc.kicked_peaks(time, value, edges, KICK)
    # the first cycle after the kick starts at about 0.1 V and the swing ends at 0.5 V
    assert 0.1 < peaks[0] < 0.15
    assert 3.3 < peaks.max() / peaks[0] < 5.0
    assert check_start(peaks, osc.LEAST_GROWTH, osc.DECAY_LIMIT) == pytest.approx(0.5, rel=0.01)


def test_a_tank_that_does_not_grow_fails():
    # the wiggle before the kick would have made this pass
    time, value, edges = kicked(0.0)
    assert edges[0] < KICK[0]
    with pytest.raises(MeasureError):
        check_start(osc.kicked_peaks(time, value, edges, KICK), osc.LEAST_GROWTH, osc.DECAY_LIMIT)


def test_a_decaying_tank_fails():
    time, value, edges = kicked(-0.2e9)
    with pytest.raises(MeasureError):
        check_start(osc.kicked_peaks(time, value, edges, KICK), 0.0, osc.DECAY_LIMIT)
