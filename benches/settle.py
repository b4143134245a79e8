"""Settling run: phase-domain oscillator and dividers fitted at the corner, the rest transistors, logic in d_cosim."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import divider  # noqa: E402
import ngrun  # noqa: E402
import osc  # noqa: E402
import tuning  # noqa: E402
from agree import reference_source  # noqa: E402
from benches import locked  # noqa: E402
from characterise import measure_tank  # noqa: E402
from logic_cosim import stage  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, phase_error, settled_at, transition_time  # noqa: E402
from measure.harmonic import harmonic  # noqa: E402
from measure.injection import harmonic_centre, trough_offsets  # noqa: E402
from model.parameters import LINES, line_levels, summed_line_capacitance  # noqa: E402

CELLS = ["varactor_dac", "ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"]
LIBRARY = ngrun.ROOT / "spice/phase_oscillator.sp"

# oscillator runs: the tank starts below its swing and relaxes at constant tail current
RUN = 4e-9
SKIP = 0.3e-9
NEAR = 0.12
SEARCH_STEP = 128
F_TOLERANCE = 1e6
# a fit point at the code that the alignment offset puts on, and spare codes where the search left
# fewer than LEAST_FIT_CODES at the band
LOCAL = (32,)
SPARE = (-32, 64, -64)
LEAST_FIT_CODES = 3

# Line curve: the segment deck steps CURVE_MARGIN beyond the DAC's levels, because a line swings
# past them while it settles. The curve reaches the deck as straight pieces, FUNCTION_STEPS between
# measured points. On the tt curve of the redrawn bank four pieces keep the composed frequency
# within 0.1% of one code's step at every code (16 kept 0.01%), and each of the 16 calls a
# time point costs a search through the pieces.
CURVE_MARGIN = 0.03
FUNCTION_STEPS = 4
# A stop time written to 6 digits ended the segment deck's record 3 fs short of its last window at
# tt, so the drive's period is rounded to PERIOD_GRID, on which 16 periods write exactly.
PERIOD_GRID = 1e-14

# line load: .ac of the capbank at one line, fitted from LOAD_BAND[0] to LOAD_BAND[1]
LOAD_BAND = (1e6, 1e9)
LOAD_POINTS = 10
LOAD_TOLERANCE = 0.05
LOAD_LEAST_SLOW = 0.01

# transistor oscillator and injector in lock: run length, and the reference periods read at its end
TRANSISTOR_LOCK = 40e-9
TRANSISTOR_PERIODS = 4

# divider run: bias start-up, then a few divided cycles of a sine tank at 16 fref
DIVIDER_SETTLE = 8e-9
TANK_OHMS = 5.0

# Pulse run: the transistor injector into a still tank, its current's centre read over
# PULSE_PERIODS reference periods from PULSE_FROM. The lock run's window is placed on it.
PULSE_FROM = 8e-9
PULSE_PERIODS = 4

# Lock run, under the settling run's window. Injection comes on at INJECT. The lock is read over
# the 8 reference cycles before SHUT, where the window shuts and the tank is held still. The trim
# steps through TRIM_CODES from SWEEP_FROM (in reference periods), one replica output cycle
# (8 reference cycles) each, after the replica's first edge, whose delay is off by some 300 ps. The
# codes between are interpolated, because the delay rises nearly evenly with the code.
INJECT = 20e-9
MEASURE_FROM = 60e-9
SHUT = 90e-9
TRIM_CODES = (0, 5, 10, 15)
CYCLES_PER_TRIM = 8
SWEEP_FROM = 16.75

# The replica's output converter couples r4_p and r4_n into its inverters through CFIp and CFIn,
# which charge through RFIp and RFIn with a time constant of 20 to 30 ns. From empty capacitors
# the replica's delay was still 1 to 4 ps short at 100 to 175 ns at tt. Both are preset to the
# operating point's r4 less fvm, and the delay then settles by the second edge.
REPLICA_NODES = ("fvm", "r4_p", "r4_n")
# The chain's operating point: at tt on the redrawn capbank the plain Newton solve and every
# fallback after it failed (4 CPU minutes), while going straight to gmin stepping solved it in 15 s.
# Bench locked found the reverse at slow, so the other way is tried where the first fails.
OPERATING_POINT_OPTIONS = (".option noopiter", "")

# Search for the settling run's equilibrium: the flop itself decides, as in the loop, on the
# settling run's tank and dividers held at one code at a time. The code starts where the
# phase-domain lock's own equations put the flop clock on div_i. At the first flop clock after
# SEARCH_FROM the code jumps by the lead there over the equations' lead per code, up to JUMP
# codes, because their zero lay 16 codes from the flop's at tt. It then steps by SEARCH_STEPS
# after each flop clock. Each decision is read DECIDE_AFTER the clock edge, past the flop's
# resolution (up to 0.75 ns near its zero).
SEARCH_STEPS = (4, 2, 1, 1)
SEARCH_FROM = 55e-9
DECIDE_AFTER = 2e-9
JUMP = 24
MODEL_SPAN = 96

# window round the measured pulse centre in the settling run: from 150 ps before to 250 ps after
WINDOW_CENTRE = 50e-12
WINDOW_HALF = 200e-12
WINDOW_SOFT = 20e-12

# Start of the settling run. The tank's phase stands still until injection is enabled, 0.2 of a
# cycle ahead of the pulse, with the dividers in slot -1, the slot before the one whose div_i
# follows the trough at the pulse: alignment then reads early first, and a single hold ends it
# when the replica matches the divider.
START_ERROR = 0.2
START_SLOT = -1
SLOT_TEXT = ("holds counts the holds that the logic issued from the start of bench settle. At the start, "
             "the instant the logic enables injection, the tank is 0.2 of an output cycle ahead of the "
             "injected pulse centre, and div_i rises the divider delay after the tank_p trough one output "
             "period before the trough nearest that centre (slot -1). Each hold moves div_i one output "
             "period later. A whole-chain bench reproduces the slot by starting its divider so that div_i "
             "follows that trough and issuing the same number of holds.")
RESET_NS = 20.0
# a warm start's alignment offset: half of fL_min through FINE_GAIN's reset value
ALIGN_OFFSET = 25
WINDOW = 64
# The run stops WINDOW reference cycles and a margin after the slow gear (locked) or at the limit.
# From the predicted code the slow gear should come after a few fast-gear steps (115 ns a code)
# and one 64-decision window (819 ns), so LIMIT_NS only caps a run whose prediction missed.
LIMIT_NS = 2500.0
CHUNK = 200e-9
MARGIN_CYCLES = 3
GEAR_AFTER = 100e-9
# Steps of 100 ps and more fail to converge at slow (an HBT's self-heating goes to NaN), and the
# replica's start-up failed at 200 ps at tt, so the step is held to MAX_STEP, and a
# source of breakpoints holds it to PACE_STEP until PACE_UNTIL. ngspice drops trtol to 1 for a deck
# with XSPICE devices; the decks set 2 (xtrtol), because 7 let the step grow through an edge at slow.
MAX_STEP = "50p"
PACE_STEP = 20e-12
PACE_UNTIL = 40e-9
SETTLED_PS = 3.0
# div_i's edge in the lock run, where div_i only loads the flop; the settling run takes the
# transistor divider's own rise (sharpness)
SHARP = 40.0

RECORDED = (["ref_in", "pulse_centre", "div_i", "replica_clk", "early", "hold", "inj_en", "locked", "lock_lost", "cal_fail", "psi",
             "amp", "xosc.cline"] + ngrun.bus("band", 3) + ngrun.bus("code", 10) + ngrun.bus("trim", 4))
SIGNALS = [name.replace("xosc.", "") for name in RECORDED]


# oscillator fit

def cycle_amplitudes(time, values, edges):
    """Centre, frequency and fundamental amplitude of each cycle between successive edges.

    The fundamental rather than half the peak to peak, because the phase-domain tank's amplitude is
    that of a cosine and the injected pulses dent the troughs of a locked tank."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    centres, f, amplitude = [], [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        t = np.concatenate([[start], time[inside], [stop]])
        v = np.interp(t, time, values)
        length = stop - start
        phasor = 2 * np.trapezoid(v * np.exp(-2j * np.pi * (t - start) / length), t) / length
        centres.append(0.5 * (start + stop))
        f.append(1 / length)
        amplitude.append(abs(phasor))
    return np.array(centres), np.array(f), np.array(amplitude)


