"""Replica delay against the injector delay plus the divider delay, and the replica at every trim code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import divider  # noqa: E402
import ngrun  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.injection import harmonic_centre  # noqa: E402
from measure.timing import chain_delay, trim_choice, troughs, window_delays  # noqa: E402

CELLS = divider.CELLS + ["replica", "ref_buffer", "injector", "bb_flop"]
TANK_OHMS = 5.0
# reference source edge to the injected current's centroid, a design estimate that only places
# the tank_p trough near the pulse; the bench prints how far off it was
PULSE_DELAY = 200e-12
# replica nodes in signal order: CMOS nets at half vdd_logic, analog nets at their midpoint, pairs at zero
REPLICA_STAGES = [("pulse_centre", "cmos"), ("xrep.r0", "analog"), ("xrep.r1", "pair"), ("xrep.r3", "pair"),
                  ("xrep.r4", "pair"), ("xrep.r5", "cmos"), ("replica_clk", "cmos")]
CODE_STAGE = ("xrep.r3", "pair")
# Both runs start from the operating point with the reference and the tank running from t = 0, so the
# replica's latches toggle from the start and the converter copy's coupling (time constant near 20 ns)
# begins within a fraction of a mV of its mean. The replica is read at the last replica_clk rise after
# two periods (one every eight), and the divider and injector after five, where they are within
# 0.15 ps of their final values.
REPLICA_SETTLE_PERIODS = 2
FULL_SETTLE_PERIODS = 5
FULL_PERIODS = 10
# trim codes in the code run: each is held for two reference periods and read at the r3 edge of the
# second, and it changes a quarter period before a reference edge, so no pulse_centre rise is in flight.
# r3 lies ahead of the converter copy's coupling, so the codes read the same at any time in the run.
# Two periods of code 8 come first.
CODES = 16
NOMINAL = 8
CODE_PERIODS = 2
LEAD_PERIODS = 2
TRIM_OHMS = 1000.0
# the divider's latches only: the replica's are left to balance, so the converter copy's coupling
# starts near its mean
LATCHES = [("xdiv.xd23.m_p", "xdiv.xd23.m_n"), ("xdiv.d23_p", "xdiv.d23_n"), ("xdiv.xd2.m_p", "xdiv.xd2.m_n"),
           ("xdiv.d2_p", "xdiv.d2_n")]
LATCH_SWING_V = 0.3
DIVIDER_NAMES = ["tank_p", "tank_n", "div_i", "buf_p", "buf_n", "xdiv.xd23.ck_p", "xdiv.xd23.ck_n",
                 "xdiv.d23_p", "xdiv.d23_n", "xdiv.d2_p", "xdiv.d2_n", "xdiv.clk4"]


def stage_names(stages):
    names = []
    for node, kind in stages:
        names += [f"{node}_p", f"{node}_n"] if kind == "pair" else [node]
    return names


def vector_names():
    names = DIVIDER_NAMES + ["i(vsense_p)", "i(vsense_n)", "i(vrep)"] + stage_names(REPLICA_STAGES)
    return list(dict.fromkeys(names))


def code_vector_names():
    return list(dict.fromkeys(["pulse_centre", "i(vrep)"] + stage_names([CODE_STAGE])))


def deck(corner, tstop, names):
    fin = 16 * corner.fref
    period = 1 / corner.fref
    step = 1.0 / fin / 50
    # tank_p trough PULSE_DELAY after each reference edge starts
    phase = (270.0 - 360.0 * fin * PULSE_DELAY) % 360.0
    amplitude = divider.TANK_AMPLITUDE
    bias_include, bias_inst = divider.bias_lines()
    return "\n".join([
        "* replica against injector and divider",
        ngrun.header(corner),
        ngrun.SOA_LINES,
        ngrun.cells(CELLS),
        bias_include,
        f'.include "{ngrun.ROOT}/spice/divider.sp"',
        "vdd vdd 0 {vdd}",
        "vddl vdd_logic 0 {vdd_logic}",
        "vrep vdd vdd_rep 0",
        bias_inst,
        "* reference through 50 Ohm with 120 ps edges",
        f"vref ref_src 0 pulse(0 {{vdd_logic}} 0 120p 120p {period / 2 - 120e-12:.6g} {period:.6g})",
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic 0 ref_buffer",
        "* clk_logic divider on ref_clk, as in the core",
        "xlogicdiv ref_clk 0 clk_logic clk_logic_q vdd_logic 0 tspc_div4",
        "xinj ref_clk vdd_logic inj_p inj_n pulse_centre ib_inj vdd vdd_logic 0 injector",
        "vsense_p tank_p inj_p 0",
        "vsense_n tank_n inj_n 0",
        f"* tank at 16 fref with the oscillator's swing, held through {TANK_OHMS} Ohm a side",
        "vtc src_c 0 {vdd}",
        f"vtp src_p src_c sin(0 {amplitude} {fin} 0 0 {phase:.3f})",
        f"vtn src_n src_c sin(0 {amplitude} {fin} 0 0 {phase + 180:.3f})",
        f"rtp src_p tank_p {TANK_OHMS}",
        f"rtn src_n tank_n {TANK_OHMS}",
        "xdiv tank_p tank_n 0 0 buf_p buf_n div_i div_q ib_cml vdd vdd_logic 0 divider",
        "* output_buffer input pair, about 20 fF a side, and the logic's retiming input on div_i",
        "cob_p buf_p 0 20f",
        "cob_n buf_n 0 20f",
        "cdi div_i 0 6f",
        "cdq div_q 0 6f",
        "* trim at the nominal code 8",
        "xrep pulse_centre replica_clk vdd_logic 0 0 0 ib_cml vdd_rep vdd_logic 0 replica",
        "* the sampling flop, as in the core, and the logic's input on div_i",
        "xflop div_i replica_clk early vdd_logic 0 bb_flop",
        "* the operating point goes straight to gmin stepping with the divider's latches and the replica's",
        "* output stage held in one state, because the plain Newton solve meets a singular matrix in them",
        ".option noopiter",
        ".ic " + " ".join(f"v({high})={corner.vdd:g} v({low})={corner.vdd - LATCH_SWING_V:.4g}" for high, low in LATCHES)
        + f" v(replica_clk)=0 v(xrep.d7)={corner.vdd_logic:g}",
        ".option method=trap",
        f".tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
        ".control",
        "run",
        f"wrdata wave.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]) + "\n"


def code_windows(corner):
    """Times at which each code is set, and how long it is held."""
    period = 1 / corner.fref
    first = (LEAD_PERIODS + 0.75) * period
    return first + CODE_PERIODS * period * np.arange(CODES), CODE_PERIODS * period


def trim_sources(corner):
    """One PWL a trim bit, 100 ps edges through TRIM_OHMS, stepping code 0 to 15 window by window."""
    starts, _ = code_windows(corner)
    lines = []
    for bit in range(4):
        level = lambda code: corner.vdd_logic * ((code >> bit) & 1)
        points = [(0.0, level(NOMINAL))]
        for code, start in enumerate(starts):
            before = points[-1][1]
            points += [(start - 50e-12, before), (start + 50e-12, level(code))]
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines += [f"vtrim{bit} trim_src{bit} 0 pwl({text})", f"rtrim{bit} trim_src{bit} trim{bit} {TRIM_OHMS:g}"]
    return "\n".join(lines)


def code_deck(corner, tstop, names):
    """Reference, injector and replica alone: pulse_centre does not depend on the tank, so the tank
    is held at vdd and the run needs no 5 GHz steps."""
    period = 1 / corner.fref
    bias_include, bias_inst = divider.bias_lines()
    return "\n".join([
        "* replica at every trim code",
        ngrun.header(corner),
        ngrun.SOA_LINES,
        ngrun.cells(["ref_buffer", "injector", "tspc_div4", "replica", "bb_flop"]),
        bias_include,
        "vdd vdd 0 {vdd}",
        "vddl vdd_logic 0 {vdd_logic}",
        "vrep vdd vdd_rep 0",
        bias_inst,
        f"vref ref_src 0 pulse(0 {{vdd_logic}} 0 120p 120p {period / 2 - 120e-12:.6g} {period:.6g})",
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic 0 ref_buffer",
        "xlogicdiv ref_clk 0 clk_logic clk_logic_q vdd_logic 0 tspc_div4",
        "xinj ref_clk vdd_logic vdd vdd pulse_centre ib_inj vdd vdd_logic 0 injector",
        "* trim bus from vdd_logic CMOS levels",
        trim_sources(corner),
        "xrep pulse_centre replica_clk trim3 trim2 trim1 trim0 ib_cml vdd_rep vdd_logic 0 replica",
        "* the sampling flop's clock input is the replica's load",
        "xflop 0 replica_clk early vdd_logic 0 bb_flop",
        "* the replica's output stage held in one state through the operating point, which does not",
        "* converge at slow without it",
        f".ic v(replica_clk)=0 v(xrep.d7)={corner.vdd_logic:g}",
        ".option method=trap",
        "* 10 ps steps move every code's delay against code 8 by 0.1 ps from 5 ps steps, at half the CPU time",
        f".tran 1p {tstop:.4g} 0 10p",
        ".control",
        "run",
        f"wrdata codes.txt {' '.join(names)}",
        ".endc",
        ".end",
    ]) + "\n"


def transient_soa(log):
    """SOA reports of the transient only; the operating point's Newton steps report too."""
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError("no transient in the log")
    return set(ngrun.soa_violations(log.split(marker, 1)[1]))


