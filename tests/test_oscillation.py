import numpy as np
import pytest

from measure.edges import MeasureError
from measure.oscillation import check_start, edge_jitter, fundamental_swing, kick_phase_shifts, phase_noise, resonance

F = 5e9
T = 1 / F


def test_start_check_passes_a_growing_swing_and_returns_the_last_peak():
    peaks = np.concatenate([np.linspace(0.05, 0.27, 10), np.full(15, 0.27)])
    assert check_start(peaks, 2.0, 0.03) == pytest.approx(0.27)


@pytest.mark.parametrize("peaks", [
    np.full(25, 0.27),                                  # never grew from the kick
    np.concatenate([np.linspace(0.05, 0.3, 10), np.linspace(0.3, 0.25, 15)]),   # dies away
])
def test_start_check_refuses_no_growth_or_decay(peaks):
    with pytest.raises(MeasureError):
        check_start(peaks, 2.0, 0.03)


@pytest.mark.parametrize("peaks", [np.array([0.1, 0.2, 0.3]), np.array([0.1] * 5 + [np.nan] * 10)])
def test_start_check_refuses_short_or_garbled_peaks(peaks):
    with pytest.raises(MeasureError):
        check_start(peaks, 2.0, 0.03)


def test_fundamental_swing_ignores_offset_and_harmonics():
    time = np.linspace(0, 20 * T, 20001)
    value = 1.5 + 0.3 * np.sin(2 * np.pi * F * time) + 0.1 * np.sin(6 * np.pi * F * time)
    assert fundamental_swing(time, value, 2 * T, 18 * T) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_swing_refuses_bad_windows():
    time = np.linspace(0, 20 * T, 2001)
    value = np.sin(2 * np.pi * F * time)
    with pytest.raises(MeasureError):
        fundamental_swing(time, value, -T, 5 * T)
    garbled = value.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        fundamental_swing(time, garbled, 2 * T, 5 * T)


def parallel_rlc(frequency, rp, f0, q):
    ratio = frequency / f0
    return rp / (1 + 1j * q * (ratio - 1 / ratio))


def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(3.5e9, 7.5e9, 801)
    f0, rp, q = resonance(frequency, parallel_rlc(frequency, 273.0, 4.94e9, 8.8))
    assert f0 == pytest.approx(4.94e9, rel=1e-3)
    assert rp == pytest.approx(273.0, rel=1e-3)
    assert q == pytest.approx(8.8, rel=0.02)


def test_resonance_refuses_a_sweep_that_misses_the_peak():
    frequency = np.linspace(3.5e9, 4.5e9, 101)
    with pytest.raises(MeasureError):
        resonance(frequency, parallel_rlc(frequency, 273.0, 4.94e9, 8.8))
    frequency = np.linspace(4.8e9, 5.1e9, 101)
    with pytest.raises(MeasureError):
        resonance(frequency, parallel_rlc(frequency, 273.0, 4.94e9, 8.8))
    with pytest.raises(MeasureError):
        resonance(frequency[::-1], parallel_rlc(frequency, 273.0, 4.94e9, 8.8))


def kicked_edges(kicks, step_of_phase, cycles=200):
    """Rising edges of a clean oscillation whose phase steps by step_of_phase(phase) at each kick."""
    ideal = np.arange(cycles) * T + 0.3 * T
    shift, phases, steps = np.zeros(cycles), [], []
    for kick in kicks:
        delay = shift[ideal < kick][-1]
        phases.append(2 * np.pi * (((kick - 0.3 * T - delay) / T) % 1.0))
        steps.append(step_of_phase(phases[-1]))
        shift[ideal > kick] -= steps[-1] / (2 * np.pi) * T
    return ideal + shift, np.array(phases), np.array(steps)


def test_kick_phase_shifts_recover_phase_and_sign():
    kicks = 10.3e-9 + np.arange(8) * (8 + 1 / 8) * T
    edges, expected_phase, expected_step = kicked_edges(kicks, lambda phase: 0.01 * np.cos(phase) + 0.004)
    phase, step = kick_phase_shifts(edges, kicks, 3 * T, 3 * T, 2 * T)
    assert phase == pytest.approx(expected_phase, abs=1e-6)
    assert step == pytest.approx(expected_step, abs=1e-6)
    assert np.ptp(expected_step) > 0.015


def test_a_delaying_kick_gives_a_negative_step():
    edges = np.arange(40) * T
    kick = 20.25 * T
    edges[edges > kick] += 0.05 * T
    phase, step = kick_phase_shifts(edges, np.array([kick]), 5 * T, 5 * T, 2 * T)
    assert step[0] == pytest.approx(-2 * np.pi * 0.05, rel=1e-6)
    assert phase[0] == pytest.approx(np.pi / 2, rel=1e-6)


def test_an_edge_inside_the_kick_stays_out_of_the_first_fit():
    edges = np.arange(40) * T
    kick = 20.02 * T
    edges[20] += 0.01 * T
    edges[21:] += 0.05 * T
    _, step = kick_phase_shifts(edges, np.array([kick]), 5 * T, 5 * T, 2 * T, guard=0.05 * T)
    assert step[0] == pytest.approx(-2 * np.pi * 0.05, rel=1e-6)
    _, unguarded = kick_phase_shifts(edges, np.array([kick]), 5 * T, 5 * T, 2 * T)
    assert abs(unguarded[0] - step[0]) > 1e-3