def relaxation(time, differential, skip=SKIP, near=NEAR):
    """Settled frequency and swing of a tank relaxing towards its swing, with the slope of frequency
    against amplitude and the amplitude's time constant.

    Each cycle between rising zero crossings gives a frequency and an amplitude. The amplitude is
    fitted as a settled value plus a decaying exponential, and the frequency as a line in the
    amplitude over the cycles within `near` of the settled amplitude."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    edges = crossings(time, differential, 0.0, "rise")
    edges = edges[edges >= time[0] + skip]
    if edges.size < 8:
        raise MeasureError(f"{edges.size} cycles after {skip * 1e9:.2f} ns, 8 needed")
    centres, f, amplitude = cycle_amplitudes(time, differential, edges)

    t = centres - centres[0]
    guess = (amplitude[-1], amplitude[0] - amplitude[-1], max(t[-1] / 5, 1e-12))
    try:
        (settled, step, tau), _ = curve_fit(lambda x, a, b, c: a + b * np.exp(-x / c), t, amplitude, p0=guess,
                                           maxfev=4000)
    except RuntimeError as error:
        raise MeasureError(f"amplitude fit failed: {error}") from error
    if not (settled > 0 and 0 < tau < t[-1]):
        raise MeasureError(f"amplitude fit out of range: settled {settled:.4g} V, tau {tau:.3g} s")
    used = np.abs(amplitude / settled - 1) <= near
    if used.sum() < 4 or np.ptp(amplitude[used]) < 1e-3 * settled:
        raise MeasureError("too few cycles near the settled amplitude for the slope")
    slope, f_settled = np.polyfit(amplitude[used] - settled, f[used], 1)
    return {"f_hz": float(f_settled), "amplitude_v": float(settled), "slope_hz_per_v": float(slope),
            "tau_s": float(tau), "cycles": int(used.sum())}


def oscillator_run(corner, folder, band, code):
    """One transistor oscillator run with its real loads, fitted as it relaxes."""
    name = f"b{band}_c{code}"
    run_folder = Path(folder) / "oscillator" / name
    run_folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(osc.deck(corner, band, code, RUN, kicks=(osc.FULL_KICK,)), run_folder, name)
    data = ngrun.read_columns(run_folder / "tank.txt", ["tank_p", "tank_n", "idd", "idd_logic"])
    found = relaxation(data["time"], data["tank_p"] - data["tank_n"])
    late = data["time"] >= RUN / 2
    found.update({"band": band, "code": code,
                  "dc_v": float(np.mean(0.5 * (data["tank_p"][late] + data["tank_n"][late])))})
    return found


def band_search(corner, runs):
    """Binary search over the bands at code 512, then the nearer of the two bands round 16 fref."""
    target = 16 * corner.fref
    low, high = 0, 7
    while high - low > 1:
        middle = (low + high) // 2
        run = runs(middle, 512)
        # a higher band number has more capacitance and a lower frequency
        if run["f_hz"] > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda band: abs(runs(band, 512)["f_hz"] - target))


def code_search(corner, band, runs):
    """Code nearest 16 fref at the band: a bracket from code 512, then secant steps inside it.

    The frequency falls with the code but its slope changes many times over within a segment (the
    string tap's varactor), so each step stays inside the bracket and halves it when the secant
    would land next to an end."""
    target = 16 * corner.fref
    above, below = None, None
    code, step = 512, SEARCH_STEP
    for _ in range(4):
        run = runs(band, code)
        if run["f_hz"] > target:
            above = run
            if below is not None:
                break
            code = min(code + step, 1023)
        else:
            below = run
            if above is not None:
                break
            code = max(code - step, 0)
        step *= 2
    if above is None or below is None:
        raise MeasureError(f"band {band}: 16 fref is outside the codes run")
    while below["code"] - above["code"] > 4 and min(above["f_hz"] - target, target - below["f_hz"]) > F_TOLERANCE:
        span = below["code"] - above["code"]
        code = above["code"] + round(span * (above["f_hz"] - target) / (above["f_hz"] - below["f_hz"]))
        if code - above["code"] < 2 or below["code"] - code < 2:
            code = above["code"] + span // 2
        run = runs(band, code)
        if run["f_hz"] > target:
            above = run
        else:
            below = run
    nearest = min((above, below), key=lambda run: abs(run["f_hz"] - target))
    gain = (below["f_hz"] - above["f_hz"]) / (below["code"] - above["code"])
    return nearest["code"], gain


def frequency_curve(runs_done, band):
    """Code and settled frequency of every run at the band, sorted by code."""
    return sorted((run["code"], run["f_hz"]) for (b, _), run in runs_done.items() if b == band)


# tuning at the band

def dac_lines(levels, code):
    """The 16 ctrl levels at one code, line 0 first, from the DAC's compact levels."""
    return line_levels(code, levels.off_v, levels.on_v, levels.fine_v).tolist()


def segment_frequency(frequency):
    return 1 / (round(1 / frequency / PERIOD_GRID) * PERIOD_GRID)


def segment_voltages(levels, margin=CURVE_MARGIN):
    """The segment deck's levels, with one step beyond the lowest and the highest level."""
    voltages = tuning.sweep_voltages(levels)
    every = [levels.off_v, levels.on_v, *levels.fine_v]
    return sorted(set(voltages) | {min(every) - margin, max(every) + margin})


def composition(points, pivot, curve_v, curve_f, levels):
    """Inductance and band capacitance of the band's tuning, fitted to its (code, Hz) runs.

    1 / (2 pi f)^2 = L C_band + L sum C_line is a straight line in the summed line capacitance. Its
    slope L is fitted by least squares through the pivot code's run, so the composition meets that
    run exactly, because the lock run and the amplitude term are solved there. Returns L, C_band and each code's
    residual (composed less measured, Hz)."""
    codes = [code for code, _ in points]
    frequencies = np.array([f for _, f in points], dtype=float)
    if len(set(codes)) != len(codes) or len(codes) < LEAST_FIT_CODES:
        raise MeasureError(f"the tuning needs {LEAST_FIT_CODES} distinct codes at the band, not {codes}")
    if pivot not in codes:
        raise MeasureError(f"pivot code {pivot} is not among the band's runs {codes}")
    if not all(isinstance(code, (int, np.integer)) and 0 <= code < 1024 for code in codes):
        raise MeasureError(f"codes {codes} lie off the DAC")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise MeasureError(f"frequencies {frequencies} are not all finite and positive")

    lines = summed_line_capacitance(np.array(codes), curve_v, curve_f, levels.off_v, levels.on_v, levels.fine_v)
    if not np.all(np.isfinite(lines)):
        raise MeasureError("a DAC level lies off the line curve")
    inverse = 1 / (2 * np.pi * frequencies) ** 2
    at = codes.index(pivot)
    spread = lines - lines[at]
    if not np.any(spread):
        raise MeasureError(f"codes {codes} all sum to one line capacitance, so L cannot be fitted")
    inductance = float(np.dot(spread, inverse - inverse[at]) / np.dot(spread, spread))
    if inductance <= 0:
        raise MeasureError(f"the fit gives L = {inductance:.4g} H: the frequency does not fall as the lines' capacitance rises")
    band = float(inverse[at] / inductance - lines[at])
    if band <= 0:
        raise MeasureError(f"the fit gives a band capacitance of {band:.4g} F")
    composed = 1 / (2 * np.pi * np.sqrt(inductance * (band + lines)))
    return {"inductance_h": inductance, "band_capacitance_f": band,
            "residuals": [(int(code), float(f), float(c - f)) for code, f, c in zip(codes, frequencies, composed)]}


def line_function(curve_v, curve_f):
    """.func ph_cline(v), one line's capacitance in pF at level v, held at the curve's ends.

    The model's tuning interpolates the curve by PCHIP. The deck takes that PCHIP on
    FUNCTION_STEPS straight pieces between measured points, because a B-source's pwl is linear."""
    volts = np.asarray(curve_v, dtype=float)
    farads = np.asarray(curve_f, dtype=float)
    if volts.ndim != 1 or volts.shape != farads.shape or volts.size < 2:
        raise MeasureError(f"a line curve needs two equal lists of two points or more, got {volts.shape} and {farads.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(farads))) or np.any(np.diff(volts) <= 0):
        raise MeasureError("the line curve holds a NaN or an infinity, or its levels do not rise")
    if np.any(farads <= 0):
        raise MeasureError("the line curve holds a capacitance of zero or below")
    pieces = [np.linspace(low, high, FUNCTION_STEPS, endpoint=False) for low, high in zip(volts[:-1], volts[1:])]
    grid = np.concatenate(pieces + [volts[-1:]])
    values = PchipInterpolator(volts, farads)(grid) * 1e12
    pairs = ", ".join(f"{v:.12g}, {c:.12g}" for v, c in zip(grid, values))
    return f".func ph_cline(v) {{pwl(min(max(v, {volts[0]:.12g}), {volts[-1]:.12g}), {pairs})}}"


def load_deck(corner, band, level, hold, cells=None, head=None):
    """The capbank at one band with its tank held at vdd: line 15 at level with a unit AC drive, the
    others at hold. Writes load.txt with the frequency and line 15's source current."""
    bands = "\n".join(f"Vband{k} band{k} 0 {{{(band >> k) & 1}*vdd_logic}}" for k in (2, 1, 0))
    lines = " ".join(["line"] + ["hold"] * (LINES - 1))
    low, high = LOAD_BAND
    return f"""* capbank line 15 load at {level:.4f} V, band {band}, tank held at vdd
{head or ngrun.header(corner)}{cells or ngrun.cells(["capbank"])}
Vdd vdd 0 {{vdd}}
Vdd_logic vdd_logic 0 {{vdd_logic}}
Vtank_p tank_p 0 {{vdd}}
Vtank_n tank_n 0 {{vdd}}
{bands}
Vhold hold 0 {float(hold)!r}
Vline line 0 dc {float(level)!r} ac 1
Xbank tank_p tank_n band2 band1 band0 {lines} vdd vdd_logic 0 capbank

.control
ac dec {LOAD_POINTS} {low:.6g} {high:.6g}
wrdata load.txt i(vline)
.endc
.end
"""


def read_load(folder):
    """Frequency and line admittance from load.txt; a source's current flows from its + node
    through it, so the current into the line is -i."""
    path = Path(folder) / "load.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, 3 expected (frequency, real, imaginary)")
    return data[:, 0], -(data[:, 1] + 1j * data[:, 2])


def load_network(frequency, admittance):
    """The line load as a fast capacitance to ground beside a slow one behind a resistor.

    The admittance j w Cfast + j w Cslow / (1 + j w R Cslow) is fitted for the least relative misfit
    over the band. Returns fast_f, slow_f, slow_ohm and misfit, the largest relative misfit."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 2 * LOAD_POINTS:
        raise MeasureError(f"the line load needs {2 * LOAD_POINTS} points or more, got {frequency.shape} and {admittance.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError("the line admittance holds a NaN or an infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the load's frequencies are not positive and rising")
    omega = 2 * np.pi * frequency
    capacitance = admittance / (1j * omega)
    if np.any(capacitance.real <= 0):
        raise MeasureError("the line's admittance is not capacitive over the band")

    scale = np.abs(capacitance)
    target = np.concatenate([(capacitance / scale).real, (capacitance / scale).imag])
    taus = np.geomspace(0.1 / omega[-1], 10 / omega[0], 2001)
    best = None
    for tau in taus:
        basis = np.stack([np.ones_like(omega), 1 / (1 + 1j * omega * tau)], axis=1) / scale[:, None]
        values, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]), target, rcond=None)
        misfit = float(np.max(np.abs((values[0] + values[1] / (1 + 1j * omega * tau)) / capacitance - 1)))
        if best is None or misfit < best[0]:
            best = (misfit, tau, values)
    misfit, tau, (fast, slow) = best
    if tau in (taus[0], taus[-1]) or fast < 0 or slow < LOAD_LEAST_SLOW * (fast + slow):
        raise MeasureError(f"the line load shows no slow part within {LOAD_BAND[0]:.3g} to {LOAD_BAND[1]:.3g} Hz "
                           f"(fast {fast:.4g} F, slow {slow:.4g} F, time constant {tau:.3g} s)")
    if misfit > LOAD_TOLERANCE:
        raise MeasureError(f"the line load's network misses its admittance by {misfit:.1%}, {LOAD_TOLERANCE:.0%} allowed")
    return {"fast_f": float(fast), "slow_f": float(slow), "slow_ohm": float(tau / slow), "misfit": misfit}


def line_load(corner, folder, band, levels, cells=None, head=None):
    """The capbank's load on one ctrl line, midway between the off and on levels, the others off."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "load.txt").unlink(missing_ok=True)
    level = 0.5 * (levels.off_v + levels.on_v)
    ngrun.run(load_deck(corner, band, level, levels.off_v, cells, head), folder, "load")
    return {"level_v": level, **load_network(*read_load(folder))}


def fit_tuning(corner, folder, fit):
    """The band's tuning and the line load, from this run's DAC sweep, segment deck and .ac."""
    folder = Path(folder)
    (folder / "dac").mkdir(parents=True, exist_ok=True)
    levels = tuning.run_levels(corner, folder / "dac")
    curve = tuning.run_segments(corner, folder / "segments", segment_frequency(fit["f_start_hz"]),
                                fit["amplitude_v"] / 2, levels.off_v, segment_voltages(levels))
    composed = composition(fit["points"], fit["code"], curve["volts"], curve["line_f"], levels)
    return {"tuning": {"levels": levels, "curve_v": curve["volts"], "curve_f": curve["line_f"],
                       "segment_cpu_s": curve["cpu_s"], **composed},
            "load": line_load(corner, folder / "line_load", fit["band"], levels)}


# divider delay

def divider_delay(corner, folder, pulse_offset, swing):
    """Tank_p trough to div_i of the transistor divider chain in lock, and div_i's 20-80 % rise.

    The tank is a sine at 16 fref and the locked swing a side, held through TANK_OHMS a side, as in
    the replica bench, with the transistor injector's pulses on its troughs and div_i loaded as in
    the core. The flop's input alone adds some 28 ps at tt to the delay into the divider bench's 6 fF."""
    fin = 16 * corner.fref
    period = 1 / corner.fref
    run_folder = Path(folder) / "divider"
    run_folder.mkdir(parents=True, exist_ok=True)
    tstop = divider.START + DIVIDER_SETTLE + 2 * period
    names = divider.vector_names()

    # tank_p troughs fall at START + (0.75 + k) / fin; each pulse centre is put on one
    start = (divider.START + 0.75 / fin - pulse_offset) % period
    cells = "" if "SIGNOFF_NETLIST" in os.environ else ngrun.cells(["ref_buffer", "injector", "bb_flop"])
    extra = (f'* the injector on the tank, its pulses on the troughs\n{cells}.include "{ngrun.STDCELLS}"\n'
             f"{reference_source(corner, (), start)}\n"
             "xref ref_in ref_clk vdd_logic 0 ref_buffer\n"
             "xinj ref_clk vdd_logic tank_p tank_n pulse_centre ib_inj vdd vdd_logic 0 injector\n"
             "* div_i's loads in the core: the sampling flop's input and the logic's input buffer\n"
             "xflop div_i 0 early vdd_logic 0 bb_flop\n"
             "xlogic_div_i logic_div_i div_i vdd_logic 0 sg13g2_buf_1\n")
    deck = divider.divider_deck(corner, fin, tstop, vectors=names, extra=extra, amplitude=swing)
    for side in ("rtp src_p tank_p", "rtn src_n tank_n"):
        if f"{side} 50\n" not in deck:
            raise ngrun.SimulationError(f"the divider deck has no line {side} 50")
        deck = deck.replace(f"{side} 50\n", f"{side} {TANK_OHMS:g}\n")
    ngrun.run(deck, run_folder, "divider")
    wave = ngrun.read_columns(run_folder / "wave.txt", names)
    delay, _ = divider.chain_delay(wave, corner, fin, tstop - 0.1e-9)
    high = corner.vdd_logic
    rise = transition_time(wave["time"], wave["div_i"], 0.2 * high, 0.8 * high, "rise", tstop - 2 * period)
    return delay, rise


def sharpness(corner, rise):
    """ph_sharp that gives the phase-domain div_i the transistor div_i's 20-80 % rise.

    div_i is vlogic*(0.5+0.5*tanh(ph_sharp*sin(2*pi*count/16))), and count runs at 16 fref."""
    return 2 * np.arctanh(0.6) / (2 * np.pi * corner.fref * rise)


# phase-domain deck

def phase_parameters(corner, fit, t0, delay, slot, centre, half, gate, sharp=SHARP):
    """The library's parameters and functions. Times of the window are in reference periods."""
    period = 1 / corner.fref
    values = {
        "ph_fref": corner.fref, "ph_t0": t0, "ph_vdc": fit["dc_v"], "ph_cside": fit["cside_f"],
        "ph_a0": fit["amplitude_v"], "ph_tau": fit["tau_s"], "ph_slope": fit["slope_hz_per_v"],
        "ph_cinj": fit["cinj_f"], "ph_delay": delay, "ph_slot": slot, "ph_vlogic": corner.vdd_logic,
        "ph_centre": centre / period, "ph_half": half / period, "ph_soft": WINDOW_SOFT / period, "ph_sharp": sharp,
        "ph_l": fit["tuning"]["inductance_h"], "ph_cband": fit["tuning"]["band_capacitance_f"],
        "ph_cfast": fit["load"]["fast_f"], "ph_cslow": fit["load"]["slow_f"], "ph_rslow": fit["load"]["slow_ohm"],
    }
    lines = [f".param {name}={value:.9e}" for name, value in values.items()]
    lines += [
        line_function(fit["tuning"]["curve_v"], fit["tuning"]["curve_f"]),
        ".func ph_ramp(t) {min(1, t/2n)}",
        ".func ph_u(t) {(t-ph_t0)*ph_fref - floor((t-ph_t0)*ph_fref + 0.5)}",
        ".func ph_a(t) {tanh((ph_u(t)-ph_centre+ph_half)/ph_soft)}",
        ".func ph_b(t) {tanh((ph_u(t)-ph_centre-ph_half)/ph_soft)}",
        ".func ph_dwin(t) {ph_gate(t)*0.25*ph_fref/ph_soft*((1-ph_a(t)*ph_a(t))*(1-ph_b(t)) - (1+ph_a(t))*(1-ph_b(t)*ph_b(t)))}",
        ".func ph_theta(t, p) {6.283185307179586*(16*ph_fref*(t-ph_t0) + p) + 3.141592653589793}",
        f".func ph_gate(t) {{{gate}}}",
        f'.include "{LIBRARY}"',
    ]
    return "\n".join(lines) + "\n"


def pace():
    """A dummy source whose corners are breakpoints every PACE_STEP through the start-up."""
    count = int(round(PACE_UNTIL / PACE_STEP))
    points = " ".join(f"{k * PACE_STEP:.4e} {k % 2}" for k in range(count + 1))
    return f"vpace pace 0 pwl({points})\nrpace pace 0 1k\n"


def oscillator_instance(ctrl, run):
    return (f"xosc tank_p tank_n {ctrl}\n+ inj_p inj_n {run} psi amp fdev vdd_logic gnd phase_oscillator\n"
            "xdiv psi fdev hold rst div_i div_q vdd_logic gnd phase_divider\n")


def load_levels(levels, code, prefix="xosc"):
    """The line loads' slow parts at the DAC's settled levels."""
    lines = dac_lines(levels, code)
    return "\n".join(f".ic v({prefix}.xg{line}.slow)={level:.5f}" for line, level in enumerate(lines))


def trim_sources(corner, start):
    """Each trim bit through a kit buffer, stepping through TRIM_CODES every CYCLES_PER_TRIM reference cycles."""
    period = 1 / corner.fref
    lines = []
    for bit in range(4):
        points = [(0.0, 0.0)]
        for number, code in enumerate(TRIM_CODES):
            at = start + number * CYCLES_PER_TRIM * period
            level = corner.vdd_logic * ((code >> bit) & 1)
            if level != points[-1][1]:
                points += [(at, points[-1][1]), (at + 50e-12, level)]
        lines.append(ngrun.driven(f"trim{bit}", " ".join(f"{t:.6e} {v:.4g}" for t, v in points)))
    return "".join(lines)


def idle_injector(corner, title, more=()):
    """Top of a deck with the bias cell, ref_buffer and the injector enabled under a still reference."""
    return f"""* {title}
{ngrun.header(corner)}{ngrun.cells(["bias", "ref_buffer", "injector", *more])}
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}
xbias vdd gnd vdd_logic ib_osc ib_cml ib_inj vbase bias
vref ref_in 0 0
xref ref_in ref_clk vdd_logic gnd ref_buffer
vinj inj_en 0 {{vdd_logic}}
xinj ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd injector
"""


def bias_lines(corner, folder, band, code):
    """Voltages of the bias cell's ib_cml and ib_inj lines at the whole chain's operating point, at the
    fitted band and code with reset asserted, and the replica's REPLICA_NODES there. The lock and
    settling runs hold the lines there and leave the bias cell out, which saves 41 PSP and 7 HBT
    evaluations an iteration; its start-up is not part of either run."""
    code_nets, code_ties = ngrun.ties("code", code, 10)
    straps = {"band": band, "trim": 0, "holds": 0}
    names = ["ib_cml", "ib_inj"] + [f"xrep.{node}" for node in REPLICA_NODES]
    run_folder = Path(folder) / "bias"
    run_folder.mkdir(parents=True, exist_ok=True)
    for option in OPERATING_POINT_OPTIONS:
        deck = (f"* bias lines at the chain's operating point at {corner.name}\n{option}\n"
                + locked.chain(corner, straps, code_ties, code_nets)
                + ".control\nop\nprint " + " ".join(f"v(xcore.{name})" for name in names) + "\n.endc\n.end\n")
        try:
            log = ngrun.run(deck, run_folder, "bias")
            break
        except ngrun.SimulationError as failure:
            print(f"# bias operating point with {option!r} failed: {failure}")
    else:
        raise MeasureError(f"the chain's operating point failed with every one of {OPERATING_POINT_OPTIONS}")
    found = {}
    for line in log.splitlines():
        for name in names:
            if line.strip().startswith(f"v(xcore.{name}) "):
                found[name] = float(line.split("=")[1])
    if set(found) != set(names):
        raise MeasureError(f"no {', '.join(sorted(set(names) - set(found)))} in the operating point log")
    replica = {node: found.pop(f"xrep.{node}") for node in REPLICA_NODES}
    return found, replica


def replica_preset(replica, instance="xrep"):
    """.ic lines that charge the replica's converter couplings to their operating point."""
    coupled = replica["fvm"] - 0.5 * (replica["r4_p"] + replica["r4_n"])
    return f".ic v({instance}.fx0p)={coupled:.5f} v({instance}.fx0n)={coupled:.5f}\n"


def bias_sources(lines):
    """The bias lines rise with the supplies."""
    return "".join(f"v{name} {name} 0 pwl(0 0 2n {value:.6f})\n" for name, value in sorted(lines.items()))


def pulse_deck(corner, bias, reference_start, stop):
    """ref_buffer and the transistor injector sinking from a tank held at vdd."""
    return f"""* pulse run at {corner.name}: the transistor injector into a still tank
{ngrun.header(corner)}{ngrun.cells(["ref_buffer", "injector"])}
* supplies ramp in 2 ns and the run starts with uic
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})
{bias_sources(bias)}{reference_source(corner, (), reference_start)}
xref ref_in ref_clk vdd_logic gnd ref_buffer
vinj inj_en 0 pwl(0 0 2n {{vdd_logic}})
vtp tank_p 0 pwl(0 0 2n {{vdd}})
vtn tank_n 0 pwl(0 0 2n {{vdd}})
xinj ref_clk inj_en tank_p tank_n pulse_centre ib_inj vdd vdd_logic gnd injector
{pace()}.options klu method=gear
.control
tran 2p {stop:.6e} 0 {MAX_STEP} uic
wrdata pulse.txt v(pulse_centre) i(vtp) i(vtn)
.endc
.end
"""


def pulse_offset(corner, wave, reference_start):
    """Centre of the differential sink current after the reference edge, over the last PULSE_PERIODS periods.

    A source's current flows from its + node through it, so each side's sink is -i."""
    period = 1 / corner.fref
    t = wave["time"]
    centres = crossings(t, wave["pulse_centre"], corner.vdd_logic / 2)
    if centres.size < PULSE_PERIODS + 1 or t[-1] - t[0] < (PULSE_PERIODS + 1) * period:
        raise MeasureError(f"{centres.size} pulse_centre edges in {(t[-1] - t[0]) * 1e9:.1f} ns, "
                           f"{PULSE_PERIODS + 1} needed")
    current = 0.5 * (wave["vtn"] - wave["vtp"])
    span = t >= t[-1] - (PULSE_PERIODS + 0.5) * period
    try:
        centre = harmonic_centre(t[span], current[span], corner.fref, 16, centres[-1] + 0.1e-9, periods=PULSE_PERIODS)
    except ValueError as error:
        raise MeasureError(f"pulse run: {error}") from error
    return float((centre - reference_start) % period)


def pulse_run(corner, folder, bias, reference_start):
    run_folder = Path(folder) / "pulse"
    run_folder.mkdir(parents=True, exist_ok=True)
    stop = PULSE_FROM + PULSE_PERIODS * (1 / corner.fref)
    ngrun.run(pulse_deck(corner, bias, reference_start, stop), run_folder, "pulse")
    return pulse_offset(corner, ngrun.read_columns(run_folder / "pulse.txt", ["pulse_centre", "vtp", "vtn"]),
                        reference_start)


def lock_deck(corner, fit, bias, replica, reference_start, offset, stop):
    """Reference, injector, replica and flop on the fitted tank at the fit's code, under the settling
    run's window placed on the pulse run's centre.

    The divider's delay is not known yet, so div_i here only loads the flop, with no delay."""
    period = 1 / corner.fref
    gate = f"0.5-0.5*tanh((t-{SHUT:.4e})/50p)"
    return fixed_code_deck(
        corner, fit, bias, replica, reference_start,
        f"lock run at {corner.name}: fitted tank, transistor injector and replica",
        phase_parameters(corner, fit, reference_start + offset, 0.0, 0, WINDOW_CENTRE, WINDOW_HALF, gate),
        static_lines(fit["tuning"]["levels"], fit["code"]), "vdd_logic", 0.0,
        trim_sources(corner, SWEEP_FROM * period), "trim3 trim2 trim1 trim0",
        sweep_control(corner, stop, "lock.txt"))


def sweep_control(corner, stop, record):
    """Run to the last trim's replica edge and write the run.

    From the last trim step the run waits for replica_clk to be low and then halts once it is high,
    which saves up to a replica output cycle before stop."""
    last = stop - CYCLES_PER_TRIM / corner.fref
    return (f"stop when time > {last + 0.5e-9:.6e}\ntran 2p {stop:.6e} 0 {MAX_STEP} uic\n"
            f"delete all\nstop when v(replica_clk) < {0.1 * corner.vdd_logic:.4f}\nresume\n"
            f"delete all\nstop when v(replica_clk) > {0.9 * corner.vdd_logic:.4f}\nresume\n"
            f"wrdata {record} {vectors(LOCK_SIGNALS)}\n")


def static_lines(levels, code):
    """The ctrl lines held at one code, their loads' slow parts at the same levels."""
    sources = "\n".join(f"vctrl{line} ctrl{line} 0 {level:.5f}" for line, level in enumerate(dac_lines(levels, code)))
    return f"{sources}\n{load_levels(levels, code)}\n"


def searched_lines(levels, start, span):
    """The ctrl lines at the code that the node code_value holds, over start - span to start + span.

    A line that one of those codes moves follows code_value through a pwl of its levels, which meets
    them at every whole code."""
    codes = np.arange(max(start - span, 0), min(start + span, 1023) + 1)
    table = np.array([dac_lines(levels, code) for code in codes])
    lines = [f"vcode code_value 0 dc {start}"]
    for line in range(LINES):
        column = table[:, line]
        if np.all(column == column[0]):
            lines.append(f"vctrl{line} ctrl{line} 0 {column[0]:.5f}")
        else:
            pairs = ", ".join(f"{code}, {level:.5f}" for code, level in zip(codes, column))
            lines.append(f"bctrl{line} ctrl{line} 0 v='pwl(v(code_value), {pairs})'")
    return "\n".join(lines) + f"\n{load_levels(levels, start)}\n"


def fixed_code_deck(corner, fit, bias, replica, reference_start, title, parameters, lines, enable, psi, trim_lines,
                    trim_nets, control):
    """Phase-domain tank on the given ctrl lines with the transistor reference path, injector, replica and flop.

    tspc_div4 comes out of reset at RESET_NS, as in the settling run, so that its load puts the same
    four-cycle pattern on ref_clk against the replica's output cycle."""
    ctrl = " ".join(ngrun.bus("ctrl", 16))
    return f"""* {title}
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(["ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"])}.include "{ngrun.STDCELLS}"
{parameters}
* supplies ramp in 2 ns and the run starts with uic
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})
{bias_sources(bias)}{reference_source(corner, (), reference_start)}
{ngrun.driven("rst", f"0 1.2 {RESET_NS}n 1.2 {RESET_NS + 0.05}n 0")}
xref ref_in ref_clk vdd_logic gnd ref_buffer
xlogicdiv ref_clk rst clk_logic clk_logic_q vdd_logic gnd tspc_div4
{ngrun.driven("inj_en", f"0 0 {INJECT * 1e9:.3f}n 0 {INJECT * 1e9 + 0.05:.3f}n {corner.vdd_logic}")}
xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd vdd_logic gnd injector

* ctrl lines
{lines}{oscillator_instance(ctrl, enable)}xtie_hold hold vdd_logic gnd sg13g2_tielo
.ic v(psi)={psi:.6f} v(amp)={fit["amplitude_v"]:.5f}

{trim_lines}
xrep pulse_centre replica_clk {trim_nets} ib_cml vdd vdd_logic gnd replica
{replica_preset(replica)}xflop div_i replica_clk early vdd_logic gnd bb_flop
{pace()}.options klu xtrtol=2 method=gear
.control
{control}.endc
.end
"""


LOCK_SIGNALS = ["ref_in", "pulse_centre", "replica_clk", "div_i", "psi", "fdev", "drive", "win", "amp"]
SEARCH_SIGNALS = LOCK_SIGNALS + ["early", "code_value"]
INSIDE = {"drive": "xosc.drive", "win": "xosc.win"}


def vectors(names):
    return " ".join(f"v({INSIDE.get(name, name)})" for name in names)


def lock_terms(corner, fit, wave, t0, start, stop, centre):
    """Angle, swing and the injection's averaged terms of the phase-domain tank in lock.

    The angle is the injected current's centre less the tank_p trough before it, which lies where
    16 fref (t - t0) + psi is a whole number. It is averaged over the pulses of the stretch, because
    tspc_div4's load on ref_clk moves each pulse of its four-cycle pattern, and the tank's phase
    with it: read at one pulse, the angle moved by 4.6 ps at tt with the pattern's phase. The terms
    are the injection's pull on the frequency (Hz) and its push on the amplitude (V/s) as the
    library's phase and amplitude states take them, averaged over the stretch."""
    period = 1 / corner.fref
    pulses = centre - period * np.arange(int(round((stop - start) / period)))
    cycles = 16 * corner.fref * (pulses - t0) + np.interp(pulses, wave["time"], wave["psi"])
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    t, psi, amp, drive, fdev = (t[inside], wave["psi"][inside], wave["amp"][inside], wave["drive"][inside],
                                wave["fdev"][inside])
    theta = 2 * np.pi * (16 * corner.fref * (t - t0) + psi) + np.pi
    length = t[-1] - t[0]

    def average(values):
        return float(np.trapezoid(values, t) / length)

    amplitude = average(amp)
    return {
        "angle_s": float(np.mean(cycles - np.floor(cycles + 0.5)) / (16 * corner.fref)),
        "amplitude_v": amplitude,
        "pull_hz": average(drive * np.sin(theta) / (2 * np.pi * amp * fit["cside_f"])),
        "push_v_per_s": average(-drive * np.cos(theta) / fit["cside_f"]),
        "offset_hz": average(fdev) - fit["slope_hz_per_v"] * (amplitude - fit["amplitude_v"]),
    }


def lock_figures(corner, wave, reference_start):
    """Pulse centre, injected current and window from the locked stretch, the replica at every trim."""
    period = 1 / corner.fref
    half = corner.vdd_logic / 2
    t = wave["time"]
    out = {}

    # no injection: the phase follows the fitted frequency alone
    quiet = (t > 5e-9) & (t < INJECT - 1e-9)
    drift = np.polyfit(t[quiet], wave["psi"][quiet], 1)[0]
    out["window_load_ppm"] = float((drift - np.mean(wave["fdev"][quiet])) / (16 * corner.fref) * 1e6)

    # locked: the instant both pulses act on the tank, against the pulse_centre edge before it
    centres = crossings(t, wave["pulse_centre"], half)
    stop = centres[(centres > MEASURE_FROM + 2 * period) & (centres < SHUT - period)][-1]
    start = stop - 8 * period
    span = (t >= start - 0.3 * period) & (t <= stop + 0.7 * period)
    current = 0.5 * wave["drive"]
    near = centres[centres <= stop][-1] + 0.1e-9
    centre = harmonic_centre(t[span], current[span], corner.fref, 16, near, periods=8)
    cause = centres[centres <= centre][-1]
    out["injector_delay_s"] = float(centre - cause)
    out["centre_s"] = float(centre)
    out["span_s"] = (float(start), float(stop))
    out["pulse_offset_s"] = float((centre - reference_start) % period)
    out["i16_ma"] = float(abs(harmonic(t[span], current[span], corner.fref, 16, periods=8)) * 1e3)
    last = (t >= stop - period) & (t <= stop)
    out["charge_pc"] = float(np.trapezoid(np.abs(current[last]), t[last]) * 1e12)
    out["lock_psi"] = float(np.mean(wave["psi"][(t > stop - 8 * period) & (t < stop)]))
    # share of the pulse charge that the settling run's narrower window leaves out
    offset = (t[last] - centre + period / 2) % period - period / 2 - WINDOW_CENTRE
    outside = np.abs(current[last]) * (np.abs(offset) > WINDOW_HALF)
    out["outside_fraction"] = float(np.trapezoid(outside, t[last]) / max(np.trapezoid(np.abs(current[last]), t[last]), 1e-30))

    # replica at each measured trim: replica_clk rise after the pulse_centre rise that caused it
    rises = crossings(t, wave["replica_clk"], half)
    sweep = SWEEP_FROM * period
    delays = []
    for number, code in enumerate(TRIM_CODES):
        begin = sweep + number * CYCLES_PER_TRIM * period
        inside = rises[(rises > begin + 0.5e-9) & (rises < begin + CYCLES_PER_TRIM * period)]
        if inside.size == 0:
            raise MeasureError(f"no replica edge at trim {code}")
        delays.append(float(inside[0] - centres[centres < inside[0]][-1]))
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("the replica delay does not rise with the trim code")
    out["replica_delay_s"] = np.interp(np.arange(16), TRIM_CODES, delays).tolist()
    out["replica_measured_s"] = delays
    return out


# equilibrium of the settling run

def composed_frequency(tuning, codes):
    """Free-running frequency at each code from the band's composition."""
    levels = tuning["levels"]
    lines = summed_line_capacitance(np.asarray(codes), tuning["curve_v"], tuning["curve_f"], levels.off_v, levels.on_v,
                                    levels.fine_v)
    return 1 / (2 * np.pi * np.sqrt(tuning["inductance_h"] * (tuning["band_capacitance_f"] + lines)))


def lock_state(terms, offset, slope, tau, a0, fref, near):
    """Angle and swing at which the phase-domain tank holds lock with a free-running offset (Hz) from 16 fref.

    The injection's pull and push turn with the angle as in amplitude_term, the swing follows the
    push, and the phase rate offset + slope (amp - a0) + pull is zero. A root is stable where the
    rate falls as the angle grows. Returns the stable root within half an output period of `near`
    that lies nearest it, or None where there is none (out of lock)."""
    cycle = 1 / (16 * fref)
    phasor = terms["push_v_per_s"] + 2j * np.pi * terms["amplitude_v"] * terms["pull_hz"]
    angles = near + np.linspace(-0.5, 0.5, 801) * cycle
    turned = phasor * np.exp(-2j * np.pi * (angles - terms["angle_s"]) / cycle)
    amplitude = a0 + tau * turned.real
    if np.any(amplitude <= 0):
        return None
    rate = offset + slope * (amplitude - a0) + turned.imag / (2 * np.pi * amplitude)
    falling = np.nonzero((rate[:-1] > 0) & (rate[1:] <= 0))[0]
    if falling.size == 0:
        return None
    roots = angles[falling] + rate[falling] * (angles[falling + 1] - angles[falling]) / (rate[falling] - rate[falling + 1])
    best = int(np.argmin(np.abs(roots - near)))
    return float(roots[best]), float(np.interp(roots[best], angles, amplitude))


def equilibrium_code(corner, fit, terms, lead_offset):
    """Code nearest the flop clock's zero lead by the phase-domain lock's own equations, with its angle,
    lead and lead per code.

    The lock run at the fit's code, under the free decay's amplitude term, gives the injection's
    terms. Solved there with that term, the equations miss the run's own angle by a little, and
    that residual is added back at every code. Each code is solved from its neighbour's angle,
    outwards from the fit's code, with the fitted amplitude term. The lead is the angle plus
    lead_offset, the replica's delay less the injector's and the divider's."""
    code0 = fit["code"]
    a0 = fit["amplitude_v"]
    base = lock_state(terms, terms["offset_hz"], fit["decay"]["slope_hz_per_v"], fit["decay"]["tau_s"], a0,
                      corner.fref, terms["angle_s"])
    if base is None:
        raise MeasureError("the lock run's own terms hold no lock at its code")
    shift = terms["angle_s"] - base[0]
    f0 = composed_frequency(fit["tuning"], [code0])[0]

    angles = {}
    for direction in (1, -1):
        near = terms["angle_s"] - shift
        for code in range(code0, code0 + direction * (MODEL_SPAN + 1), direction):
            if not 0 <= code <= 1023:
                break
            offset = terms["offset_hz"] + composed_frequency(fit["tuning"], [code])[0] - f0
            state = lock_state(terms, offset, fit["slope_hz_per_v"], fit["tau_s"], a0, corner.fref, near)
            if state is None:
                break
            near = state[0]
            angles[code] = state[0] + shift
    codes = np.array(sorted(angles))
    leads = np.array([angles[code] + lead_offset for code in codes])
    crossing = np.nonzero(np.sign(leads[:-1]) != np.sign(leads[1:]))[0]
    if crossing.size == 0:
        raise MeasureError(f"the lock's equations put no zero lead within codes {codes[0]} to {codes[-1]}")
    pairs = [(codes[k], codes[k + 1]) if abs(leads[k]) <= abs(leads[k + 1]) else (codes[k + 1], codes[k]) for k in crossing]
    code = int(min(pairs, key=lambda pair: abs(pair[0] - code0))[0])
    near = codes[np.abs(codes - code) <= 2]
    slope = float(np.polyfit(near, [angles[c] for c in near], 1)[0]) if near.size >= 2 else 0.0
    if not slope < 0:
        raise MeasureError(f"the lock's equations give a lead per code of {slope * 1e12:+.3f} ps at code {code}, "
                           "where it should fall as the code rises")
    return code, angles[code], angles[code] + lead_offset, slope


def search_times(corner, rises):
    """Decision instants of the search run: DECIDE_AFTER each flop clock from the first after SEARCH_FROM.

    The search run starts its replica as the lock run does, so its output cycle keeps the lock
    run's phase; the lock run's trims move it by some 20 ps at most."""
    cycle = CYCLES_PER_TRIM / corner.fref
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises > SEARCH_FROM - cycle]
    if rises.size < 2 or np.any(np.abs(np.diff(rises) - cycle) > 0.1 * cycle):
        raise MeasureError(f"the lock run's replica did not rise every {cycle * 1e9:.2f} ns after {SEARCH_FROM * 1e9:.0f} ns")
    first = rises[0] + np.ceil((SEARCH_FROM - rises[0]) / cycle) * cycle
    return [float(first + k * cycle + DECIDE_AFTER) for k in range(len(SEARCH_STEPS) + 2)]


