import numpy as np
import pytest

from measure.bus import code_at
from measure.edges import MeasureError

TIME = np.array([0.0, 1.0, 2.0, 3.0])


def level(bits_over_time):
    return np.array(bits_over_time, dtype=float) * 1.2


def test_code_reads_most_significant_bit_first():
    bits = [level([1, 1, 0, 0]), level([0, 0, 1, 1]), level([0, 0, 0, 1])]
    assert code_at(TIME, bits, 0.5, 0.6) == 4
    assert code_at(TIME, bits, 2.0, 0.6) == 2
    assert code_at(TIME, bits, 3.0, 0.6) == 3


def test_code_rejects_a_bit_in_transition():
    bits = [level([0, 1, 1, 1])]
    with pytest.raises(MeasureError):
        code_at(TIME, bits, 0.5, 0.6)


def test_code_rejects_time_outside_the_run_and_garbled_input():
    bits = [level([1, 1, 1, 1])]
    with pytest.raises(MeasureError):
        code_at(TIME, bits, 4.0, 0.6)
    with pytest.raises(MeasureError):
        code_at(TIME, [np.array([1.2, np.nan, 1.2, 1.2])], 1.0, 0.6)
    with pytest.raises(MeasureError):
        code_at(TIME, [], 1.0, 0.6)
