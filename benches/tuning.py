"""The oscillator's frequency at every band and code, composed from one ctrl line's curve and the DAC's levels."""

import dataclasses
import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import dac  # noqa: E402
import ngrun  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from model.parameters import BANDS, CODES, FINE, LINES, SWITCHED, Tuning, line_levels, summed_line_capacitance  # noqa: E402

# Each transient starts from the operating point without the drive. The drive then shifts the
# varactor gates' mean level, which settles back through the gate resistors with a time constant
# near 5 ns at tt. Three windows after the first 4 cycles give the settled value by Aitken's
# extrapolation, within 0.03 fF at the curve's steepest point, against 0.16 fF for the last
# window alone (both against a 40 ns run of this deck at tt with 0.6 V on line 15).
# At 50 steps a cycle the curve differs from one at 100 by a common scale and offset, which the
# fit takes up, and by 0.008 fF at most beyond them.
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 4
WINDOW_CYCLES = 4
WINDOWS = 3
LEAST_VOLTAGES = 16
# Every second fine level is stepped. Against all 64 at tt, a single-code step of the composed
# table then differs by 6 kHz at most, where every fourth level gives 36 kHz.
FINE_STRIDE = 2
LEVEL_TOLERANCE = 0.5e-3
LEAST_FIT_CODES = 8
LISTED_STEPS = 8


# one line's capacitance against its level

def segment_deck(corner, frequency, swing, hold, voltages, cells=None, head=None):
    """The capbank alone with band lines low, tank_p and tank_n driven by vdd +- swing sin(2 pi f t),
    lines 0 to 14 at hold and line 15 at each of voltages in turn, one transient each.

    Each transient k writes segment<k>.txt with the currents of Vtank_p and Vtank_n."""
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    stop = (SETTLE_CYCLES + WINDOWS * WINDOW_CYCLES) * period
    runs = []
    for index, volts in enumerate(voltages):
        runs += [f"alter vline dc = {float(volts)!r}", "run", f"wrdata segment{index}.txt i(vtank_p) i(vtank_n)"]
    lines = " ".join(["line"] + ["hold"] * (LINES - 1))
    return f"""* capbank line 15 stepped at {frequency / 1e9:.4f} GHz, {swing:.4f} V a side
{head or ngrun.header(corner)}{cells or ngrun.cells(["capbank"])}
Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vhold hold 0 {float(hold)!r}
Vline line 0 {float(voltages[0])!r}
Vtank_p tank_p 0 sin({{vdd}} {swing:.9g} {frequency:.9g})
Vtank_n tank_n 0 sin({{vdd}} {-swing:.9g} {frequency:.9g})
Xbank tank_p tank_n 0 0 0 {lines} vdd vdd_logic 0 capbank

.option method=trap
.tran {step:.12g} {stop:.12g} 0 {step:.12g}
.control
{chr(10).join(runs)}
.endc
.end
"""


