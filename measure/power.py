"""Average power drawn from a supply over a window."""

import numpy as np

from .edges import MeasureError, _checked


def average_power_mw(time, volts, amps, start, stop):
    """Mean of volts times the current that leaves the source's positive terminal, in mW.

    ngspice reports a source's branch current flowing into its positive terminal, so a supply
    that delivers power shows a negative i(v); pass -i(v) as amps."""
    time, amps = _checked(time, amps)
    try:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    except ValueError:
        raise MeasureError(f"{np.shape(volts)} supply voltages for {time.size} time points") from None
    if not np.all(np.isfinite(volts)):
        raise MeasureError("supply voltage holds a NaN or an infinity")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start}..{stop} lies outside {time[0]}..{time[-1]}")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.interp(t, time, volts * amps)
    return float(np.trapezoid(p, t) / (stop - start) * 1e3)
