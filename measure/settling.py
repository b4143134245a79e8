"""Settling time after a step, and the code-to-code steps of a static DAC sweep."""

import numpy as np

from measure.edges import MeasureError
from measure.edges import _checked as _waveform


def settling_time(time, value, start, stop, tolerance, tail=5e-9):
    """Time from start until value stays within tolerance of its final value, up to stop.

    The final value is the mean over the last `tail` seconds before stop. A tail that still spreads by
    more than a quarter of the tolerance means the final value itself is off, so it is an error."""
    time, value = _waveform(time, value)
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance}")
    if not (time[0] <= start < stop - tail <= time[-1] - tail):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the record {time[0]:.4g} to {time[-1]:.4g} s")

    inside = (time >= start) & (time <= stop)
    ending = inside & (time >= stop - tail)
    if np.count_nonzero(ending) < 2:
        raise MeasureError("fewer than two points in the window's tail")
    final = np.mean(value[ending])
    if np.ptp(value[ending]) > tolerance / 4:
        raise MeasureError(f"still moving by {np.ptp(value[ending]):.4g} at the end of the window")

    window_time, error = time[inside], np.abs(value[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise MeasureError("never settles inside the window")

    # interpolate the last exit from the band
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - tolerance) * (t1 - t0) / (e0 - e1) - start)


def code_steps(total):
    """Steps between successive codes of a static sweep, given the output for codes 0, 1, 2 and so on."""
    total = np.asarray(total, dtype=float)
    if total.ndim != 1 or total.size < 2:
        raise MeasureError(f"sweep needs at least two codes, got shape {total.shape}")
    if not np.all(np.isfinite(total)):
        raise MeasureError("sweep holds a NaN or an infinity")
    return np.diff(total)
