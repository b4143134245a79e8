import json
from pathlib import Path

import numpy as np
import pytest

from measure.injection import harmonic_centre

CASE = json.loads((Path(__file__).parent / "cases/injection_pulses.json").read_text())
F = CASE["reference_hz"]
ORDER = CASE["order"]
T0 = 1 / (ORDER * F)


def pulses(centre, sign=1.0):
    points = CASE["points_per_period"] * CASE["periods"]
    time = np.linspace(0, CASE["periods"] / F, points + 1)
    offset = np.mod(time - centre + 0.5 / F, 1 / F) - 0.5 / F
    return time, sign * CASE["amplitude_a"] * np.exp(-0.5 * (offset / CASE["sigma_s"]) ** 2)


def test_single_pulse_centre():
    centre = CASE["centre_s"]
    time, current = pulses(centre)
    assert harmonic_centre(time, current, F, ORDER, centre + 40e-12, periods=2) == pytest.approx(centre, abs=0.2e-12)


def test_nearest_output_cycle_is_taken():
    centre = CASE["centre_s"]
    time, current = pulses(centre)
    found = harmonic_centre(time, current, F, ORDER, centre + 1.2 * T0, periods=2)
    assert found == pytest.approx(centre + T0, abs=0.2e-12)


def test_differential_pair_acts_at_the_first_pulse():
    centre = CASE["centre_s"]
    time, sink_p = pulses(centre)
    _, sink_n = pulses(centre + T0 / 2)
    found = harmonic_centre(time, (sink_p - sink_n) / 2, F, ORDER, centre, periods=2)
    assert found == pytest.approx(centre, abs=0.2e-12)


def test_unequal_pulses_pull_the_centre_to_the_larger():
    centre = CASE["centre_s"]
    time, sink_p = pulses(centre)
    _, sink_n = pulses(centre + T0 / 2 + 20e-12)
    early = harmonic_centre(time, (2 * sink_p - sink_n) / 2, F, ORDER, centre, periods=2)
    late = harmonic_centre(time, (sink_p - 2 * sink_n) / 2, F, ORDER, centre, periods=2)
    assert centre < early < centre + 10e-12 < late < centre + 20e-12


def test_inverted_current_moves_half_a_cycle():
    centre = CASE["centre_s"]
    time, current = pulses(centre, sign=-1.0)
    found = harmonic_centre(time, current, F, ORDER, centre + 0.4 * T0, periods=2)
    assert found == pytest.approx(centre + T0 / 2, abs=0.2e-12)


@pytest.mark.parametrize("time, values", [
    (np.array([]), np.array([])),
    (np.linspace(0, 3 / F, 100), np.full(99, 1e-3)),
    (np.linspace(0, 3 / F, 100), np.where(np.arange(100) == 7, np.nan, 1e-3)),
])
def test_missing_or_garbled_input_fails(time, values):
    with pytest.raises(ValueError):
        harmonic_centre(time, values, F, ORDER, 1e-9, periods=2)


def test_current_without_the_harmonic_fails():
    time = np.linspace(0, 3 / F, 30001)
    with pytest.raises(ValueError):
        harmonic_centre(time, np.zeros_like(time), F, ORDER, 1e-9, periods=2)
