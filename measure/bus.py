"""Logic buses read off analog waveforms."""

import numpy as np

from .edges import MeasureError, _checked


def code_at(time, bits, at, threshold):
    """Unsigned value of a bus at one instant; bits are given most significant first."""
    if len(bits) == 0:
        raise MeasureError("a bus needs at least one bit")
    value = 0
    for bit in bits:
        time_checked, level = _checked(time, bit)
        if not time_checked[0] <= at <= time_checked[-1]:
            raise MeasureError(f"{at} lies outside {time_checked[0]}..{time_checked[-1]}")
        sample = float(np.interp(at, time_checked, level))
        if abs(sample - threshold) < 0.1 * threshold:
            raise MeasureError(f"a bit sits at {sample:.3f} V, too near the threshold {threshold} V to read")
        value = 2 * value + int(sample > threshold)
    return value
