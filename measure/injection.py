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


def trough_offsets(time, sink_p, sink_n, tank_p, fref, stops, order=16):
    """Injected current's centre against the tank_p trough, one figure per reference period.

    Each period ends at one of `stops`. The centre is that of the differential current
    (sink_p - sink_n) / 2 at the order-th harmonic, the trough that of -tank_p; the figure is
    positive where the current comes after the trough, wrapped to half an output period."""
    time = np.asarray(time, dtype=float)
    current = (np.asarray(sink_p, dtype=float) - np.asarray(sink_n, dtype=float)) / 2
    tank_p = np.asarray(tank_p, dtype=float)
    if time.size == 0 or current.shape != time.shape or tank_p.shape != time.shape:
        raise ValueError("time, currents and tank_p must be equal 1-D arrays")
    cycle = 1 / (order * fref)
    offsets = []
    for stop in np.atleast_1d(np.asarray(stops, dtype=float)):
        upto = time <= stop
        centre = harmonic_centre(time[upto], current[upto], fref, order, stop, periods=1)
        trough = harmonic_centre(time[upto], -tank_p[upto], fref, order, centre, periods=1)
        offsets.append(np.mod(centre - trough + cycle / 2, cycle) - cycle / 2)
    if not offsets:
        raise ValueError("no period to measure")
    return np.array(offsets)


def adler_lock_range(rises, fref, order=16, settle=0.0):
    """Lock range and detuning from the tank's rising crossings in a run past the lock edge.

    The phase against order * fref is read once a reference period (the mean over that period's
    output cycles, so the pulse's own ripple drops out). Past the edge Adler's equation gives a beat
    whose phase rate swings between |detuning| - fL and |detuning| + fL, and whose rate over whole
    beats is their geometric mean. The slowest rate is read where the beat dwells, and the fastest
    follows from the beat rate, because the fast stretch of a beat is too short to sample. Both
    figures come back in Hz, the detuning signed as the tank's frequency minus the injection's."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 4 * order or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError("need finite rising crossings in time order over several reference periods")
    rises = rises[rises >= settle]
    if rises.size < 4 * order:
        raise ValueError("too few crossings after settling")
    period = 1 / fref
    cycle = period / order
    index = np.floor((rises - rises[0]) / period).astype(int)
    count = np.bincount(index)
    whole = np.flatnonzero(count >= order - 1)
    if whole.size < 8:
        raise ValueError("fewer than eight whole reference periods after settling")

    # tank phase in output cycles against the injection, per reference period; the tank's
    # crossings come earlier when it runs fast, so its lead is minus the phase
    angle = np.exp(2j * np.pi * np.mod(rises / cycle, 1.0))
    phase = np.unwrap(np.angle(np.bincount(index, weights=angle.real) + 1j * np.bincount(index, weights=angle.imag)))
    lead = -phase[whole] / (2 * np.pi)
    middle = (np.bincount(index, weights=rises) / np.maximum(count, 1))[whole]
    slip = np.sign(lead[-1] - lead[0])
    beats = int(np.floor(abs(lead[-1] - lead[0])))
    if beats < 1:
        raise ValueError(f"the phase moved by {abs(lead[-1] - lead[0]):.2f} output cycles only: locked, not beating")

    # whole beats from the first sample
    marks = slip * (lead - lead[0])
    if np.any(np.diff(marks) <= 0):
        raise ValueError("the phase turned back: not a steady beat")
    ends = np.interp(np.arange(beats + 1), marks, middle)
    beat = beats / (ends[-1] - ends[0])
    inside = (middle >= ends[0]) & (middle <= ends[-1])
    rate = np.diff(marks[inside]) / np.diff(middle[inside])
    slowest = rate.min()
    fastest = beat ** 2 / slowest
    return float((fastest - slowest) / 2), float(slip * (fastest + slowest) / 2)


def wrong_decisions(early, angles):
    """Flop decisions whose sign disagrees with the injection angle of their cycle.

    An early decision (1) is right where the injected current comes after the tank_p trough
    (positive angle, the divided edge ahead), a late one (0) where it comes before."""
    early = np.asarray(early, dtype=float)
    angles = np.asarray(angles, dtype=float)
    if early.ndim != 1 or early.shape != angles.shape:
        raise ValueError("one angle is needed for each decision")
    if not np.all(np.isin(early, (0.0, 1.0))) or not np.all(np.isfinite(angles)):
        raise ValueError("decisions must be 0 or 1 and angles finite")
    return int(np.count_nonzero(early != (angles > 0)))


def angle_drift(angles, group=4):
    """Drift of a per-cycle angle over its whole record, with a pattern repeating every `group` cycles removed.

    The angle repeats a pattern at the clk_logic rate, so the first and last whole groups are
    averaged and their difference is scaled from the span between them to the record's span."""
    angles = np.asarray(angles, dtype=float)
    if angles.ndim != 1 or not np.all(np.isfinite(angles)):
        raise ValueError("angles must be a finite 1-D array")
    if group < 1 or angles.size <= group:
        raise ValueError(f"{angles.size} angles, more than {group} needed")
    first = angles[:group].mean()
    last = angles[-group:].mean()
    return float((last - first) * (angles.size - 1) / (angles.size - group))


def flop_zero_angle(angle, lead):
    """Injection angle where the flop's clock meets div_i.

    Both are in seconds. The angle is positive where the injected current comes after the tank_p
    trough; the lead is the flop clock's time less that of the nearest div_i edge, as phase_error
    gives it. Moving the tank later moves div_i and the trough by the same time, so the angle at
    the flop's zero is the angle less the lead."""
    angle = np.asarray(angle, dtype=float)
    lead = np.asarray(lead, dtype=float)
    if angle.size == 0 or lead.size == 0 or not (np.all(np.isfinite(angle)) and np.all(np.isfinite(lead))):
        raise ValueError("angle and lead must be finite and not empty")
    return float(angle.mean() - lead.mean())


def fold_lead(leads, output_period, slot=None):
    """Flop clock leads on div_i folded by whole output periods into the slot nearest the flop's zero.

    The slot error is the number of output periods taken off, from the mean lead unless slot is
    given. A lead of a whole output period is one slot (div_i one period early), and a mean of
    exactly half a period goes to the slot above, so the folded mean lies in [-T/2, T/2)."""
    leads = np.asarray(leads, dtype=float)
    if leads.ndim != 1 or leads.size == 0 or not np.all(np.isfinite(leads)):
        raise ValueError("leads must be a finite, non-empty 1-D array")
    if not (np.isfinite(output_period) and output_period > 0):
        raise ValueError(f"output period must be positive, not {output_period}")
    if slot is None:
        slot = int(np.floor(leads.mean() / output_period + 0.5))
    elif isinstance(slot, bool) or int(slot) != slot:
        raise ValueError(f"slot must be a whole number, not {slot}")
    slot = int(slot)
    return leads - slot * output_period, slot
