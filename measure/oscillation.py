"""Oscillator start-up, swing, tank resonance, impulse sensitivity and phase noise."""

import numpy as np

from measure.edges import MeasureError
from measure.edges import _checked as _waveform


def check_start(peaks, least_growth, decay_limit, span=10):
    """Refuse a kicked run whose swing did not grow from the kick, or still decays at the end.

    peaks are the cycle peaks from the kick on. The swing must reach least_growth times its first
    cycle's, and its last cycle must be within decay_limit of the cycle `span` before it."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size < span + 2 or not np.all(np.isfinite(peaks)):
        raise MeasureError(f"start-up check needs {span + 2} finite cycle peaks or more")
    if peaks.max() < least_growth * peaks[0]:
        raise MeasureError(f"swing grows only from {peaks[0]:.4f} to {peaks.max():.4f}")
    if peaks[-1] < (1 - decay_limit) * peaks[-1 - span]:
        raise MeasureError(f"swing decays from {peaks[-1 - span]:.4f} to {peaks[-1]:.4f} over the last {span} cycles")
    return float(peaks[-1])


def fundamental_swing(time, value, start, stop):
    """Peak amplitude of the fundamental over one or more whole cycles from start to stop.

    start and stop must be crossings of the same edge, so the window holds whole cycles; their
    number comes from the zero crossings of the mean-free signal inside."""
    time, value = _waveform(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("swing window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    v = v - np.trapezoid(v, t) / (stop - start)
    rising = np.count_nonzero((v[:-1] <= 0) & (v[1:] > 0))
    if rising < 1:
        raise MeasureError("no whole cycle in the swing window")
    frequency = rising / (stop - start)
    amplitude = 2 * np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t) / (stop - start)
    return float(abs(amplitude))


def resonance(frequency, impedance):
    """Resonant frequency, peak |Z| and Q (from the -3 dB points) of a sampled tank impedance."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 5:
        raise MeasureError("resonance needs equal 1-D frequency and impedance arrays of five points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise and every sample must be finite")
    top = int(np.argmax(magnitude))
    if top in (0, frequency.size - 1):
        raise MeasureError("the impedance peaks at the end of the sweep")
    peak = magnitude[top]
    level = peak / np.sqrt(2)
    below = np.nonzero(magnitude[:top] < level)[0]
    above = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both -3 dB points")
    k = below[-1]
    low = np.interp(level, [magnitude[k], magnitude[k + 1]], [frequency[k], frequency[k + 1]])
    k = top + above[0]
    high = np.interp(level, [magnitude[k], magnitude[k - 1]], [frequency[k], frequency[k - 1]])
    centre = np.sqrt(low * high)
    return float(centre), float(peak), float(centre / (high - low))


def _line_pair(first, second):
    """Common slope and the two intercepts of edge times against cycle index."""
    (n1, t1), (n2, t2) = first, second
    rows = np.zeros((n1.size + n2.size, 3))
    rows[:, 0] = np.concatenate([n1, n2])
    rows[:n1.size, 1] = 1
    rows[n1.size:, 2] = 1
    solution = np.linalg.lstsq(rows, np.concatenate([t1, t2]), rcond=None)[0]
    return solution


