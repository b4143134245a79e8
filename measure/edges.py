"""Edges of sampled waveforms and the frequency, phase, level and band figures taken from them."""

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


def settled_at(times, values, final, tolerance):
    """First time from which every value stays within tolerance of final; inf if the last one is outside."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size == 0:
        raise MeasureError(f"settling needs two equal non-empty 1-D arrays, got {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and np.isfinite(final)):
        raise MeasureError("settling input holds a NaN or an infinity")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times do not increase")
    if not tolerance > 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance}")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] + 1 < times.size:
        return times[outside[-1] + 1]
    return np.inf


def mean_frequency(edges, start=-np.inf, least=10):
    """Mean frequency over the whole cycles between the first and last edge after start.

    Returns the frequency and the edges it used."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a finite 1-D array")
    edges = edges[edges > start]
    if edges.size < max(least, 2):
        raise MeasureError(f"only {edges.size} edges after {start * 1e9:.1f} ns, {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges


def cycle_peaks(time, value, edges):
    """Largest |value| in each cycle from one edge up to the next."""
    time, value = _checked(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("cycle peaks need two edges or more")
    peaks = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < second)
        if not np.any(inside):
            raise MeasureError(f"no sample between edges at {first:.4e} and {second:.4e} s")
        peaks.append(np.max(np.abs(value[inside])))
    return np.array(peaks)


def band_overlap(top, bottom):
    """Least overlap of adjacent bands, in % of the narrower span, and least span over band step.

    top and bottom are each band's frequency at the DAC end that tunes highest and lowest, in band
    order, each band below the one before it."""
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.ndim != 1 or top.shape != bottom.shape or top.size < 2:
        raise MeasureError(f"band tables need two equal 1-D arrays of two bands or more, got {top.shape} and {bottom.shape}")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise MeasureError("band table holds a NaN or an infinity")
    spans = top - bottom
    narrower = np.minimum(spans[:-1], spans[1:])
    overlaps = 100 * (top[1:] - bottom[:-1]) / narrower
    ratios = narrower / (top[:-1] - top[1:])
    return float(np.min(overlaps)), float(np.min(ratios))


def level_extremes(time, value, rises, falls):
    """Lowest high and highest low over the whole cycles from the first rising edge.

    Each high runs from a rising edge to the next falling one, each low from there to the next rise."""
    time, value = _checked(time, value)
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    highs, lows = [], []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        following = rises[rises > fall]
        if following.size == 0:
            break
        highs.append(value[(time >= rise) & (time <= fall)].max())
        lows.append(value[(time >= fall) & (time <= following[0])].min())
    if not highs:
        raise MeasureError("no whole cycle between the edges")
    return min(highs), max(lows)


def duty_cycle(rises, falls):
    """Mean high time over period, in %, of the periods between successive rising edges."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasureError("duty cycle needs two rising edges or more")
    shares = []
    for rise, following in zip(rises[:-1], rises[1:]):
        later = falls[(falls > rise) & (falls < following)]
        if later.size == 0:
            raise MeasureError(f"no falling edge in the period from {rise:.4e} s")
        shares.append((later[0] - rise) / (following - rise))
    return 100 * float(np.mean(shares))


def transition_time(time, value, start_level, stop_level, edge, after=-np.inf):
    """Mean time from crossing start_level to the next crossing of stop_level, for edges after a time.

    A 10-90 % rise passes the levels at 10 % and 90 % with edge="rise"; a fall passes 90 % then 10 %."""
    if (edge == "rise") != (stop_level > start_level):
        raise MeasureError(f"a {edge} edge cannot run from {start_level} to {stop_level}")
    starts = crossings(time, value, start_level, edge)
    stops = crossings(time, value, stop_level, edge)
    spans = [stops[stops > t][0] - t for t in starts[starts > after] if np.any(stops > t)]
    if not spans:
        raise MeasureError(f"no whole {edge} edge after {after:.4e} s")
    return float(np.mean(spans))


def grid_phase(edges, period, start, stop):
    """Edges against an ideal grid of the given period over [start, stop].

    Returns the frequency error in ppm (a line through the edge times against their cycle
    numbers) and the peak-to-peak wander of their phase against the grid, in seconds."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a finite 1-D array")
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    cycles = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise MeasureError("the edges skip or repeat a grid cycle")
    measured = np.polyfit(cycles, edges, 1)[0]
    phase = edges - edges[0] - cycles * period
    return (period / measured - 1.0) * 1e6, float(np.ptp(phase))
