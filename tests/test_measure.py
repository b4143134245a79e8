import numpy as np
import pytest

from measure.edges import (MeasureError, band_overlap, crossings, cycle_peaks, duty_cycle, frequency_error_ppm,
                           level_extremes, mean_frequency, phase_error, settled_at, transition_time)
from measure.power import average_power_mw


def square(freq, stop, delay=0.0, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, np.where(np.sin(2 * np.pi * freq * (time - delay)) > 0, 1.2, 0.0)


def test_crossings_rising_and_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([1.5, 3.5])


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_error_known_offset():
    fref = 312.5e6
    ref = np.arange(100) / fref
    out = np.arange(1600) / (16 * fref * (1 + 50e-6))
    assert frequency_error_ppm(out, ref, 16) == pytest.approx(50.0, abs=0.5)
    slow = np.arange(1600) / (16 * fref * (1 - 50e-6))
    assert frequency_error_ppm(slow, ref, 16) == pytest.approx(-50.0, abs=0.5)


def test_frequency_error_catches_a_wrong_ratio():
    fref = 312.5e6
    ref = np.arange(100) / fref
    out = np.arange(800) / (8 * fref)
    assert frequency_error_ppm(out, ref, 16) == pytest.approx(-0.5e6, rel=1e-3)


def test_frequency_error_needs_enough_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(100) * 1e-10, np.arange(10) * 3.2e-9, 16)
    with pytest.raises(MeasureError):
        frequency_error_ppm([], np.arange(100) * 3.2e-9, 16)


def test_phase_error_sign_and_wrap():
    period = 3.2e-9
    ref = np.arange(10) * period
    assert phase_error(ref - 5e-12, ref, period) == pytest.approx(np.full(10, 5e-12))
    assert phase_error(ref + 5e-12, ref, period) == pytest.approx(np.full(10, -5e-12))
    with pytest.raises(MeasureError):
        phase_error([], ref, period)


def test_average_power_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    amps = np.where(time < 5e-9, 2e-3, 4e-3)
    assert average_power_mw(time, 1.5, amps, 0, 10e-9) == pytest.approx(4.5, rel=1e-2)
    assert average_power_mw(time, 1.5, amps, 6e-9, 10e-9) == pytest.approx(6.0, rel=1e-3)


