import json
from pathlib import Path

import numpy as np
import pytest

from measure.injection import harmonic_centre, trough_offsets, wrong_decisions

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


def tank_and_sinks(trough, shift):
    """Differential pulses `shift` after a tank_p trough at `trough`, 0.27 V a side around 1.5 V."""
    time, sink_p = pulses(trough + shift)
    _, sink_n = pulses(trough + shift + T0 / 2)
    tank_p = 1.5 - 0.27 * np.cos(2 * np.pi * ORDER * F * (time - trough))
    return time, sink_p, sink_n, tank_p


@pytest.mark.parametrize("shift", [7e-12, -7e-12, 14e-12])
def test_trough_offset_has_the_sign_and_size_of_the_shift(shift):
    trough = CASE["centre_s"]
    time, sink_p, sink_n, tank_p = tank_and_sinks(trough, shift)
    stops = [2 / F, 3 / F]
    offsets = trough_offsets(time, sink_p, sink_n, tank_p, F, stops, ORDER)
    assert offsets == pytest.approx([shift, shift], abs=0.2e-12)


def test_trough_offset_follows_a_drifting_tank_period_by_period():
    trough = CASE["centre_s"]
    time, sink_p, sink_n, _ = tank_and_sinks(trough, 0.0)
    # the tank runs 2 ps a reference period ahead of the pulses
    ahead = 2e-12 * time * F
    tank_p = 1.5 - 0.27 * np.cos(2 * np.pi * ORDER * F * (time - trough + ahead))
    offsets = trough_offsets(time, sink_p, sink_n, tank_p, F, [2 / F, 3 / F], ORDER)
    assert offsets[1] - offsets[0] == pytest.approx(2e-12, abs=0.3e-12)
    assert offsets[0] == pytest.approx(3e-12, abs=0.3e-12)


def test_trough_offset_refuses_missing_input():
    time, sink_p, sink_n, tank_p = tank_and_sinks(CASE["centre_s"], 0.0)
    with pytest.raises(ValueError):
        trough_offsets(time, sink_p, sink_n, tank_p[:-1], F, [2 / F], ORDER)
    with pytest.raises(ValueError):
        trough_offsets(time, sink_p, sink_n, tank_p, F, [], ORDER)
    with pytest.raises(ValueError):
        trough_offsets(time, np.zeros_like(time), np.zeros_like(time), tank_p, F, [2 / F], ORDER)


from measure.injection import adler_lock_range  # noqa: E402

BEAT = json.loads((Path(__file__).parent / "cases/adler_beat.json").read_text())


def beat_rises(detuning, lock_range, ripple=0.0):
    """Rising crossings of a tank pulled by injection at order * fref, from Adler's equation."""
    f_inj = BEAT["order"] * BEAT["reference_hz"]
    time = np.arange(0.0, BEAT["duration_s"], BEAT["step_s"])
    psi = np.zeros_like(time)
    for k in range(1, time.size):
        psi[k] = psi[k - 1] + 2 * np.pi * (detuning - lock_range * np.sin(psi[k - 1])) * BEAT["step_s"]
    # a ripple at the reference rate, as the pulse gives within each reference period
    theta = 2 * np.pi * f_inj * time + psi + ripple * np.sin(2 * np.pi * BEAT["reference_hz"] * time)
    cycles = theta / (2 * np.pi)
    marks = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]))
    return np.interp(marks, cycles, time)


def test_adler_gives_the_lock_range_and_detuning():
    rises = beat_rises(BEAT["detuning_hz"], BEAT["lock_range_hz"], ripple=0.05)
    lock_range, detuning = adler_lock_range(rises, BEAT["reference_hz"], BEAT["order"], settle=5e-9)
    assert lock_range == pytest.approx(BEAT["lock_range_hz"], rel=0.03)
    assert detuning == pytest.approx(BEAT["detuning_hz"], rel=0.03)


def test_adler_sign_follows_the_tank():
    rises = beat_rises(-BEAT["detuning_hz"], BEAT["lock_range_hz"])
    lock_range, detuning = adler_lock_range(rises, BEAT["reference_hz"], BEAT["order"])
    assert lock_range == pytest.approx(BEAT["lock_range_hz"], rel=0.03)
    assert detuning == pytest.approx(-BEAT["detuning_hz"], rel=0.03)


def test_adler_tells_a_weaker_injection_apart():
    strong = adler_lock_range(beat_rises(BEAT["detuning_hz"], 20e6), BEAT["reference_hz"])[0]
    weak = adler_lock_range(beat_rises(BEAT["detuning_hz"], 10e6), BEAT["reference_hz"])[0]
    assert weak == pytest.approx(10e6, rel=0.05)
    assert strong > 1.8 * weak


def test_adler_refuses_a_locked_run_and_garbled_input():
    with pytest.raises(ValueError):
        adler_lock_range(beat_rises(10e6, 20e6), BEAT["reference_hz"], settle=50e-9)
    rises = beat_rises(BEAT["detuning_hz"], BEAT["lock_range_hz"])
    with pytest.raises(ValueError):
        adler_lock_range(rises[::-1], BEAT["reference_hz"])
    broken = rises.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        adler_lock_range(broken, BEAT["reference_hz"])
    with pytest.raises(ValueError):
        adler_lock_range(rises[:40], BEAT["reference_hz"])


@pytest.mark.parametrize("early, angles, wrong", [
    ([1, 0], [3e-12, -3e-12], 0),
    ([0, 1], [3e-12, -3e-12], 2),
    ([1, 1], [-5e-12, 2e-12], 1),
    ([1, 1], [2e-12, -5e-12], 1),
])
def test_wrong_decisions_follow_the_angle_sign(early, angles, wrong):
    assert wrong_decisions(early, angles) == wrong


def test_wrong_decisions_refuse_garbled_input():
    with pytest.raises(ValueError):
        wrong_decisions([1, 0], [1e-12])
    with pytest.raises(ValueError):
        wrong_decisions([1, 0.5], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        wrong_decisions([1], [np.nan])