def stage_events(wave, node, kind, corner, since):
    """Both edges of one replica node, since the given time."""
    t = wave["time"]
    if kind == "pair":
        value, level = wave[f"{node}_p"] - wave[f"{node}_n"], 0.0
    elif kind == "cmos":
        value, level = wave[node], corner.vdd_logic / 2
    else:
        value = wave[node]
        level = 0.5 * (value[t >= since].max() + value[t >= since].min())
    edges = np.sort(np.concatenate([crossings(t, value, level, "rise"), crossings(t, value, level, "fall")]))
    return edges[edges >= since]


def divider_events(wave, name, corner, fin, since):
    """The divider's stage edges as bench divider takes them, the tank's troughs from the given time."""
    t = wave["time"]
    if name == "tank":
        return troughs(t, wave["tank_p"] - wave["tank_n"], fin, since, t[-1])
    if name in ("xdiv.clk4", "div_i"):
        return crossings(t, wave[name], corner.vdd_logic / 2)
    return crossings(t, wave[f"{name[:-2]}_p"] - wave[f"{name[:-2]}_n"], 0.0)


def injector_delay(wave, cause, fin, period):
    """pulse_centre edge to the injected current's centre (negative when the current comes first).

    The tank's own current through the injector repeats every output cycle, so the same current
    eight cycles later is taken off, which leaves the pulses of both sides in the window. The centre
    is where the sixteenth harmonic of the differential current peaks, as in the injector bench."""
    t = wave["time"]
    current = (wave["i(vsense_p)"] - wave["i(vsense_n)"]) / 2
    window = (t > cause - 0.15 * period) & (t < cause + 0.3 * period)
    later = np.interp(t[window] + 8 / fin, t, current)
    pulse = current[window] - later
    # neither this stretch nor the one eight output cycles later holds a pulse
    quiet = (t > cause + 0.3 * period) & (t < cause + 0.45 * period)
    residual = np.std(current[quiet] - np.interp(t[quiet] + 8 / fin, t, current))
    if pulse.max() < 0.5e-3 or pulse.max() < 10 * residual:
        raise MeasureError(f"no injected pulse: peak {pulse.max() * 1e3:.3f} mA over a residual of {residual * 1e3:.3f} mA")

    # one reference period that is zero outside the window
    start = cause - 0.15 * period
    grid = np.linspace(start, start + period, 20001)
    inside = (grid > t[window][0]) & (grid < t[window][-1])
    values = np.where(inside, np.interp(grid, t[window], pulse), 0.0)
    positive = np.where(values > 0.1 * values.max(), values, 0.0)
    near = np.trapezoid(positive * grid, grid) / np.trapezoid(positive, grid)
    return harmonic_centre(grid, values, 1 / period, 16, near) - cause