def test_average_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        average_power_mw(time, 1.5, np.ones(11), 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        average_power_mw(time, 1.5, np.ones(11), 5e-9, 5e-9)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 4.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([1.75])
    assert crossings(time, value, -1.0, "rise").size == 0


def test_crossings_skip_a_touch_of_the_level():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([3.0])
    assert crossings(time, value, 0.5, "fall").size == 0


def test_frequency_error_uses_the_last_cycles():
    fref = 312.5e6
    ref = np.arange(200) / fref
    early = np.arange(16 * 100) / (16 * fref * (1 + 400e-6))
    late = early[-1] + np.arange(1, 16 * 100 + 40) / (16 * fref * (1 + 50e-6))
    assert frequency_error_ppm(np.concatenate([early, late]), ref, 16) == pytest.approx(50.0, abs=1.0)


def test_phase_error_wraps_at_half_a_period():
    period = 3.2e-9
    ref = np.arange(1, 11) * period
    for lead in (0.3, -0.3, 0.45, -0.45):
        assert phase_error(ref - lead * period, ref, period) == pytest.approx(np.full(10, lead * period))
    assert phase_error(ref - 0.6 * period, ref, period) == pytest.approx(np.full(10, -0.4 * period))
    assert phase_error(ref + 0.6 * period, ref, period) == pytest.approx(np.full(10, 0.4 * period))


def test_mean_frequency_counts_whole_cycles_after_start():
    edges = np.concatenate([np.arange(5) * 0.3e-9, 2e-9 + np.arange(21) * 0.2e-9])
    frequency, used = mean_frequency(edges, 1.9e-9)
    assert frequency == pytest.approx(5e9)
    assert used[0] == pytest.approx(2e-9) and used.size == 21
    with pytest.raises(MeasureError):
        mean_frequency(edges, 5e-9)
    with pytest.raises(MeasureError):
        mean_frequency(np.append(edges, np.nan), 1.9e-9)


def test_cycle_peaks_follow_the_envelope():
    time = np.linspace(0, 10e-9, 20001)
    value = (0.2 + 0.02e9 * time) * np.sin(2 * np.pi * 1e9 * time)
    edges = crossings(time, value, 0.0, "rise")
    peaks = cycle_peaks(time, value, edges)
    assert peaks.size == edges.size - 1
    # the negative half comes later in each cycle, so it holds the peak
    assert peaks == pytest.approx(0.2 + 0.02 * (edges[:-1] * 1e9 + 0.75), rel=5e-3)
    with pytest.raises(MeasureError):
        cycle_peaks(time, value, edges[:1])
    with pytest.raises(MeasureError):
        cycle_peaks(time[:-1], value, edges)


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_band_overlap_picks_the_worst_pair_either_way(worst):
    # four bands 1 GHz wide, 0.8 GHz apart, except one pair 0.9 GHz apart
    steps = np.full(3, 0.8e9)
    steps[worst] = 0.9e9
    top = 6e9 - np.concatenate([[0.0], np.cumsum(steps)])
    overlap, ratio = band_overlap(top, top - 1e9)
    assert overlap == pytest.approx(10.0)
    assert ratio == pytest.approx(1 / 0.9)


def test_band_overlap_uses_the_narrower_band():
    top = np.array([6e9, 5.2e9])
    overlap, ratio = band_overlap(top, top - np.array([1e9, 0.5e9]))
    assert overlap == pytest.approx(40.0)
    assert ratio == pytest.approx(0.5 / 0.8)
    overlap, ratio = band_overlap(top, top - np.array([0.5e9, 1e9]))
    assert overlap == pytest.approx(-60.0)


@pytest.mark.parametrize("top, bottom", [([6e9], [5e9]), ([6e9, 5e9], [5e9]), ([6e9, np.nan], [5e9, 4e9])])
def test_band_overlap_refuses_a_garbled_table(top, bottom):
    with pytest.raises(MeasureError):
        band_overlap(top, bottom)


def clock(highs, lows, duty=0.5, period=1e-9, edge=50e-12, points=200):
    """Trapezoid clock whose k-th cycle reaches highs[k] and lows[k]."""
    corners_t, corners_v = [0.0], [lows[0]]
    for k, (high, low) in enumerate(zip(highs, lows)):
        start = (k + 0.25) * period
        corners_t += [start, start + edge, start + duty * period, start + duty * period + edge]
        corners_v += [lows[k - 1] if k else lows[0], high, high, low]
    corners_t.append(len(highs) * period + 0.5 * period)
    corners_v.append(lows[-1])
    time = np.linspace(0, corners_t[-1], points * len(highs) + 1)
    return time, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("highs, lows", [([1.2, 1.1, 1.2, 1.2], [0.0, 0.0, 0.05, 0.0]),
                                         ([1.2, 1.2, 1.1, 1.2], [0.05, 0.0, 0.0, 0.0])])
def test_level_extremes_pick_lowest_high_and_highest_low(highs, lows):
    time, value = clock(highs, lows)
    rises = crossings(time, value, 0.55, "rise")
    falls = crossings(time, value, 0.55, "fall")
    assert level_extremes(time, value, rises, falls) == pytest.approx((1.1, 0.05), abs=1e-3)


def test_level_extremes_need_a_whole_cycle():
    time, value = clock([1.2], [0.0])
    with pytest.raises(MeasureError):
        level_extremes(time, value, crossings(time, value, 0.6, "rise"), crossings(time, value, 0.6, "fall"))


def test_duty_cycle_and_edges_of_a_known_clock():
    time, value = clock([1.2] * 6, [0.0] * 6, duty=0.3, edge=40e-12, points=1000)
    rises = crossings(time, value, 0.6, "rise")
    falls = crossings(time, value, 0.6, "fall")
    assert duty_cycle(rises, falls) == pytest.approx(30.0, abs=0.1)
    assert duty_cycle(falls, rises) == pytest.approx(70.0, abs=0.1)
    assert transition_time(time, value, 0.12, 1.08, "rise") == pytest.approx(32e-12, abs=0.5e-12)
    assert transition_time(time, value, 1.08, 0.12, "fall") == pytest.approx(32e-12, abs=0.5e-12)
    assert transition_time(time, value, 0.12, 1.08, "rise", after=5e-9) == pytest.approx(32e-12, abs=0.5e-12)


def test_edge_measures_refuse_what_they_cannot_time():
    time, value = clock([1.2] * 3, [0.0] * 3)
    with pytest.raises(MeasureError):
        transition_time(time, value, 1.08, 0.12, "rise")
    with pytest.raises(MeasureError):
        transition_time(time, value, 0.12, 1.08, "rise", after=10e-9)
    with pytest.raises(MeasureError):
        duty_cycle([1e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        duty_cycle([1e-9, 2e-9], [2.5e-9])


def test_average_power_sign_and_garbled_supply():
    time = np.linspace(0, 10e-9, 11)
    assert average_power_mw(time, 1.2, -np.ones(11) * 1e-3, 0, 10e-9) == pytest.approx(-1.2)
    assert average_power_mw(time, np.full(11, 1.2), np.ones(11) * 1e-3, 0, 10e-9) == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        average_power_mw(time, 1.5, np.where(time > 4e-9, np.nan, 1e-3), 0, 10e-9)
    with pytest.raises(MeasureError):
        average_power_mw(time, np.where(time > 4e-9, np.nan, 1.5), np.ones(11), 0, 10e-9)
    with pytest.raises(MeasureError):
        average_power_mw(time, np.ones(5), np.ones(11), 0, 10e-9)


def test_settled_at_known_answer():
    times = np.arange(10) * 1e-9
    values = np.array([9, -7, 5, 0.5, -3.5, 0.2, -0.1, 0.3, 0.0, 0.1]) * 1e-12
    assert settled_at(times, values, 0.0, 1e-12) == pytest.approx(5e-9)
    assert settled_at(times, np.zeros(10), 0.0, 1e-12) == 0.0
    assert settled_at(times, np.r_[np.zeros(9), 5e-12], 0.0, 1e-12) == np.inf


def test_settled_at_either_side_of_final():
    times = np.arange(6) * 1e-9
    ringing = np.array([4, -4, 3, -3, 0.5, -0.5]) * 1e-12
    assert settled_at(times, ringing, 0.0, 1e-12) == settled_at(times, -ringing, 0.0, 1e-12) == pytest.approx(4e-9)


@pytest.mark.parametrize("times, values, final, tolerance", [
    ([], [], 0.0, 1.0),
    ([0.0, 1.0], [0.0], 0.0, 1.0),
    ([0.0, 1.0], [0.0, np.nan], 0.0, 1.0),
    ([1.0, 0.0], [0.0, 0.0], 0.0, 1.0),
    ([0.0, 1.0], [0.0, 0.0], np.inf, 1.0),
    ([0.0, 1.0], [0.0, 0.0], 0.0, 0.0),
])
def test_settled_at_refuses_garbled_input(times, values, final, tolerance):
    with pytest.raises(MeasureError):
        settled_at(times, values, final, tolerance)