def search_control(start, times, slope, half, period, record):
    """Run to each decision and move the code: first by the flop clock's lead on div_i over slope
    (lead per code), then by SEARCH_STEPS towards the flop's zero (early raises it, as in the
    logic). Writes the run."""
    lines = [f"let code = {start}", f"stop when time > {times[0]:.6e}", f"tran 2p {times[-1] + 0.2e-9:.6e} 0 {MAX_STEP} uic",
             f"meas tran flop_clock when v(replica_clk)={half:.4f} rise=last",
             f"let earliest = flop_clock - {period / 2:.6e}",
             f"meas tran div_edge when v(div_i)={half:.4f} rise=1 from=$&earliest",
             f"let jump = floor((div_edge - flop_clock) / {slope:.6e} + 0.5)",
             f"if jump > {JUMP}", f"  let jump = {JUMP}", "end", f"if jump < {-JUMP}", f"  let jump = {-JUMP}", "end",
             "let code = code + jump", "alter vcode dc = $&code", "delete all", f"stop when time > {times[1]:.6e}", "resume"]
    for step, after in zip(SEARCH_STEPS, times[2:]):
        lines += ["let last = length(time) - 1",
                  f"if v(early)[last] > {half:.4f}", f"  let code = code + {step}", "else", f"  let code = code - {step}", "end",
                  "alter vcode dc = $&code", "delete all", f"stop when time > {after:.6e}", "resume"]
    lines += ["delete all", "resume", f"wrdata {record} {vectors(SEARCH_SIGNALS)}"]
    return "\n".join(lines) + "\n"