def quadrature_capacitance(time, current, frequency, swing, start, stop):
    """Differential capacitance from the fundamental's quadrature part between start and stop.

    current is the differential-mode current into tank_p, (i_p - i_n) / 2, while the tank has
    2 swing sin(2 pi f t) across it, so a capacitor C from each side to ground reads C / 2.
    The window should hold whole cycles."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError(f"capacitance needs two equal 1-D arrays, got {time.shape} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the current holds a NaN or an infinity, or its time does not rise")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if np.count_nonzero((time >= start) & (time <= stop)) < 8 * frequency * (stop - start):
        raise MeasureError("fewer than 8 samples a cycle in the window")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.interp(t, time, current)
    omega = 2 * np.pi * frequency
    quadrature = 2 / (stop - start) * np.trapezoid(i * np.cos(omega * t), t)
    return float(quadrature / (omega * 2 * swing))


def settled(values):
    """The limit of three readings that settle by a steady ratio (Aitken's delta-squared), or the last
    reading where they do not."""
    first, second, third = values
    ratio = (third - second) / (second - first) if second != first else 0.0
    if not 0 < ratio < 0.9:
        return float(third)
    return float(third + (third - second) * ratio / (1 - ratio))


def line_curve(voltages, totals, hold):
    """One line's capacitance from the whole bank's, C_total(V) - 15/16 C_total(hold).

    From the tank only differences between levels can be seen, so the bank's fixed share (the band
    switches off and the wiring) is spread evenly over the 16 lines. A common offset of every line
    moves into C_band when the tuning is fitted, and changes no frequency."""
    voltages = np.asarray(voltages, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if not voltages[0] <= hold <= voltages[-1]:
        raise MeasureError(f"hold level {hold} V lies outside the stepped {voltages[0]} to {voltages[-1]} V")
    return totals - (LINES - 1) / LINES * float(np.interp(hold, voltages, totals))


def read_segments(folder, frequency, swing, count):
    """Settled and last-window bank capacitances of each transient that segment_deck wrote."""
    period = 1.0 / frequency
    totals, last = [], []
    for index in range(count):
        data = ngrun.read_columns(Path(folder) / f"segment{index}.txt", ["vtank_p", "vtank_n"])
        # a source's current flows from its + node through it, so the current into the tank is -i
        current = (data["vtank_n"] - data["vtank_p"]) / 2
        windows = []
        for window in range(WINDOWS):
            start = (SETTLE_CYCLES + window * WINDOW_CYCLES) * period
            windows.append(quadrature_capacitance(data["time"], current, frequency, swing,
                                                  start, start + WINDOW_CYCLES * period))
        totals.append(settled(windows))
        last.append(windows[-1])
    return np.array(totals), np.array(last)


def run_segments(corner, folder, frequency, swing, hold, voltages, cells=None, head=None):
    """Run the segment deck in folder and return one line's large-signal curve.

    voltages must rise, 16 or more, and take in hold. Returns a dict: volts, line_f (one line's
    capacitance, see line_curve), total_f (the bank's differential capacitance, settled),
    last_window_f (before the extrapolation), hold_v, frequency_hz, swing_v, cpu_s and wall_s.
    cpu_s counts every child process that ended during the run, which is ngspice alone unless
    the caller runs others beside it."""
    volts = np.asarray(voltages, dtype=float)
    if volts.ndim != 1 or volts.size < LEAST_VOLTAGES:
        raise ValueError(f"the segment deck steps {LEAST_VOLTAGES} voltages or more, not {volts.size}")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise ValueError("the segment deck's voltages must be finite and rise")
    if not (frequency > 0 and swing > 0 and math.isfinite(frequency) and math.isfinite(swing)):
        raise ValueError(f"drive of {frequency} Hz and {swing} V a side")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("segment*.txt"):
        stale.unlink()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    ngrun.run(segment_deck(corner, frequency, swing, hold, volts, cells, head), folder, "segment")
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    totals, last = read_segments(folder, frequency, swing, volts.size)
    return {"volts": volts.tolist(), "line_f": line_curve(volts, totals, hold).tolist(),
            "total_f": totals.tolist(), "last_window_f": last.tolist(), "hold_v": float(hold),
            "frequency_hz": float(frequency), "swing_v": float(swing),
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, "wall_s": wall}


# the DAC's levels

@dataclasses.dataclass
class Levels:
    """Lines 0 to 14 at off_v or on_v, line 15 at fine_v[code % 64]; deviation_v is the largest
    difference of any code's line from that form."""

    off_v: float
    on_v: float
    fine_v: list
    deviation_v: float


def switched(codes):
    """Which of lines 0 to 14 the code's 4 MSBs turn on, shaped codes.shape + (15,)."""
    codes = np.asarray(codes)
    on = np.zeros(codes.shape + (LINES - 1,), dtype=bool)
    for bit, lines in SWITCHED.items():
        on[..., list(lines)] = ((codes >> bit) & 1).astype(bool)[..., None]
    return on


def compact_levels(lines):
    """Off, on and fine levels from every code's line levels (shape 1024 x 16, column k line k).

    Raises MeasureError where any code's line lies more than 0.5 mV off the compact form, because
    the composition takes every line of a kind at one level."""
    lines = np.asarray(lines, dtype=float)
    if lines.shape != (CODES, LINES):
        raise MeasureError(f"line levels of shape {lines.shape}, {(CODES, LINES)} expected")
    if not np.all(np.isfinite(lines)):
        raise MeasureError("the line levels hold a NaN or an infinity")
    codes = np.arange(CODES)
    on = switched(codes)
    coarse = lines[:, :LINES - 1]
    off_v = float(np.median(coarse[~on]))
    on_v = float(np.median(coarse[on]))
    fine_v = [float(np.median(lines[codes % FINE == value, LINES - 1])) for value in range(FINE)]

    deviation = np.abs(lines - line_levels(codes, off_v, on_v, fine_v))
    code, line = np.unravel_index(int(np.argmax(deviation)), deviation.shape)
    if deviation[code, line] > LEVEL_TOLERANCE:
        raise MeasureError(f"line {line} at code {code} sits {deviation[code, line] * 1e3:.2f} mV off the compact levels "
                           f"(off {off_v:.4f} V, on {on_v:.4f} V, fine from {fine_v[0]:.4f} V), "
                           f"{LEVEL_TOLERANCE * 1e3:g} mV allowed")
    return Levels(off_v, on_v, fine_v, float(deviation[code, line]))


def read_levels(folder):
    """Compact levels from the static sweep that dac.static_deck wrote into folder (static.txt)."""
    ctrl, _, _ = dac.measure_static(Path(folder))
    order = [dac.CTRL_NETS.index(f"ctrl{line}") for line in range(LINES)]
    return compact_levels(ctrl[:, order])


def run_levels(corner, folder, cells=None):
    """Run the DAC's static sweep in folder and return its compact levels."""
    ngrun.run(dac.static_deck(corner, cells), Path(folder), "dac_static")
    return read_levels(folder)


def sweep_voltages(levels, stride=FINE_STRIDE):
    """The levels that the segment deck steps: off, on, and every stride-th fine level with the
    fine line's ends, so that the curve is measured exactly where a 64-code boundary falls."""
    fine = levels.fine_v
    chosen = [levels.off_v, levels.on_v, min(fine), max(fine), fine[-1]] + fine[::stride]
    return sorted(set(chosen))


# the composition and its fit

def fit(measured, home, curve_v, curve_f, levels):
    """Tuning from oscillator runs; measured[band] maps each of its codes to the measured Hz.

    The home band's codes, 8 or more, give L and its C_band from a straight line fitted by least
    squares, 1 / (2 pi f)^2 = L C_band + L sum C_line. Every other band takes its C_band from its
    own codes with L fixed. Returns the Tuning and the residuals, a list of (band, code, measured
    Hz, composed minus measured Hz)."""
    if sorted(measured) != list(range(BANDS)) or any(not measured[band] for band in range(BANDS)):
        raise MeasureError(f"the fit needs one code or more in each of the {BANDS} bands")
    for band, points in measured.items():
        for code, frequency in points.items():
            good_code = isinstance(code, (int, np.integer)) and 0 <= code < CODES
            good_frequency = isinstance(frequency, (int, float, np.floating)) and math.isfinite(frequency) and frequency > 0
            if not (good_code and good_frequency):
                raise MeasureError(f"band {band}: code {code!r} at {frequency!r} Hz")
    if len(measured[home]) < LEAST_FIT_CODES:
        raise MeasureError(f"the home band has {len(measured[home])} codes, {LEAST_FIT_CODES} needed for the fit")

    def line_sum(codes):
        return summed_line_capacitance(np.asarray(codes), curve_v, curve_f, levels.off_v, levels.on_v, levels.fine_v)

    def inverse_square(frequencies):
        return 1.0 / (2 * np.pi * np.asarray(frequencies, dtype=float)) ** 2

    codes = sorted(measured[home])
    x = line_sum(codes)
    y = inverse_square([measured[home][code] for code in codes])
    if np.ptp(x) <= 0:
        raise MeasureError("the home band's codes all sum to one line capacitance, so L cannot be fitted")
    slope, intercept = np.polyfit(x * 1e15, y * 1e21, 1)
    inductance = slope * 1e-6
    if inductance <= 0:
        raise MeasureError(f"the fit gives L = {inductance:.4g} H: the frequency does not fall as the lines' capacitance rises")

    capacitance = []
    for band in range(BANDS):
        if band == home:
            capacitance.append(intercept * 1e-21 / inductance)
            continue
        own = sorted(measured[band])
        capacitance.append(float(np.mean(inverse_square([measured[band][code] for code in own]) / inductance
                                         - line_sum(own))))
    try:
        tuning = Tuning(inductance, capacitance, list(curve_v), list(curve_f), levels.off_v, levels.on_v, levels.fine_v)
    except ValueError as error:
        raise MeasureError(f"the fitted tuning is not valid: {error}") from error

    residuals = []
    for band in range(BANDS):
        for code in sorted(measured[band]):
            composed = float(tuning.frequency(band, code))
            residuals.append((band, int(code), float(measured[band][code]), composed - measured[band][code]))
    return tuning, residuals


def boundary_codes(codes, frequencies, target):
    """Codes around the 64-code boundary nearest where the band crosses target: both sides of it
    and the middle of the segment either side."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    crossing = float(np.interp(target, frequencies[::-1], codes[::-1]))
    boundary = int(min(max(FINE * round(crossing / FINE), FINE), CODES - FINE))
    return [boundary - FINE // 2, boundary - 1, boundary, boundary + FINE // 2]


# per-code figures

def code_figures(frequencies):
    """Single-code steps of one band's table, code k to k + 1 (positive where the frequency falls).

    gain_ratio is the largest step over the smallest, infinite where any step is zero or reversed;
    step_ratio is the largest step over the mean. smallest and largest list [code, Hz] of the
    extreme steps, and mean_step_by_lsb_hz the mean step from each value of code % 64."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (CODES,) or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"a band's table needs {CODES} finite frequencies")
    steps = frequencies[:-1] - frequencies[1:]
    mean = float(steps.mean())
    order = np.argsort(steps, kind="stable")
    lsb = np.arange(CODES - 1) % FINE
    return {
        "gain_ratio": float(steps.max() / steps.min()) if steps.min() > 0 else math.inf,
        "step_ratio": float(steps.max() / mean) if mean > 0 else math.inf,
        "mean_step_hz": mean,
        "smallest_step_hz": float(steps.min()),
        "largest_step_hz": float(steps.max()),
        "not_falling": int(np.count_nonzero(steps <= 0)),
        "smallest": [[int(code), float(steps[code])] for code in order[:LISTED_STEPS]],
        "largest": [[int(code), float(steps[code])] for code in order[::-1][:LISTED_STEPS]],
        "mean_step_by_lsb_hz": [float(steps[lsb == value].mean()) for value in range(FINE)],
    }


def figures(tuning, residuals, home, curve, levels):
    """The tuning, its fit and the home band's per-code figures as plain values for JSON.

    The Tuning's own fields are among them, so that Tuning.from_figures takes it back."""
    table = tuning.table(home)
    errors = [abs(residual) for _, _, _, residual in residuals]
    home_errors = [abs(residual) for band, _, _, residual in residuals if band == home]
    return {
        **dataclasses.asdict(tuning),
        "band": home,
        "codes": sorted(code for band, code, _, _ in residuals if band == home),
        "total_f": curve["total_f"],
        "last_window_f": curve["last_window_f"],
        "hold_v": curve["hold_v"],
        "frequency_hz": curve["frequency_hz"],
        "swing_v": curve["swing_v"],
        "level_deviation_mv": levels.deviation_v * 1e3,
        "residuals": [{"band": band, "code": code, "f_hz": measured, "residual_hz": residual}
                      for band, code, measured, residual in residuals],
        "fit_error_hz": max(errors),
        "home_fit_error_hz": max(home_errors),
        "span_hz": table[0] - table[-1],
        "steps": code_figures(table),
        "segment_cpu_s": curve["cpu_s"],
        "segment_wall_s": curve["wall_s"],
    }

