"""Harmonics, centroids and crossings of sampled waveforms."""

import numpy as np

from measure.edges import crossings


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise ValueError("time and values must be equal 1-D arrays of three or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("waveform holds a NaN or infinite point")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, values


def window(time, base_frequency, periods):
    """Start and stop of the last whole `periods` base periods of the record."""
    if base_frequency <= 0 or periods < 1:
        raise ValueError("base frequency and period count must be positive")
    stop = time[-1]
    start = stop - periods / base_frequency
    if start < time[0] - 1e-15:
        raise ValueError(f"record of {time[-1] - time[0]:.3e} s is shorter than {periods} periods")
    return start, stop


def _segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, values)
    return t, v


def harmonic(time, values, base_frequency, order, periods=1):
    """Complex peak amplitude of the order-th harmonic of base_frequency over the last whole periods."""
    time, values = _check(time, values)
    if order < 1 or int(order) != order:
        raise ValueError("harmonic order must be a positive integer")
    start, stop = window(time, base_frequency, periods)
    t, v = _segment(time, values, start, stop)
    kernel = np.exp(-2j * np.pi * order * base_frequency * t)
    return 2.0 * np.trapezoid(v * kernel, t) / (stop - start)


def mean(time, values, base_frequency, periods=1):
    time, values = _check(time, values)
    start, stop = window(time, base_frequency, periods)
    t, v = _segment(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def centroid(time, values, start, stop):
    """Time centroid of a pulse between start and stop."""
    time, values = _check(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("centroid window lies outside the record")
    t, v = _segment(time, values, start, stop)
    area = np.trapezoid(v, t)
    if abs(area) <= 1e-6 * np.trapezoid(np.abs(v), t) or area == 0:
        raise ValueError("pulse has no net area in the window")
    return np.trapezoid(v * t, t) / area


def width(time, values, level, start, stop):
    """Width of the first pulse above level between start and stop."""
    up = [t for t in crossings(time, values, level, "rise") if start <= t < stop]
    down = [t for t in crossings(time, values, level, "fall") if up and up[0] < t <= stop]
    if not up or not down:
        raise ValueError("no whole pulse above the level in the window")
    return down[0] - up[0]


def flip_point(skews, decisions, rising=None):
    """Skew where a 0/1 decision changes, midway between the last and first differing samples.

    Decisions may rise or fall with skew; rising=True or False refuses a sweep that starts from the
    wrong side. Where noise toggles the decision near the threshold, the point is the middle of the
    region between the first change and the last one.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise ValueError("skews and decisions must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(skews)) or not np.all(np.isin(decisions, (0.0, 1.0))):
        raise ValueError("decisions must be 0 or 1 and skews finite")
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order]
    if np.any(np.diff(skews) == 0):
        raise ValueError("repeated skew")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size == 0:
        raise ValueError("decision never changes over the sweep")
    if rising is not None and decisions[0] == float(rising):
        raise ValueError(f"decision {'falls' if rising else 'rises'} as skew grows")
    first, last = changes[0], changes[-1] + 1
    return 0.5 * (skews[first] + skews[last])