def kick_phase_shifts(edges, kicks, before, after, delay, guard=0.0):
    """Phase of each kick in the cycle and the phase step it left, from the oscillation's rising edges.

    The edges from `before` up to `guard` seconds ahead of each kick's centre, and those from `delay`
    to `delay + after` seconds after it, are fitted with one period and two offsets; the step is the
    change of offset. guard keeps an edge that the kick itself moves out of the first fit. Phase 0
    is a rising edge, and a kick that delays the edges gives a negative step. Returns (phase, step)
    arrays in radians."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be four or more finite times in order")
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)):
        raise MeasureError("kick times must be finite")
    index = np.arange(edges.size)
    phases, steps = [], []
    for kick in kicks:
        early = (edges >= kick - before) & (edges < kick - guard)
        late = (edges >= kick + delay) & (edges < kick + delay + after)
        if np.count_nonzero(early) < 2 or np.count_nonzero(late) < 2:
            raise MeasureError(f"too few edges around the kick at {kick:.4e} s")
        period, offset_before, offset_after = _line_pair((index[early], edges[early]), (index[late], edges[late]))
        phases.append(2 * np.pi * (((kick - offset_before) / period) % 1.0))
        steps.append(-2 * np.pi * (offset_after - offset_before) / period)
    return np.array(phases), np.array(steps)


def _periodic(phases, values, at):
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases - 2 * np.pi, phases, phases + 2 * np.pi])
    return np.interp(at, wrapped, np.tile(values, 3))


def phase_noise(isf_phase, sensitivity, noise_phase, carrier, offsets, baseband=None):
    """Single-sideband phase noise (linear, per Hz) at the given offsets from an ISF and cyclostationary noise.

    sensitivity is the phase step per coulomb of differential kick at each isf_phase. carrier holds the
    single-sided differential noise current density (A^2/Hz) near the oscillation frequency at each
    noise_phase, and baseband, if given, the density at each offset for each phase (phases by rows).
    Each phase's noise is taken as one source modulated over the cycle: the ISF's mean upconverts the
    baseband noise, its harmonics the noise near the carrier. Without baseband the noise is white."""
    isf_phase = np.asarray(isf_phase, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    noise_phase = np.asarray(noise_phase, dtype=float)
    carrier = np.asarray(carrier, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if isf_phase.ndim != 1 or isf_phase.shape != sensitivity.shape or isf_phase.size < 4:
        raise MeasureError("the ISF needs four or more phases with a sensitivity each")
    if noise_phase.ndim != 1 or noise_phase.shape != carrier.shape or noise_phase.size < 4:
        raise MeasureError("the noise needs four or more phases with a density each")
    if offsets.ndim != 1 or offsets.size < 1:
        raise MeasureError("phase noise needs one offset or more")
    baseband = np.outer(carrier, np.ones(offsets.size)) if baseband is None else np.asarray(baseband, dtype=float)
    if baseband.shape != (noise_phase.size, offsets.size):
        raise MeasureError(f"baseband densities need shape {(noise_phase.size, offsets.size)}, got {baseband.shape}")
    for values in (isf_phase, sensitivity, noise_phase, carrier, offsets, baseband):
        if not np.all(np.isfinite(values)):
            raise MeasureError("phase noise inputs hold a NaN or an infinity")
    if np.any(carrier < 0) or np.any(baseband < 0) or np.any(offsets <= 0):
        raise MeasureError("densities must not be negative and offsets must be positive")
    gain = _periodic(np.mod(isf_phase, 2 * np.pi), sensitivity, np.mod(noise_phase, 2 * np.pi))
    harmonics = np.mean(gain ** 2 * carrier) - np.mean(gain * np.sqrt(carrier)) ** 2
    mean = np.mean(gain[:, None] * np.sqrt(baseband), axis=0) ** 2
    return (mean + harmonics) / (2 * (2 * np.pi * offsets) ** 2)


def edge_jitter(times, level, current, density, low, high):
    """Timing noise (s rms) that one node adds to an edge, from bias points along the edge.

    At each time the node sits at level, charged by current, with noise current density (A^2/Hz,
    single-sided). While the node slews freely, between low and high, a charge q moves the rest of the
    edge by q / current; outside that range the node is held and the points do not count."""
    arrays = [np.asarray(values, dtype=float) for values in (times, level, current, density)]
    times, level, current, density = arrays
    if times.ndim != 1 or times.size < 2 or any(values.shape != times.shape for values in arrays):
        raise MeasureError("edge jitter needs equal 1-D arrays of two points or more")
    if not all(np.all(np.isfinite(values)) for values in arrays) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge jitter inputs must be finite, with times rising")
    if np.any(density < 0) or not low < high:
        raise MeasureError("densities must not be negative and the slewing range must be ordered")
    free = (level >= low) & (level <= high)
    if np.count_nonzero(free) < 2:
        raise MeasureError("fewer than two bias points lie in the slewing range")
    if np.any(np.abs(current[free]) <= 0):
        raise MeasureError("a slewing bias point carries no charging current")
    integrand = np.zeros_like(times)
    integrand[free] = density[free] / (2 * current[free] ** 2)
    return float(np.sqrt(np.trapezoid(integrand, times)))