def search_deck(corner, fit, bias, replica, delay, rise, chosen, reference_start, start, angle, slope, times):
    """The settling run's tank, dividers, window and trim, with the code stepped by the flop's decisions.

    The settling run's alignment issues one hold from slot -1 (SLOT_TEXT), so the search runs in
    the slot after it, where div_i rises by the flop clock. The tank's phase starts at the lock's
    angle at the start code, so the lock has settled by the first decision."""
    t0 = reference_start + chosen["pulse_offset_s"]
    trim_nets, trim_ties = ngrun.ties("trim", chosen["trim"], 4)
    return fixed_code_deck(
        corner, fit, bias, replica, reference_start,
        f"search at {corner.name}: the settling run's phase-domain tank, the flop stepping the code from {start}",
        phase_parameters(corner, fit, t0, delay, START_SLOT + 1, WINDOW_CENTRE, WINDOW_HALF, "1", sharpness(corner, rise)),
        searched_lines(fit["tuning"]["levels"], start, JUMP + sum(SEARCH_STEPS) + 1), "inj_en", 16 * corner.fref * angle,
        trim_ties, trim_nets, search_control(start, times, slope, corner.vdd_logic / 2, 1 / corner.fref, "search.txt"))


def search_decisions(corner, wave, times):
    """Code, decision (early) and the flop clock's lead on div_i at each decision of the search run."""
    half = corner.vdd_logic / 2
    t = wave["time"]
    rises = crossings(t, wave["replica_clk"], half)
    div_edges = crossings(t, wave["div_i"], half)
    codes, early, leads = [], [], []
    for at in times:
        before = rises[rises < at]
        if before.size == 0 or not 0.5 * DECIDE_AFTER < at - before[-1] < 1.5 * DECIDE_AFTER:
            raise MeasureError(f"no flop clock about {DECIDE_AFTER * 1e9:.1f} ns before the decision at {at * 1e9:.2f} ns")
        codes.append(int(round(float(np.interp(before[-1], t, wave["code_value"])))))
        early.append(bool(np.interp(at, t, wave["early"]) > half))
        leads.append(float(phase_error(div_edges, before[-1:], 1 / corner.fref)[0]))
    if max(abs(lead) for lead in leads) >= 0.5 / (16 * corner.fref):
        raise MeasureError(f"the search's flop clocks lead div_i by {min(leads) * 1e12:+.1f} to {max(leads) * 1e12:+.1f} ps, "
                           "beyond half an output period, so its slot is not the loop's")
    return codes, early, leads


