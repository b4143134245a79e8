import numpy as np
import pytest

from measure.injection import fold_lead

PERIOD = 200e-12


def test_lead_near_zero_stays_in_its_slot():
    folded, slot = fold_lead([1e-12, -2e-12, 3e-12], PERIOD)
    assert slot == 0
    assert np.allclose(folded, [1e-12, -2e-12, 3e-12])


def test_a_whole_output_period_is_one_slot():
    folded, slot = fold_lead([PERIOD + 2e-12, PERIOD - 1e-12], PERIOD)
    assert slot == 1
    assert np.allclose(folded, [2e-12, -1e-12])


def test_negative_leads_fold_down():
    # the slow corner's lead on the provisional holds: div_i one output period late
    folded, slot = fold_lead(np.full(16, -201.87e-12), PERIOD)
    assert slot == -1
    assert folded.mean() == pytest.approx(-1.87e-12)

    folded, slot = fold_lead([-2 * PERIOD - 3e-12], PERIOD)
    assert slot == -2
    assert folded[0] == pytest.approx(-3e-12)


def test_exactly_half_a_period_goes_to_the_slot_above():
    folded, slot = fold_lead([PERIOD / 2], PERIOD)
    assert slot == 1
    assert folded[0] == pytest.approx(-PERIOD / 2)

    folded, slot = fold_lead([-PERIOD / 2], PERIOD)
    assert slot == 0
    assert folded[0] == pytest.approx(-PERIOD / 2)


def test_the_slot_comes_from_the_mean():
    # one cycle past half a period does not move the others
    folded, slot = fold_lead([90e-12, 95e-12, 110e-12], PERIOD)
    assert slot == 0
    assert np.allclose(folded, [90e-12, 95e-12, 110e-12])


def test_a_given_slot_is_used_as_given():
    folded, slot = fold_lead([-5e-12, 4e-12], PERIOD, slot=-1)
    assert slot == -1
    assert np.allclose(folded, [PERIOD - 5e-12, PERIOD + 4e-12])

    folded, slot = fold_lead([PERIOD + 1e-12], PERIOD, slot=np.int64(1))
    assert slot == 1 and isinstance(slot, int)
    assert folded[0] == pytest.approx(1e-12)


@pytest.mark.parametrize("leads, period, slot", [
    ([], PERIOD, None),
    ([np.nan], PERIOD, None),
    ([[1e-12]], PERIOD, None),
    ([1e-12], 0.0, None),
    ([1e-12], -PERIOD, None),
    ([1e-12], PERIOD, 0.5),
    ([1e-12], PERIOD, True),
])
def test_refuses_empty_or_garbled_input(leads, period, slot):
    with pytest.raises(ValueError):
        fold_lead(leads, period, slot)
