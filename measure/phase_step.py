"""Output phase against an ideal reference grid, and the response to a reference phase step."""

import numpy as np

from measure.edges import MeasureError


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError(f"{name} needs a 1-D array of two edges or more")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} holds a NaN or an infinity")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} do not increase")
    return edges


def edge_delays(edges, start, period):
    """Delay of each edge behind the ideal grid start + n period, unwrapped along the edges.

    The first edge's delay lies in [-period/2, period/2); the rest follow it without jumps, so an
    edge train that runs slow keeps growing its delay instead of wrapping."""
    edges = _edges(edges, "edges")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    phase = 2 * np.pi * (edges - start) / period
    wrapped = np.angle(np.exp(1j * phase))
    unwrapped = np.unwrap(wrapped)
    return unwrapped * period / (2 * np.pi)


def cycle_delays(edges, delays, ref_edges, window=(0.3, 0.95), least=4):
    """Mean delay of the edges inside each reference cycle's window.

    window gives the start and end of the window as shares of the cycle after each reference
    edge. It should leave out the part of the cycle where the injected pulse moves the phase, so
    that every value is read at the same point of the cycle."""
    edges = _edges(edges, "edges")
    ref_edges = _edges(ref_edges, "reference edges")
    delays = np.asarray(delays, dtype=float)
    if delays.shape != edges.shape or not np.all(np.isfinite(delays)):
        raise MeasureError("delays must be finite and one a edge")
    first, last = window
    if not 0 <= first < last <= 1:
        raise MeasureError(f"window {window} is not inside one cycle")
    values = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        span = stop - start
        inside = (edges >= start + first * span) & (edges < start + last * span)
        if np.count_nonzero(inside) < least:
            raise MeasureError(f"only {np.count_nonzero(inside)} edges in the cycle from {start:.4e} s")
        values.append(delays[inside].mean())
    return np.array(values)


def paired_response(values, up, down, step):
    """Mean response to a step of the reference and to the step back, over the step.

    The reference is delayed by step from cycle up and returns at cycle down. Each window is read
    from the value just before its own step, and the second is negated, so a drift that is linear
    over both windows cancels. Element k is k cycles after the step, from 0 to down - up."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("values must be a finite 1-D array")
    if step == 0 or not np.isfinite(step):
        raise MeasureError(f"step must be finite and non-zero, got {step}")
    span = down - up
    if not (1 <= up and span >= 1 and down + span <= values.size):
        raise MeasureError(f"steps at {up} and {down} need {down + span} values, not {values.size}")
    rise = values[up - 1:down] - values[up - 1]
    fall = values[down - 1:down + span] - values[down - 1]
    return (rise - fall) / (2 * step)


def step_error_pct(measured, model):
    """Largest difference of two normalised step responses, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size < 2:
        raise MeasureError(f"responses need two equal 1-D arrays, got {measured.shape} and {model.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a response holds a NaN or an infinity")
    return float(100 * np.max(np.abs(measured - model)))