def replica_cycle(corner, wave, reference_start):
    """Reference cycle, modulo 8, whose pulse_centre edge the replica's last output edge follows.

    tspc_div4's load moves pulse_centre in a four-cycle pattern, so the flop's zero in the search
    run stands for the settling run's only where both replicas follow the same cycle of it."""
    half = corner.vdd_logic / 2
    rises = crossings(wave["time"], wave["replica_clk"], half)
    centres = crossings(wave["time"], wave["pulse_centre"], half)
    if rises.size == 0 or centres.size == 0 or centres[0] >= rises[-1]:
        raise MeasureError("no replica edge after a pulse_centre edge")
    followed = centres[centres < rises[-1]][-1]
    return int(round((followed - reference_start) * corner.fref)) % CYCLES_PER_TRIM


def search_zero(codes, early):
    """Code of the flop's zero from the search's decisions, and whether they bracket it.

    The zero lies above every code decided early and below every code decided late. Where noise
    near the zero makes the two overlap, it is the middle of the codes decided both ways. Where
    every decision went one way, it is one step beyond the last code."""
    codes = np.asarray(codes, dtype=float)
    early = np.asarray(early, dtype=bool)
    if codes.ndim != 1 or codes.size == 0 or codes.shape != early.shape:
        raise MeasureError(f"the search needs equal lists of codes and decisions, got {codes.shape} and {early.shape}")
    if early.all() or not early.any():
        return int(codes[-1] + (1 if early[-1] else -1)), False
    below, above = codes[early].max(), codes[~early].min()
    if below < above:
        middle = 0.5 * (below + above)
    else:
        middle = float(np.mean(codes[(codes >= above) & (codes <= below)]))
    return int(np.floor(middle + 0.5)), True