def main():
    corner = ngrun.corner_from_env()
    fin = 16 * corner.fref
    period = 1 / corner.fref
    half = corner.vdd_logic / 2
    folder = ngrun.work_dir("replica")
    # --full: the run at code 8 alone, for the error at another temperature
    full_only = "--full" in sys.argv[1:]

    # every trim code, two reference periods each
    soa = set()
    if not full_only:
        starts, length = code_windows(corner)
        names = code_vector_names()
        code_log = ngrun.run(code_deck(corner, starts[-1] + length, names), folder, "codes")
        codes = ngrun.read_columns(folder / "codes.txt", names)
        soa = transient_soa(code_log)
        centres = crossings(codes["time"], codes["pulse_centre"], half, "rise")
        try:
            node, kind = CODE_STAGE
            delays = window_delays(centres, stage_events(codes, node, kind, corner, 0.0), starts + period, period)
        except MeasureError as failure:
            print(f"# code run: {failure}")
            print(f"soa_violations = {len(soa)}")
            return 1

    # tank at 16 fref, divider, injector and replica at code 8
    tstop = FULL_PERIODS * period
    since = FULL_SETTLE_PERIODS * period
    names = vector_names()
    log = ngrun.run(deck(corner, tstop, names), folder, "replica")
    wave = ngrun.read_columns(folder / "wave.txt", names)
    t = wave["time"]
    soa |= transient_soa(log)
    try:
        outs = crossings(t, wave["replica_clk"], half, "rise")
        outs = outs[outs >= REPLICA_SETTLE_PERIODS * period]
        if outs.size == 0:
            raise MeasureError("no replica_clk rise after the replica settled")
        centres = crossings(t, wave["pulse_centre"], half, "rise")
        stages = [stage_events(wave, node, kind, corner, period) for node, kind in REPLICA_STAGES]
        stages[0], stages[-1] = centres, outs
        replica, replica_parts = chain_delay(stages, outs[-1])
        div_delay, div_parts = chain_delay([divider_events(wave, name, corner, fin, since) for name in divider.CHAIN],
                                           crossings(t, wave["div_i"], half, "rise")[-1])
    except MeasureError as failure:
        print(f"# full run: {failure}")
        print(f"soa_violations = {len(soa)}")
        return 1

    print(f"# corner {corner.name}")
    print(f"tank_amplitude_v = {divider.TANK_AMPLITUDE:.3f}")
    for (node, _), part in zip(REPLICA_STAGES[1:], replica_parts):
        print(f"replica_{node.split('.')[-1]}_ps = {part * 1e12:.2f}")
    for name, part in zip(divider.CHAIN[1:], div_parts):
        print(f"divider_{name.split('.')[-1]}_ps = {part * 1e12:.2f}")
    copy = replica - replica_parts[0]
    print(f"replica_delay_ps = {replica * 1e12:.2f}")
    print(f"divider_delay_ps = {div_delay * 1e12:.2f}")
    # from the copy's first analog edge on, against the divider path alone
    print(f"divider_copy_ps = {copy * 1e12:.2f}")
    print(f"divider_copy_error_ps = {(copy - div_delay) * 1e12:.2f}")
    # the last pulse_centre edge whose current, and the same eight output cycles later, end in the run
    try:
        cause = last_centre(centres, since, tstop - 0.45 * period - 8 / fin)
        injector = injector_delay(wave, cause, fin, period)
        trough = divider_events(wave, "tank", corner, fin, since)
        nearest = trough[np.argmin(np.abs(trough - (cause + injector)))]
        error = replica - (injector + div_delay)
        print(f"injector_delay_ps = {injector * 1e12:.2f}")
        print(f"pulse_to_trough_ps = {(cause + injector - nearest) * 1e12:.2f}")
    except MeasureError as failure:
        print(f"# {failure}")
        print("injector_delay_ps = nan")
        print(f"soa_violations = {len(soa)}")
        return 1
    print(f"replica_vdd_ma = {np.mean(wave['i(vrep)'][t >= since]) * 1e3:.3f}")
    if full_only:
        print(f"replica_error_untrimmed_ps = {error * 1e12:.2f}")
        print(f"soa_violations = {len(soa)}")
        return 0

    # the code run gives each code's delay against code 8, read at r3 ahead of the converter copy's
    # coupling; the full run, with the flop's d input on div_i as in lock, gives code 8 itself
    errors = error + delays - delays[NOMINAL]
    code, best, step = trim_choice(errors)
    for number, value in enumerate(errors):
        print(f"replica_error_code{number}_ps = {value * 1e12:.2f}")
    print(f"replica_error_untrimmed_ps = {error * 1e12:.2f}")
    print(f"trim_step_ps = {step * 1e12:.2f}")
    print(f"trim_range_ps = {(errors[-1] - errors[0]) * 1e12:.2f}")
    print(f"trim_monotonic = {int(bool(np.all(np.diff(delays) > 0)))}")
    print(f"trim_code = {code}")
    print(f"replica_error_ps = {best * 1e12:.2f}")
    print(f"replica_vdd_trimmed_ma = {np.mean(codes['i(vrep)'][codes['time'] >= starts[0]]) * 1e3:.3f}")
    print(f"soa_violations = {len(soa)}")
    return 0


def last_centre(centres, earliest, latest):
    """The last pulse_centre edge between the given times."""
    usable = centres[(centres <= latest) & (centres >= earliest)]
    if usable.size == 0:
        raise MeasureError("no pulse_centre edge early enough for the injector's window")
    return usable[-1]


if __name__ == "__main__":
    sys.exit(main())