def test_kick_phase_shifts_refuse_missing_edges():
    edges = np.arange(30) * T
    with pytest.raises(MeasureError):
        kick_phase_shifts(edges, np.array([29.5 * T]), 3 * T, 3 * T, 2 * T)
    with pytest.raises(MeasureError):
        kick_phase_shifts(edges[::-1], np.array([10 * T]), 3 * T, 3 * T, 2 * T)
    with pytest.raises(MeasureError):
        kick_phase_shifts(edges, np.array([np.nan]), 3 * T, 3 * T, 2 * T)


PHASES = 2 * np.pi * np.arange(16) / 16


def test_white_phase_noise_of_a_flat_sensitivity():
    offsets = np.array([1e5, 1e6])
    level = phase_noise(PHASES, np.full(16, 2e12), PHASES, np.full(16, 1e-22), offsets)
    expected = (2e12) ** 2 * 1e-22 / (2 * (2 * np.pi * offsets) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)


def test_noise_only_where_the_sensitivity_is_counts():
    # noise in the half cycle where a cosine sensitivity is large, against the half where it is small
    sensitivity = 1e12 * np.cos(PHASES)
    near = np.where(np.abs(np.cos(PHASES)) > 0.7, 1e-22, 0.0)
    far = np.where(np.abs(np.cos(PHASES)) < 0.7, 1e-22, 0.0)
    high = phase_noise(PHASES, sensitivity, PHASES, near, [1e6])[0]
    low = phase_noise(PHASES, sensitivity, PHASES, far, [1e6])[0]
    assert high > 3 * low
    total = phase_noise(PHASES, sensitivity, PHASES, near + far, [1e6])[0]
    assert total == pytest.approx(high + low, rel=1e-9)


def test_baseband_noise_needs_a_mean_sensitivity():
    offsets = np.array([1e4, 1e5])
    baseband = np.outer(np.full(16, 1e-20), [10.0, 1.0])
    flat = phase_noise(PHASES, np.full(16, 1e12), PHASES, np.zeros(16), offsets, baseband)
    assert flat == pytest.approx(1e24 * 1e-20 * np.array([10.0, 1.0]) / (2 * (2 * np.pi * offsets) ** 2), rel=1e-9)
    odd = phase_noise(PHASES, 1e12 * np.cos(PHASES), PHASES, np.zeros(16), offsets, baseband)
    assert np.all(odd < 1e-6 * flat)


def test_carrier_noise_is_not_counted_twice_with_a_white_baseband():
    sensitivity = 1e12 * (0.3 + np.cos(PHASES))
    density = np.full(16, 1e-22)
    white = phase_noise(PHASES, sensitivity, PHASES, density, [1e6])
    split = phase_noise(PHASES, sensitivity, PHASES, density, [1e6], np.full((16, 1), 1e-22))
    assert split == pytest.approx(white, rel=1e-9)
    assert white[0] == pytest.approx(np.mean(sensitivity ** 2) * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2), rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "offset", "baseband"])
def test_phase_noise_refuses_garbled_input(change):
    phases, sensitivity, white, offsets, baseband = PHASES, np.full(16, 1e12), np.full(16, 1e-22), np.array([1e6]), None
    if change == "nan":
        white[3] = np.nan
    elif change == "negative":
        white[3] = -1e-22
    elif change == "short":
        phases, sensitivity = PHASES[:3], sensitivity[:3]
    elif change == "offset":
        offsets = np.array([0.0])
    else:
        baseband = np.full((16, 2), 1e-22)
    with pytest.raises(MeasureError):
        phase_noise(phases, sensitivity, PHASES, white, offsets, baseband)


def test_edge_jitter_of_a_steady_slew():
    times = np.linspace(0, 100e-12, 11)
    level = np.linspace(1.2, 0.0, 11)
    sigma = edge_jitter(times, level, np.full(11, 1e-3), np.full(11, 1e-22), 0.0, 1.2)
    assert sigma == pytest.approx(np.sqrt(1e-22 / (2 * 1e-6) * 100e-12), rel=1e-9)
    # twice the charging current halves the timing noise
    assert edge_jitter(times, level, np.full(11, -2e-3), np.full(11, 1e-22), 0.0, 1.2) == pytest.approx(sigma / 2)


def test_edge_jitter_counts_only_the_free_slew():
    times = np.linspace(0, 100e-12, 11)
    level = np.linspace(1.2, 0.0, 11)
    density = np.where(level > 1.0, 1e-18, 1e-22)
    held = edge_jitter(times, level, np.full(11, 1e-3), density, 0.24, 0.96)
    assert held == pytest.approx(np.sqrt(1e-22 / (2 * 1e-6) * 60e-12), rel=1e-9)
    assert edge_jitter(times, level, np.full(11, 1e-3), density, 0.0, 1.2) > 10 * held


@pytest.mark.parametrize("change", ["nan", "length", "backwards", "no slew", "no current"])
def test_edge_jitter_refuses_garbled_input(change):
    times, level = np.linspace(0, 100e-12, 11), np.linspace(1.2, 0.0, 11)
    current, density = np.full(11, 1e-3), np.full(11, 1e-22)
    low, high = 0.24, 0.96
    if change == "nan":
        density[4] = np.nan
    elif change == "length":
        current = current[:5]
    elif change == "backwards":
        times = times[::-1]
    elif change == "no slew":
        low, high = 2.0, 3.0
    else:
        current[5] = 0.0
    with pytest.raises(MeasureError):
        edge_jitter(times, level, current, density, low, high)