def trim_choice(delays, target, output_period):
    """Trim whose replica delay is nearest the target, modulo one output period, and its error."""
    errors = [(delay - target + output_period / 2) % output_period - output_period / 2 for delay in delays]
    best = int(np.argmin(np.abs(errors)))
    return best, errors[best], errors


def straps(name, value, width, high):
    """Strap levels that rise with the supply, as a tie cell's output does. They go straight into the
    logic's bridges, so a source costs no device evaluations. A strap already high at the first
    time point of a uic run can be lost: d_cosim then took cal_code 610 at fast as 98."""
    nets = ngrun.bus(name, width)
    lines = [f"v{net} {net} 0 " + (f"pwl(0 0 2n {high})" if (value >> bit) & 1 else "0")
             for net, bit in zip(nets, reversed(range(width)))]
    return " ".join(nets), "\n".join(lines)


def settle_deck(corner, fit, bias, replica, delay, rise, chosen, reference_start, record, limit_ns=LIMIT_NS):
    high = corner.vdd_logic
    strap_band, band_ties = straps("cal_band", chosen["band"], 3, high)
    strap_code, code_ties = straps("cal_code", chosen["code"], 10, high)
    strap_trim, trim_ties = straps("cal_trim", chosen["trim"], 4, high)
    band_nets = " ".join(ngrun.bus("band", 3))
    code_nets = " ".join(ngrun.bus("code", 10))
    trim_nets = " ".join(ngrun.bus("trim", 4))
    ctrl = " ".join(ngrun.bus("ctrl", 16))
    period = 1 / corner.fref
    t0 = reference_start + chosen["pulse_offset_s"]
    tail = (WINDOW + MARGIN_CYCLES) * period
    vectors = " ".join(f"v({name})" for name in RECORDED)
    half = corner.vdd_logic / 2
    return f"""* ilcm settling run at {corner.name}: phase-domain oscillator and dividers, the rest transistors
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(CELLS)}.include "{ngrun.STDCELLS}"
{phase_parameters(corner, fit, t0, delay, START_SLOT, WINDOW_CENTRE, WINDOW_HALF, "1", sharpness(corner, rise))}
* supplies ramp in 2 ns and the run starts with uic
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})
{reference_source(corner, (), reference_start)}

* straps: warm start from this run's own fit
vcal_valid cal_valid 0 pwl(0 0 2n {high})
{band_ties}
{code_ties}
{trim_ties}

* resets
{ngrun.driven("rst", f"0 1.2 {RESET_NS}n 1.2 {RESET_NS + 0.05}n 0")}
{ngrun.driven("rst_n", f"0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n 1.2")}

* the core's blocks round the phase-domain oscillator and dividers, the bias lines at their
* operating point
{bias_sources(bias)}xref ref_in ref_clk vdd_logic gnd ref_buffer
* inj_en reaches the injector through a kit buffer: driven straight from the logic's bridge, the
* run at slow stopped 2.4 ns in on a timestep too small in the injector's and the replica's HBTs
xbuf_inj_en inj_en inj_en_logic vdd_logic gnd sg13g2_buf_1
xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd vdd_logic gnd injector
xlogicdiv ref_clk rst clk_logic clk_logic_q vdd_logic gnd tspc_div4
xdac {code_nets} {ctrl} vdd_logic gnd varactor_dac
{oscillator_instance(ctrl, "inj_en")}xrep pulse_centre replica_clk {trim_nets} ib_cml vdd vdd_logic gnd replica
{replica_preset(replica)}xflop div_i replica_clk early vdd_logic gnd bb_flop
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en_logic hold locked lock_lost cal_fail vdd_logic gnd settle_logic
{load_levels(fit["tuning"]["levels"], chosen["code"])}
.ic v(psi)={START_ERROR} v(amp)={fit["amplitude_v"]:.5f}
* locked from the slow gear stops the run; the logic's outputs are undefined for its first cycles
bgear gear 0 v='v(locked)*u(time-{GEAR_AFTER:.4e})'
{pace()}.options klu xtrtol=2 method=gear
* every CHUNK the record so far goes to the file, until the slow gear or the limit, or until a
* chunk makes no progress (an aborted run would otherwise resume for ever)
.control
save {vectors} v(gear)
stop when v(gear) > {half}
stop when time > {CHUNK:.4e}
tran 2p {limit_ns}n 0 {MAX_STEP} uic
let geared = 0
let reached = 0
while time[length(time) - 1] < {limit_ns * 1e-9 * 0.999:.6e}
  wrdata {record} {vectors}
  let last = length(time) - 1
  if time[last] <= reached
    break
  end
  let reached = time[last]
  if v(gear)[last] > {half}
    let geared = 1
    break
  end
  delete all
  stop when v(gear) > {half}
  let next = time[last] + {CHUNK:.4e}
  stop when time > $&next
  resume
end
if geared > 0
  let until = time[length(time) - 1] + {tail:.6e}
  delete all
  stop when time > $&until
  resume
end
wrdata {record} {vectors}
.endc
.end
"""


def bus_value(wave, names, threshold, index=-1):
    value = 0
    for name in names:
        value = 2 * value + int(wave[name][index] > threshold)
    return value


def levels(wave, names, threshold):
    value = np.zeros(wave["time"].size, dtype=int)
    for name in names:
        value = 2 * value + (wave[name] > threshold)
    return value


