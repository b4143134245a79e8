"""Settling run: phase-domain oscillator and dividers fitted at the corner, the rest transistors, logic in d_cosim."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import divider  # noqa: E402
import ngrun  # noqa: E402
import osc  # noqa: E402
from agree import dac_levels, reference_source  # noqa: E402
from benches import locked  # noqa: E402
from characterise import measure_tank  # noqa: E402
from logic_cosim import stage  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, phase_error, settled_at, transition_time  # noqa: E402
from measure.harmonic import harmonic  # noqa: E402
from measure.injection import harmonic_centre, trough_offsets  # noqa: E402

CELLS = ["varactor_dac", "ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"]
LIBRARY = ngrun.ROOT / "spice/phase_oscillator.sp"

# oscillator runs: the tank starts below its swing and relaxes at constant tail current
RUN = 4e-9
SKIP = 0.3e-9
NEAR = 0.12
SEARCH_STEP = 128
F_TOLERANCE = 1e6
# local curve: the code that the alignment offset puts on
LOCAL = (32,)

# transistor oscillator and injector in lock: run length, and the reference periods read at its end
TRANSISTOR_LOCK = 40e-9
TRANSISTOR_PERIODS = 4

# divider run: bias start-up, then a few divided cycles of a sine tank at 16 fref
DIVIDER_SETTLE = 8e-9
TANK_OHMS = 5.0

# Lock run. Injection comes on at INJECT with the window open round every pulse. The window shuts
# at SHUT, once the replica's input coupling has settled, and the trim then steps through every
# third code, one replica output cycle (8 reference cycles) each, with the tank held still. The
# codes between are interpolated, because the delay rises monotonically and nearly evenly with
# the code and each measured code costs 8 reference cycles.
INJECT = 20e-9
MEASURE_FROM = 60e-9
SHUT = 90e-9
TRIM_CODES = (0, 3, 6, 9, 12, 15)
CYCLES_PER_TRIM = 8
GUESS_DELAY = 0.3e-9
GUESS_HALF = 0.45e-9

# Equilibrium of the settling run: lead decks at the fit's code and PREDICT_STEP towards the zero,
# each PREDICT_STOP long, read over their last PREDICT_CYCLES reference cycles
PREDICT_STEP = 16
PREDICT_STOP = 100e-9
PREDICT_CYCLES = 8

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
             "amp", "xosc.code"] + ngrun.bus("band", 3) + ngrun.bus("code", 10) + ngrun.bus("trim", 4))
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

def pwl_function(curve):
    pairs = ", ".join(f"{code}, {f:.6e}" for code, f in curve)
    return f".func ph_f(code) {{pwl(code, {pairs})}}"


def phase_parameters(corner, fit, t0, delay, slot, centre, half, gate, sharp=SHARP):
    """The library's parameters and functions. Times of the window are in reference periods."""
    period = 1 / corner.fref
    values = {
        "ph_fref": corner.fref, "ph_t0": t0, "ph_vdc": fit["dc_v"], "ph_cside": fit["cside_f"],
        "ph_a0": fit["amplitude_v"], "ph_tau": fit["tau_s"], "ph_slope": fit["slope_hz_per_v"],
        "ph_cinj": fit["cinj_f"], "ph_delay": delay, "ph_slot": slot, "ph_vlogic": corner.vdd_logic,
        "ph_centre": centre / period, "ph_half": half / period, "ph_soft": WINDOW_SOFT / period, "ph_sharp": sharp,
    }
    lines = [f".param {name}={value:.9e}" for name, value in values.items()]
    lines += [
        pwl_function(fit["curve"]),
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


def gate_levels(corner, code, prefix="xosc"):
    """Varactor gates at the DAC's settled levels, with the kit capacitors' inner nodes."""
    lines = []
    for line, level in enumerate(dac_levels(code, corner.vdd_logic)):
        nodes = [f"{prefix}.gate{line}", f"{prefix}.xg{line}.xcp.1", f"{prefix}.xg{line}.xcn.1"]
        lines.append(".ic " + " ".join(f"v({node})={level:.5f}" for node in nodes))
    return "\n".join(lines)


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
    fitted band and code with reset asserted. The lock and settling runs hold the lines there and
    leave the bias cell out, which saves 41 PSP and 7 HBT evaluations an iteration; its start-up is
    not part of either run."""
    code_nets, code_ties = ngrun.ties("code", code, 10)
    straps = {"band": band, "trim": 0, "holds": 0}
    deck = (f"* bias lines at the chain's operating point at {corner.name}\n"
            + locked.chain(corner, straps, code_ties, code_nets)
            + ".control\nop\nprint v(xcore.ib_cml) v(xcore.ib_inj)\n.endc\n.end\n")
    run_folder = Path(folder) / "bias"
    run_folder.mkdir(parents=True, exist_ok=True)
    log = ngrun.run(deck, run_folder, "bias")
    found = {}
    for line in log.splitlines():
        for name in ("ib_cml", "ib_inj"):
            if line.strip().startswith(f"v(xcore.{name})"):
                found[name] = float(line.split("=")[1])
    if set(found) != {"ib_cml", "ib_inj"}:
        raise MeasureError("no bias line voltages in the operating point log")
    return found


def bias_sources(lines):
    """The bias lines rise with the supplies."""
    return "".join(f"v{name} {name} 0 pwl(0 0 2n {value:.6f})\n" for name, value in sorted(lines.items()))


def lock_deck(corner, fit, bias, reference_start, stop):
    """Reference, injector, replica and flop on the fitted tank at a fixed code.

    The divider's delay is not known yet, so div_i here only loads the flop, with no delay."""
    period = 1 / corner.fref
    t0 = reference_start + GUESS_DELAY
    gate = f"0.5-0.5*tanh((t-{SHUT:.4e})/50p)"
    sweep = SHUT + 0.75 * period
    return fixed_code_deck(
        corner, fit, bias, reference_start, fit["code"],
        f"lock run at {corner.name}: fitted tank, transistor injector and replica",
        phase_parameters(corner, fit, t0, 0.0, 0, WINDOW_CENTRE, GUESS_HALF, gate),
        "vdd_logic", "0", trim_sources(corner, sweep), "trim3 trim2 trim1 trim0", "lock.txt", stop)


def fixed_code_deck(corner, fit, bias, reference_start, code, title, parameters, enable, psi, trim_lines, trim_nets,
                    record, stop):
    """Phase-domain tank at a fixed code with the transistor reference path, injector, replica and flop."""
    ctrl = " ".join(ngrun.bus("ctrl", 16))
    ctrl_sources = "\n".join(f"vctrl{line} ctrl{line} 0 {level:.5f}"
                             for line, level in enumerate(dac_levels(code, corner.vdd_logic)))
    return f"""* {title}
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(["ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"])}.include "{ngrun.STDCELLS}"
{parameters}
* supplies ramp in 2 ns and the run starts with uic
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})
{bias_sources(bias)}{reference_source(corner, (), reference_start)}
xref ref_in ref_clk vdd_logic gnd ref_buffer
xlogicdiv ref_clk gnd clk_logic clk_logic_q vdd_logic gnd tspc_div4
{ngrun.driven("inj_en", f"0 0 {INJECT * 1e9:.3f}n 0 {INJECT * 1e9 + 0.05:.3f}n {corner.vdd_logic}")}
xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd vdd_logic gnd injector

* static code, its varactor lines at their settled levels
{ctrl_sources}
{oscillator_instance(ctrl, enable)}xtie_hold hold vdd_logic gnd sg13g2_tielo
xtie_rst rst vdd_logic gnd sg13g2_tielo
{gate_levels(corner, code)}
.ic v(psi)={psi} v(amp)={fit["amplitude_v"]:.5f}

{trim_lines}
xrep pulse_centre replica_clk {trim_nets} ib_cml vdd vdd_logic gnd replica
xflop div_i replica_clk early vdd_logic gnd bb_flop
{pace()}.options klu xtrtol=2 method=gear
.control
tran 2p {stop:.6e} 0 {MAX_STEP} uic
wrdata {record} v(ref_in) v(pulse_centre) v(replica_clk) v(div_i) v(psi) v(fdev) v(xosc.drive) v(xosc.win) v(amp)
.endc
.end
"""


LOCK_SIGNALS = ["ref_in", "pulse_centre", "replica_clk", "div_i", "psi", "fdev", "drive", "win", "amp"]


def lock_terms(corner, fit, wave, t0, start, stop, centre):
    """Angle, swing and the injection's averaged terms of the phase-domain tank in lock.

    The angle is the injected current's centre less the tank_p trough before it, which lies where
    16 fref (t - t0) + psi is a whole number. The terms are the injection's pull on the frequency
    (Hz) and its push on the amplitude (V/s) as the library's phase and amplitude states take them,
    averaged over the stretch."""
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    t, psi, amp, drive, fdev = (t[inside], wave["psi"][inside], wave["amp"][inside], wave["drive"][inside],
                                wave["fdev"][inside])
    theta = 2 * np.pi * (16 * corner.fref * (t - t0) + psi) + np.pi
    length = t[-1] - t[0]

    def average(values):
        return float(np.trapezoid(values, t) / length)

    cycles = 16 * corner.fref * (centre - t0) + np.interp(centre, t, psi)
    amplitude = average(amp)
    return {
        "angle_s": float((cycles - np.floor(cycles + 0.5)) / (16 * corner.fref)),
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
    sweep = SHUT + 0.75 * period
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


def lead_deck(corner, fit, bias, delay, rise, chosen, reference_start, code, stop):
    """The settling run's oscillator, dividers, window, start and trim at a fixed code, with no logic."""
    t0 = reference_start + chosen["pulse_offset_s"]
    trim_nets, trim_ties = ngrun.ties("trim", chosen["trim"], 4)
    return fixed_code_deck(
        corner, fit, bias, reference_start, code,
        f"lead at code {code} at {corner.name}: the settling run's phase-domain tank held at one code",
        phase_parameters(corner, fit, t0, delay, START_SLOT, WINDOW_CENTRE, WINDOW_HALF, "1", sharpness(corner, rise)),
        "inj_en", f"{START_ERROR}", trim_ties, trim_nets, "lead.txt", stop)


def wrapped_mean(values, period):
    """Mean of values taken modulo period, in (-period/2, period/2]."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to average")
    first = values[0]
    offsets = (values - first + period / 2) % period - period / 2
    mean = first + offsets.mean()
    return float((mean + period / 2) % period - period / 2)


def lead_figures(corner, fit, wave, t0, replica):
    """Flop clock's lead on div_i over the last PREDICT_CYCLES reference cycles, modulo one output period,
    with the angle and swing of the phase-domain lock.

    The flop clock of every cycle is taken as its pulse_centre rise plus the replica's delay at the
    chosen trim from the lock run. replica_clk itself rises only once in 8 reference cycles, and at
    100 ns its delay was still 3.4 ps short of the lock run's at tt, because the replica's input
    coupling had not settled."""
    period = 1 / corner.fref
    half = corner.vdd_logic / 2
    t = wave["time"]
    stop = t[-1]
    start = stop - PREDICT_CYCLES * period
    div_edges = crossings(t, wave["div_i"], half)
    centres = crossings(t, wave["pulse_centre"], half)
    if div_edges.size == 0:
        raise MeasureError("div_i never rose")
    clocks = centres + replica
    clocks = clocks[(clocks >= start) & (clocks <= stop)]
    if clocks.size < PREDICT_CYCLES - 1:
        raise MeasureError(f"{clocks.size} flop clocks in the last {PREDICT_CYCLES} reference cycles")
    leads = phase_error(div_edges, clocks, period)
    near = centres[centres < stop - 0.5 * period][-1] + 0.1e-9
    span = t >= start
    centre = harmonic_centre(t[span], 0.5 * wave["drive"][span], corner.fref, 16, near, periods=PREDICT_CYCLES - 1)
    return {"lead_s": wrapped_mean(leads, period / 16), "lead_spread_s": float(np.ptp(leads)),
            **lock_terms(corner, fit, wave, t0, start, stop, centre)}


def second_code(code, lead):
    """PREDICT_STEP codes from the first towards the lead's zero.

    A higher code lowers the tank's frequency and so the flop clock's lead. At tt the lead per code
    halved between 487 and 503, next to the 512 boundary where the DAC barely tunes, so a step away
    from the zero put it 26 codes off."""
    step = PREDICT_STEP if lead > 0 else -PREDICT_STEP
    return min(max(code + step, 0), 1023)


def zero_code(codes, leads):
    """Code at which the lead is zero, on the line through two (code, lead) points."""
    (low, high), (lead_low, lead_high) = codes, leads
    if lead_high == lead_low:
        raise MeasureError(f"the lead is the same at codes {low} and {high}")
    code = round(low - lead_low * (high - low) / (lead_high - lead_low))
    if not 0 <= code <= 1023:
        raise MeasureError(f"the lead's zero lies at code {code}, outside the DAC")
    return int(code)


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


def settle_deck(corner, fit, bias, delay, rise, chosen, reference_start, record, limit_ns=LIMIT_NS):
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
xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd vdd_logic gnd injector
xlogicdiv ref_clk rst clk_logic clk_logic_q vdd_logic gnd tspc_div4
xdac {code_nets} {ctrl} vdd_logic gnd varactor_dac
{oscillator_instance(ctrl, "inj_en")}xrep pulse_centre replica_clk {trim_nets} ib_cml vdd vdd_logic gnd replica
xflop div_i replica_clk early vdd_logic gnd bb_flop
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en hold locked lock_lost cal_fail vdd_logic gnd settle_logic
{gate_levels(corner, chosen["code"])}
.ic v(psi)={START_ERROR} v(amp)={fit["amplitude_v"]:.5f}
* locked from the slow gear stops the run; the logic's outputs are undefined for its first cycles
bgear gear 0 v='v(locked)*u(time-{GEAR_AFTER:.4e})'
{pace()}.options klu xtrtol=2 method=gear
* every CHUNK the record so far goes to the file, until the slow gear or the limit
.control
save {vectors} v(gear)
stop when v(gear) > {half}
stop when time > {CHUNK:.4e}
tran 2p {limit_ns}n 0 {MAX_STEP} uic
let geared = 0
while time[length(time) - 1] < {limit_ns * 1e-9 * 0.999:.6e}
  wrdata {record} {vectors}
  let last = length(time) - 1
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
    start = runs(band, code)

    tank = measure_tank(corner, Path(folder), band, code)
    inductance = tank["rp_ohm"] / (2 * np.pi * tank["f0_hz"] * tank["q"])
    # differential capacitance from the running frequency, each side twice it
    cside = 2 / ((2 * np.pi * start["f_hz"]) ** 2 * inductance)
    return {
        "band": band, "code": code, "gain_hz_per_lsb": gain, "curve": frequency_curve(done, band),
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


def lead_at(corner, folder, fit, bias, delay, rise, chosen, reference_start, code):
    """Lead, angle and swing of the lead deck at one code."""
    run_folder = Path(folder) / "lead" / f"c{code}"
    run_folder.mkdir(parents=True, exist_ok=True)
    ngrun.run(lead_deck(corner, fit, bias, delay, rise, chosen, reference_start, code, PREDICT_STOP), run_folder, "lead")
    wave = ngrun.read_columns(run_folder / "lead.txt", LOCK_SIGNALS)
    return lead_figures(corner, fit, wave, reference_start + chosen["pulse_offset_s"], chosen["replica_s"])


def main(corner, folder, characterise=None, limit_ns=LIMIT_NS):
    folder = Path(folder)
    (folder / "settle.json").unlink(missing_ok=True)
    record = ngrun.run_record("settle", corner)
    period = 1 / corner.fref
    reference_start = period / 4
    try:
        fit = fit_oscillator(corner, folder)
        fit["cinj_f"] = injector_load(corner, folder)
        bias = bias_lines(corner, folder, fit["band"], fit["code"])

        # phase-domain lock with the free decay's amplitude term
        lock_folder = folder / "lock"
        lock_folder.mkdir(exist_ok=True)
        stop = SHUT + 0.75 * period + len(TRIM_CODES) * CYCLES_PER_TRIM * period
        ngrun.run(lock_deck(corner, fit, bias, reference_start, stop), lock_folder, "lock")
        lock_wave = ngrun.read_columns(lock_folder / "lock.txt", LOCK_SIGNALS)
        lock = lock_figures(corner, lock_wave, reference_start)
        phase_lock = lock_terms(corner, fit, lock_wave, reference_start + GUESS_DELAY, *lock["span_s"], lock["centre_s"])

        transistor = transistor_lock(corner, folder, fit, lock["pulse_offset_s"], phase_lock["angle_s"])
        delay, rise = divider_delay(corner, folder, lock["pulse_offset_s"], transistor["amplitude_v"] / 2)
        trim, trim_error, errors = trim_choice(lock["replica_delay_s"], lock["injector_delay_s"] + delay, period / 16)
        chosen = {"band": fit["band"], "trim": trim, "pulse_offset_s": lock["pulse_offset_s"],
                  "replica_s": lock["replica_delay_s"][trim]}

        # The amplitude term is solved on a lead deck at the fit's code rather than on the lock run,
        # because the settling run's narrower window moved the angle by 6.6 ps at tt.
        decay = lead_at(corner, folder / "decay", fit, bias, delay, rise, chosen, reference_start, fit["code"])
        fit["decay"] = {"slope_hz_per_v": fit["slope_hz_per_v"], "tau_s": fit["tau_s"]}
        fit.update(amplitude_term(fit, decay, transistor, corner.fref))

        # equilibrium from two lead decks, and the code strapped there
        leads = [lead_at(corner, folder, fit, bias, delay, rise, chosen, reference_start, fit["code"])]
        codes = (fit["code"], second_code(fit["code"], leads[0]["lead_s"]))
        leads.append(lead_at(corner, folder, fit, bias, delay, rise, chosen, reference_start, codes[1]))
        chosen["code"] = zero_code(codes, [lead["lead_s"] for lead in leads])

        stage(folder)
        log = ngrun.run(settle_deck(corner, fit, bias, delay, rise, chosen, reference_start, "settle.txt", limit_ns), folder, "settle")
        wave = ngrun.read_columns(folder / "settle.txt", SIGNALS)
        result = measure(corner, wave, chosen["code"])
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
    print(f"code_predicted = {chosen['code']}")
    for name, code, lead in zip(("first", "second"), codes, leads):
        print(f"prediction_code_{name} = {code}")
        print(f"prediction_lead_{name}_ps = {lead['lead_s'] * 1e12:+.2f}")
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
    print(f"lead_deck_angle_decay_ps = {decay['angle_s'] * 1e12:+.2f}")
    print(f"lead_deck_swing_decay_v = {decay['amplitude_v'] / 2:.4f}")
    print(f"prediction_lead_first_decay_ps = {decay['lead_s'] * 1e12:+.2f}")
    print(f"lead_deck_angle_ps = {leads[0]['angle_s'] * 1e12:+.2f}")
    print(f"lead_deck_swing_v = {leads[0]['amplitude_v'] / 2:.4f}")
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


def print_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limit-ns", type=float, default=LIMIT_NS, help="longest settling run without a gear change")
    parser.add_argument("--runs", default="settle", help="run folder under build/runs")
    arguments = parser.parse_args()
    sys.exit(main(ngrun.corner_from_env(), ngrun.work_dir(arguments.runs), limit_ns=arguments.limit_ns))
