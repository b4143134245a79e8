"""Tank troughs and stage-by-stage delays along the divider path."""

import numpy as np

from measure.edges import MeasureError
from measure.edges import _checked as _waveform


def _checked(time, value):
    time, value = _waveform(time, value)
    if time.size < 3:
        raise MeasureError(f"waveform needs at least three points, got {time.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


def fundamental(time, value, frequency, start, stop):
    """Complex peak amplitude at frequency over the last whole cycles between start and stop."""
    time, value = _checked(time, value)
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    cycles = int(np.floor((stop - start) * frequency + 1e-9))
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError("window holds no whole cycle of the record")
    start = stop - cycles / frequency
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    v = v - np.trapezoid(v, t) / (stop - start)
    amplitude = 2.0 * np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t) / (stop - start)

    # a record with no tone at this frequency has no trough to give
    if abs(amplitude) < 0.3 * 0.5 * (v.max() - v.min()):
        raise MeasureError(f"no tone at {frequency:.4g} Hz: {abs(amplitude):.3g} against a swing of {np.ptp(v):.3g}")
    return amplitude


def troughs(time, value, frequency, start, stop):
    """Times of the fundamental's troughs between start and stop.

    The fundamental sets the injection angle, so a pulse's dip or a harmonic does not move these
    times, as it would move the sampled minimum."""
    amplitude = fundamental(time, value, frequency, start, stop)
    period = 1.0 / frequency
    first = (np.pi - np.angle(amplitude)) / (2 * np.pi * frequency)
    first += np.ceil((start - first) / period) * period
    return np.arange(first, stop, period)


def chain_delay(stages, edge):
    """Delay from the origin stage to `edge` of the last stage, linked stage by stage.

    stages holds each stage's causing edges in time order, the origin first. Every edge is tied to
    the latest edge of the stage before it, so each stage must be faster than its input's spacing."""
    if len(stages) < 2:
        raise MeasureError("a chain needs an origin and one stage")
    parts = []
    for before in reversed(stages[:-1]):
        before = np.asarray(before, dtype=float)
        if before.ndim != 1 or not np.all(np.isfinite(before)) or np.any(np.diff(before) <= 0):
            raise MeasureError("stage edges must be finite and in time order")
        earlier = before[before < edge]
        if earlier.size == 0:
            raise MeasureError(f"no edge before {edge:.6g} s in a stage")
        parts.append(edge - earlier[-1])
        edge = earlier[-1]
    parts.reverse()
    return float(np.sum(parts)), parts


def window_delays(causes, effects, starts, length):
    """Delay of the first effect edge whose cause falls in each window [start, start + length).

    Each effect is tied to the latest cause before it, as in chain_delay. A window with no such
    effect is an error, because a code step that gave no edge cannot be judged."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    starts = np.asarray(starts, dtype=float)
    for name, edges in (("cause", causes), ("effect", effects), ("window", starts)):
        if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges must be finite, present and in time order")
    if not length > 0:
        raise MeasureError(f"window length must be positive, got {length}")
    tied = []
    for effect in effects:
        earlier = causes[causes < effect]
        if earlier.size:
            tied.append((earlier[-1], effect))
    delays = []
    for start in starts:
        inside = [effect - cause for cause, effect in tied if start <= cause < start + length]
        if not inside:
            raise MeasureError(f"no effect caused in the window from {start:.6g} s")
        delays.append(inside[0])
    return np.array(delays)


def trim_choice(errors):
    """Code whose error is nearest zero, that error, and the largest step between neighbouring codes."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("trim errors must be finite, one a code, at least two codes")
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code]), float(np.max(np.abs(np.diff(errors))))


def _edge_times(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and in time order")
    return edges


def swallowed_cycles(edges, period, ratio, start, stop):
    """Input cycles swallowed between start and stop by a divider of the given ratio.

    Each output period that ends in the window is rounded to whole input cycles. A period more than a
    quarter cycle off a whole number is a runt or a stretched edge, and an error rather than a count."""
    edges = _edge_times(edges)
    if edges.size == 0 or edges[0] > start:
        raise MeasureError(f"no output edge before {start:.6g} s")
    ends = np.nonzero((edges > start) & (edges <= stop))[0]
    if ends.size == 0 or edges[ends[-1]] < stop - (ratio + 1) * period:
        raise MeasureError(f"the output stops before {stop:.6g} s")
    cycles = (edges[ends] - edges[ends - 1]) / period
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 0.25) or np.any(whole < 1):
        raise MeasureError(f"an output period of {cycles[np.argmax(np.abs(cycles - whole))]:.2f} input cycles")
    return int(np.sum(whole - ratio))


def hold_shift(edges, period, ratio, before, after, cycles):
    """How far the output edges moved from one window to a later one, given the input cycles swallowed.

    A window's phase is its edges' mean position modulo the output period; the swallowed cycles
    settle which whole output periods lie between the two."""
    edges = _edge_times(edges)
    output = ratio * period

    def phase(window):
        inside = edges[(edges >= window[0]) & (edges < window[1])]
        if inside.size < 3:
            raise MeasureError(f"{inside.size} output edges in {window[0]:.6g} to {window[1]:.6g} s")
        wrapped = (inside - inside[0] + 0.5 * output) % output - 0.5 * output
        return inside[0] + np.mean(wrapped)

    moved = phase(after) - phase(before) - cycles * period
    return cycles * period + (moved + 0.5 * output) % output - 0.5 * output