def measure(corner, wave, code):
    """Frequency error over the last WINDOW reference cycles of div_i, and the sequence as the logic ran it."""
    period = 1 / corner.fref
    half = corner.vdd_logic / 2
    t = wave["time"]
    ref_edges = crossings(t, wave["ref_in"], half)
    div_edges = crossings(t, wave["div_i"], half)
    clock_edges = crossings(t, wave["replica_clk"], half)
    holds = crossings(t, wave["hold"], half)
    locked = crossings(t, wave["locked"], half)
    error = frequency_error_ppm(div_edges, ref_edges, 1, WINDOW)
    start, stop = ref_edges[-WINDOW - 1], ref_edges[-1]
    inside = (t >= start) & (t <= stop)
    drift = np.polyfit(t[inside], wave["psi"][inside], 1)[0] / (16 * corner.fref) * 1e6

    enabled = crossings(t, wave["inj_en"], half)
    if enabled.size == 0:
        raise MeasureError("injection was never enabled")
    codes = levels(wave, ngrun.bus("code", 10), half)
    after = np.nonzero((t > enabled[0] + 1e-9) & (codes < code + ALIGN_OFFSET // 2))[0]
    tracking = t[after[0]] if after.size else np.inf

    clock_edges = clock_edges[clock_edges > enabled[0]]
    lead = phase_error(div_edges, clock_edges, period)
    within = clock_edges >= start
    if within.sum() < 2:
        raise MeasureError("fewer than two flop clock edges in the window")
    final = lead[within].mean()
    settled = settled_at(clock_edges, lead, final, SETTLED_PS * 1e-12)
    return {
        "freq_error_ppm": abs(error), "freq_error_signed_ppm": error, "phase_drift_ppm": drift,
        "slow_gear": int(locked.size > 0 and locked[0] < start),
        "gear_ns": locked[0] * 1e9 if locked.size else float("nan"),
        "inj_en_ns": enabled[0] * 1e9, "track_start_ns": tracking * 1e9,
        "holds": int(holds.size), "holds_in_window": int(np.sum(holds >= start)),
        "phase_error_ps": final * 1e12, "phase_spread_ps": np.ptp(lead[within]) * 1e12,
        "settle_ns": (settled - enabled[0]) * 1e9,
        "code_end": bus_value(wave, ngrun.bus("code", 10), half),
        "trim_end": bus_value(wave, ngrun.bus("trim", 4), half),
        "band_end": bus_value(wave, ngrun.bus("band", 3), half),
        "cal_fail": int(wave["cal_fail"][-1] > half), "lock_lost": int(wave["lock_lost"][-1] > half),
        "end_ns": t[-1] * 1e9,
    }


def fit_oscillator(corner, folder):
    """Band and start code from this run's oscillator runs, and the phase-domain tank's figures."""
    done = {}

    def runs(band, code):
        if (band, code) not in done:
            done[band, code] = oscillator_run(corner, folder, band, code)
        return done[band, code]

    band = band_search(corner, runs)
    code, gain = code_search(corner, band, runs)
    for offset in LOCAL:
        if not any(b == band and abs(c - code - offset) <= 3 for b, c in done):
            runs(band, min(max(code + offset, 0), 1023))
    for offset in SPARE:
        if len(frequency_curve(done, band)) < LEAST_FIT_CODES:
            runs(band, min(max(code + offset, 0), 1023))
    start = runs(band, code)

    tank = measure_tank(corner, Path(folder), band, code)
    inductance = tank["rp_ohm"] / (2 * np.pi * tank["f0_hz"] * tank["q"])
    # differential capacitance from the running frequency, each side twice it
    cside = 2 / ((2 * np.pi * start["f_hz"]) ** 2 * inductance)
    return {
        "band": band, "code": code, "gain_hz_per_lsb": gain, "points": frequency_curve(done, band),
        "amplitude_v": start["amplitude_v"], "slope_hz_per_v": start["slope_hz_per_v"], "tau_s": start["tau_s"],
        "dc_v": start["dc_v"], "f_start_hz": start["f_hz"], "inductance_h": inductance, "cside_f": cside,
        "runs": len(done),
    }


def injector_load(corner, folder):
    """Capacitance the idle transistor injector puts on tank_p, from .ac at 16 fref."""
    f0 = 16 * corner.fref
    deck = f"""{idle_injector(corner, "injector load on the tank")}vtp tank_p 0 dc {{vdd}} ac 1
vtn tank_n 0 dc {{vdd}}
.control
ac lin 1 {f0:.6e} {f0:.6e}
print imag(i(vtp))
.endc
.end
"""
    run_folder = Path(folder) / "injector_load"
    run_folder.mkdir(parents=True, exist_ok=True)
    log = ngrun.run(deck, run_folder, "injector_load")
    for line in log.splitlines():
        if line.strip().startswith("imag(i(vtp))"):
            return abs(float(line.split("=")[1])) / (2 * np.pi * f0)
    raise MeasureError("no injector admittance in the .ac log")


def transistor_lock(corner, folder, fit, pulse_offset, angle):
    """Angle and swing of the transistor oscillator locked by the transistor injector at the fit's code.

    The tank starts near its swing from the 400 fC kick, and the reference is placed so that the
    pulses fall `angle` after the tank_p troughs that the kick sets up, which leaves only a small
    pull-in. The angle is read as bench locked reads it, the swing as the cycles' fundamental."""
    period = 1 / corner.fref
    output_period = period / 16
    # the kick moves charge from tank_p to tank_n, so tank_p's first trough is at the kick's centre
    kick_at, _, kick_width = osc.FULL_KICK
    trough = kick_at + kick_width / 2
    start = (trough + angle - pulse_offset) % output_period + output_period

    sinks = locked.injector_sinks()
    currents = {side: [f"@q.xinjector.{name.lower()}.qnpn13g2[ic]" for name in names] for side, names in sinks.items()}
    saved = ["v(tank_p)", "v(tank_n)"] + currents["tank_p"] + currents["tank_n"]
    # Like bench locked, the run is halted on a clock node beyond which tstop lies: a breakpoint at
    # tstop cut the step below 1e-23 s at 40 ns, where the bias cell's HBT stopped the run.
    deck = osc.deck(corner, fit["band"], fit["code"], TRANSISTOR_LOCK + 1e-9, kicks=(osc.FULL_KICK,), vectors=saved,
                    title=f"oscillator band {fit['band']} code {fit['code']} locked by the injector")
    cells = "" if "SIGNOFF_NETLIST" in os.environ else ngrun.cells(["ref_buffer"])
    swaps = {
        "Xinjector ref_clk 0 ": "Xinjector ref_clk vdd_logic_loads ",
        "Vref ref_clk 0 0\n": (f"{cells}{reference_source(corner, (), start)}\n"
                               "Xref ref_in ref_clk vdd_logic_loads 0 ref_buffer\n"
                               "Bclock clock_ns 0 v={time*1e9}\n"),
        ".control\nrun\n": (f".control\nsave {' '.join(saved)} v(clock_ns)\n"
                             f"stop when v(clock_ns) > {TRANSISTOR_LOCK * 1e9:g}\nrun\n"),
    }
    for old, new in swaps.items():
        if old not in deck:
            raise ngrun.SimulationError(f"the oscillator deck has no {old.strip()!r}")
        deck = deck.replace(old, new)
    run_folder = Path(folder) / "transistor_lock"
    run_folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(deck, run_folder, "lock")

    names = ["tank_p", "tank_n"] + [f"sink{k}" for k in range(len(saved) - 2)]
    wave = ngrun.read_columns(run_folder / "tank.txt", names)
    t = wave["time"]
    count = len(currents["tank_p"])
    sink_p = sum(wave[name] for name in names[2:2 + count])
    sink_n = sum(wave[name] for name in names[2 + count:])
    stops = t[-1] - period * np.arange(TRANSISTOR_PERIODS + 2)[::-1]
    angles = trough_offsets(t, sink_p, sink_n, wave["tank_p"], corner.fref, stops)
    differential = wave["tank_p"] - wave["tank_n"]
    edges = crossings(t, differential, 0.0, "rise")
    edges = edges[edges >= stops[-TRANSISTOR_PERIODS - 1]]
    _, _, amplitudes = cycle_amplitudes(t, differential, edges)
    return {"angle_s": float(np.mean(angles[-TRANSISTOR_PERIODS:])),
            "angle_drift_s": float(angles[-1] - angles[0]),
            "amplitude_v": float(np.mean(amplitudes)), "reference_start_s": float(start)}


def amplitude_term(fit, phase_lock, target, fref):
    """Slope and time constant that put the phase-domain tank's lock at the target's angle and swing.

    In lock the phase state's rate is zero, offset + slope (amp - a0) + pull = 0, and so is the
    amplitude state's, (a0 - amp) / tau + push = 0. The injection's pull and push are the two parts
    of one phasor that turns with the angle, so the phase-domain lock's phasor is turned to the
    target's angle and both equations solved at the target's swing."""
    a0 = fit["amplitude_v"]
    lift = target["amplitude_v"] - a0
    if abs(lift) < 1e-4 * a0:
        raise MeasureError(f"the locked swing is within {abs(lift) * 1e3:.3f} mV of the free-running one")
    phasor = phase_lock["push_v_per_s"] + 2j * np.pi * phase_lock["amplitude_v"] * phase_lock["pull_hz"]
    phasor *= np.exp(-2j * np.pi * 16 * fref * (target["angle_s"] - phase_lock["angle_s"]))
    push = phasor.real
    pull = phasor.imag / (2 * np.pi * target["amplitude_v"])
    tau = lift / push
    if not 0 < tau < RUN:
        raise MeasureError(f"amplitude time constant {tau:.3g} s from the lock is out of range")
    return {"slope_hz_per_v": float(-(phase_lock["offset_hz"] + pull) / lift), "tau_s": float(tau)}


def lock_run(corner, folder, fit, bias, replica, reference_start, offset):
    run_folder = Path(folder) / "lock"
    run_folder.mkdir(parents=True, exist_ok=True)
    stop = (SWEEP_FROM + len(TRIM_CODES) * CYCLES_PER_TRIM) / corner.fref
    ngrun.run(lock_deck(corner, fit, bias, replica, reference_start, offset, stop), run_folder, "lock")
    return ngrun.read_columns(run_folder / "lock.txt", LOCK_SIGNALS)


def search_run(corner, folder, fit, bias, replica, delay, rise, chosen, reference_start, start, angle, slope, times):
    run_folder = Path(folder) / "search"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "search.txt").unlink(missing_ok=True)
    deck = search_deck(corner, fit, bias, replica, delay, rise, chosen, reference_start, start, angle, slope, times)
    ngrun.run(deck, run_folder, "search")
    wave = ngrun.read_columns(run_folder / "search.txt", SEARCH_SIGNALS)
    return (*search_decisions(corner, wave, times), replica_cycle(corner, wave, reference_start))


def main(corner, folder, characterise=None, limit_ns=LIMIT_NS):
    folder = Path(folder)
    (folder / "settle.json").unlink(missing_ok=True)
    record = ngrun.run_record("settle", corner)
    period = 1 / corner.fref
    reference_start = period / 4
    try:
        fit = fit_oscillator(corner, folder)
        fit.update(fit_tuning(corner, folder, fit))
        fit["cinj_f"] = injector_load(corner, folder)
        bias, replica = bias_lines(corner, folder, fit["band"], fit["code"])

        # Phase-domain lock with the free decay's amplitude term, under the settling run's window:
        # the amplitude term is solved on it, because a window of 450 ps a side moved the angle by
        # 6.6 ps at tt.
        offset = pulse_run(corner, folder, bias, reference_start)
        lock_wave = lock_run(corner, folder, fit, bias, replica, reference_start, offset)
        lock = lock_figures(corner, lock_wave, reference_start)
        phase_lock = lock_terms(corner, fit, lock_wave, reference_start + offset, *lock["span_s"], lock["centre_s"])

        transistor = transistor_lock(corner, folder, fit, lock["pulse_offset_s"], phase_lock["angle_s"])
        delay, rise = divider_delay(corner, folder, lock["pulse_offset_s"], transistor["amplitude_v"] / 2)
        trim, trim_error, errors = trim_choice(lock["replica_delay_s"], lock["injector_delay_s"] + delay, period / 16)
        chosen = {"band": fit["band"], "trim": trim, "pulse_offset_s": lock["pulse_offset_s"],
                  "replica_s": lock["replica_delay_s"][trim]}
        fit["decay"] = {"slope_hz_per_v": fit["slope_hz_per_v"], "tau_s": fit["tau_s"]}
        fit.update(amplitude_term(fit, phase_lock, transistor, corner.fref))

        # equilibrium: where the lock's equations put it, then where the flop puts it
        lead_offset = chosen["replica_s"] - lock["injector_delay_s"] - delay
        start, angle, model_lead, slope = equilibrium_code(corner, fit, phase_lock, lead_offset)
        times = search_times(corner, crossings(lock_wave["time"], lock_wave["replica_clk"], corner.vdd_logic / 2))
        codes, early, leads, search_cycle = search_run(corner, folder, fit, bias, replica, delay, rise, chosen,
                                                       reference_start, start, angle, slope, times)
        chosen["code"], bracketed = search_zero(codes, early)

        stage(folder)
        fits_cpu = children_cpu()
        log = ngrun.run(settle_deck(corner, fit, bias, replica, delay, rise, chosen, reference_start, "settle.txt", limit_ns),
                        folder, "settle")
        wave = ngrun.read_columns(folder / "settle.txt", SIGNALS)
        result = measure(corner, wave, chosen["code"])
        settle_cycle = replica_cycle(corner, wave, reference_start)
    except (MeasureError, ngrun.SimulationError) as failure:
        print(f"# {failure}")
        print_cpu()
        return 1

    print(f"# phase-domain oscillator and dividers fitted at {corner.name}, band {fit['band']}; the rest schematic,"
          " ilcm_logic in d_cosim")
    # the row's figure stands only once the slow gear has its window
    if not result["slow_gear"]:
        print(f"# the slow gear was not reached by {result['end_ns']:.0f} ns, so freq_error_ppm is not given;"
              f" the last 64 reference cycles were {result['freq_error_signed_ppm']:+.3f} ppm off")
        result["unsettled_error_ppm"] = result.pop("freq_error_ppm")
    for key, value in result.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"code_fit = {fit['code']}")
    print(f"code_model = {start}")
    print(f"model_lead_ps = {model_lead * 1e12:+.2f}")
    print(f"model_lead_per_code_ps = {slope * 1e12:+.3f}")
    print(f"code_predicted = {chosen['code']}")
    print(f"search_bracketed = {int(bracketed)}")
    print(f"replica_cycle_search = {search_cycle}")
    print(f"replica_cycle_settle = {settle_cycle}")
    if search_cycle % 4 != settle_cycle % 4:
        print("# the replicas of the search and the settling run follow different cycles of tspc_div4's pattern")
    print("# search, code: decision (E early, L late), flop clock's lead on div_i: "
          + " ".join(f"{code}: {'E' if decided else 'L'} {lead * 1e12:+.2f} ps" for code, decided, lead in zip(codes, early, leads)))
    print(f"trim = {trim}")
    print(f"trim_error_ps = {trim_error * 1e12:.2f}")
    print(f"band = {fit['band']}")
    print(f"oscillator_runs = {fit['runs']}")
    print(f"f_start_error_ppm = {(fit['f_start_hz'] / (16 * corner.fref) - 1) * 1e6:.1f}")
    print(f"gain_khz_per_lsb = {fit['gain_hz_per_lsb'] / 1e3:.1f}")
    print(f"swing_v = {fit['amplitude_v'] / 2:.4f}")
    print(f"amplitude_slope_mhz_per_v = {fit['slope_hz_per_v'] / 1e6:.1f}")
    print(f"amplitude_slope_decay_mhz_per_v = {fit['decay']['slope_hz_per_v'] / 1e6:.1f}")
    print(f"amplitude_tau_ns = {fit['tau_s'] * 1e9:.3f}")
    print(f"amplitude_tau_decay_ns = {fit['decay']['tau_s'] * 1e9:.3f}")
    print(f"transistor_lock_angle_ps = {transistor['angle_s'] * 1e12:+.2f}")
    print(f"transistor_lock_angle_drift_ps = {transistor['angle_drift_s'] * 1e12:+.2f}")
    print(f"transistor_lock_swing_v = {transistor['amplitude_v'] / 2:.4f}")
    print(f"lock_run_angle_decay_ps = {phase_lock['angle_s'] * 1e12:+.2f}")
    print(f"lock_run_swing_decay_v = {phase_lock['amplitude_v'] / 2:.4f}")
    print(f"pulse_run_offset_ps = {offset * 1e12:.2f}")
    print(f"pulse_offset_ps = {lock['pulse_offset_s'] * 1e12:.2f}")
    composed, load, levels = fit["tuning"], fit["load"], fit["tuning"]["levels"]
    print(f"dac_off_v = {levels.off_v:.4f}")
    print(f"dac_on_v = {levels.on_v:.4f}")
    print(f"dac_level_deviation_mv = {levels.deviation_v * 1e3:.3f}")
    print(f"line_curve_points = {len(composed['curve_v'])}")
    line = PchipInterpolator(composed["curve_v"], composed["curve_f"])
    print(f"line_c_off_ff = {line(levels.off_v) * 1e15:.3f}")
    print(f"line_c_on_ff = {line(levels.on_v) * 1e15:.3f}")
    print(f"tuning_l_nh = {composed['inductance_h'] * 1e9:.4f}")
    print(f"tuning_cband_pf = {composed['band_capacitance_f'] * 1e12:.4f}")
    print(f"tuning_fit_codes = {len(composed['residuals'])}")
    print(f"tuning_fit_error_khz = {max(abs(residual) for _, _, residual in composed['residuals']) / 1e3:.1f}")
    print("# tuning residuals, code: composed less measured kHz: "
          + " ".join(f"{code}: {residual / 1e3:+.1f}" for code, _, residual in composed["residuals"]))
    print(f"segment_cpu_minutes = {composed['segment_cpu_s'] / 60:.2f}")
    print(f"line_load_fast_ff = {load['fast_f'] * 1e15:.2f}")
    print(f"line_load_slow_ff = {load['slow_f'] * 1e15:.2f}")
    print(f"line_load_slow_kohm = {load['slow_ohm'] / 1e3:.1f}")
    print(f"line_load_misfit_pct = {load['misfit'] * 100:.2f}")
    print(f"tank_l_nh = {fit['inductance_h'] * 1e9:.4f}")
    print(f"tank_cside_pf = {fit['cside_f'] * 1e12:.4f}")
    print(f"injector_load_ff = {fit['cinj_f'] * 1e15:.2f}")
    print(f"divider_delay_ps = {delay * 1e12:.2f}")
    print(f"div_i_rise_ps = {rise * 1e12:.2f}")
    print(f"injector_delay_ps = {lock['injector_delay_s'] * 1e12:.2f}")
    print(f"i16_ma = {lock['i16_ma']:.4f}")
    print(f"charge_per_pulse_fc = {lock['charge_pc'] * 1e3:.1f}")
    print(f"window_load_ppm = {lock['window_load_ppm']:.2f}")
    print(f"charge_outside_window = {lock['outside_fraction']:.4f}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    print(f"fits_cpu_minutes = {fits_cpu / 60:.2f}")
    print(f"settling_run_cpu_minutes = {(children_cpu() - fits_cpu) / 60:.2f}")
    summary = {"corner": corner.name, "band": fit["band"], "code": result["code_end"], "trim": trim,
               "holds": result["holds"], "code_start": chosen["code"], "code_fit": fit["code"],
               "freq_error_ppm": round(abs(result["freq_error_signed_ppm"]), 3),
               "slow_gear": result["slow_gear"], "gear_ns": round(result["gear_ns"], 1),
               "track_start_ns": round(result["track_start_ns"], 1), "end_ns": round(result["end_ns"], 1),
               "lead_ps": round(result["phase_error_ps"], 2), "cal_fail": result["cal_fail"],
               "lock_lost": result["lock_lost"], "band_end": result["band_end"], "limit_ns": limit_ns,
               "run": record, "slot": SLOT_TEXT}
    (folder / "settle.json").write_text(json.dumps(summary, indent=1) + "\n")
    print_cpu()
    return 1 if result["cal_fail"] or result["band_end"] != fit["band"] else 0


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def print_cpu():
    print(f"cpu_minutes = {children_cpu() / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit-ns", type=float, default=LIMIT_NS, help="longest settling run without a gear change")
    parser.add_argument("--runs", default="settle", help="run folder under build/runs")
    arguments = parser.parse_args()
    sys.exit(main(ngrun.corner_from_env(), ngrun.work_dir(arguments.runs), limit_ns=arguments.limit_ns))
