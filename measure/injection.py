"""Timing of an injected current from the phase of one of its harmonics."""

import numpy as np

from measure import harmonic


def harmonic_centre(time, values, base_frequency, order, near, periods=1):
    """Time nearest `near` at which the order-th harmonic of values peaks.

    For a train of narrow pulses this is the pulse centroid; for a current that a differential
    injector sends into one node and out of the other half a cycle later it is the instant
    at which both pulses act on the tank, which no single centroid gives."""
    phasor = harmonic.harmonic(time, values, base_frequency, order, periods)
    if not np.isfinite(near):
        raise ValueError("reference time must be finite")
    if abs(phasor) <= 1e-12 * np.max(np.abs(values)) or abs(phasor) == 0:
        raise ValueError(f"no component at harmonic {order}")
    cycle = 1 / (order * base_frequency)
    peak = -np.angle(phasor) / (2 * np.pi * order * base_frequency)
    return near + np.mod(peak - near + cycle / 2, cycle) - cycle / 2
