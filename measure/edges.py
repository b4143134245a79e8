"""Edge times, frequency error and phase error of sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"waveform needs two equal 1-D arrays, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_error_ppm(out_edges, ref_edges, ratio, cycles=64):
    """Output frequency against ratio times the reference, over the last `cycles` reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]
    inside = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if inside.size < ratio * cycles // 2:
        raise MeasureError(f"only {inside.size} output edges in the last {cycles} reference cycles")
    f_ref = cycles / (stop - start)
    k = np.arange(inside.size)
    period = np.polyfit(k, inside, 1)[0]
    return (1.0 / period / (ratio * f_ref) - 1.0) * 1e6


def phase_error(div_edges, ref_edges, period):
    """For each reference edge, the nearest divided edge's lead (+) or lag (-) in seconds, wrapped to +-period/2."""
    div_edges = np.asarray(div_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if div_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError("no edges")
    nearest = div_edges[np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)]
    lead = ref_edges - nearest
    return (lead + period / 2) % period - period / 2
