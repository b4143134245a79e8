"""Whole ilcm loop at typical: warm start from the stored calibration, the logic in d_cosim does the rest."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import calibration, logic_cosim, ngrun  # noqa: E402
from benches.locked import nodeset_line  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import MeasureError, crossings, frequency_error_ppm, grid_phase, phase_error, settled_at  # noqa: E402
from measure.power import average_power_mw  # noqa: E402
from measure.raw import read_raw  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp", "logic.sp"]

# a warm start's alignment offset: half of fL_min through FINE_GAIN's reset value (16 * 25 / 16)
ALIGN_OFFSET = 25

# The operating point goes straight to gmin stepping: the first plain Newton solve of the whole
# chain meets a singular matrix in the replica's latches. Gmin stepping itself needed more than
# the default 100 iterations a step at slow code 312 on the redrawn capbank.
OPTIONS = ".option noopiter itl1=500 itl6=500"

# Start. Both resets are released before the kick, while the tank is still, so the TSPC
# divide-by-4 starts on the first edges the kick gives it and the divider's count is tied to
# the kick. The kick (a triangle of about 0.4 pC into the tank, near its swing) sets the tank's
# phase, and the reference's phase against the kick sets the output cycle that injection locks
# to, one slot for each output period the reference moves. The kick comes after the first
# 0.3 ns, in which the co-simulated logic's outputs are still low.
# The reference's first edge was set from two short runs of this deck: from 1.0 ns it locked
# three slots ahead, with the tank 74 to 90 ps ahead of its locked phase at injection, close to
# the 100 ps where it locks a slot over. 0.52 ns is two slots earlier, which leaves one hold
# for alignment, and 80 ps more, which puts the tank within about 10 ps of its locked phase.
RESET_NS = 0.05
KICK_NS = 0.35
KICK_MA = 20.0
KICK_PS = 20.0
REFERENCE_NS = 0.52
EDGE = 150e-12

# Injection comes on at about 46 ns, the fourth clk_logic edge after reset, the first read
# 8 cycles later is early, one hold and the next read start tracking at about 212 ns. The phase
# settles from the alignment offset's removal some 87 ns later (about 299 ns), so the last 64
# reference cycles (205 ns) begin at 315 ns, after it.
STOP_NS = 520.0
STEP = 4e-12
SETTLED_PS = 3.0
WINDOW = 64

# Runs to lock (make loop_corners): the run stops WINDOW reference cycles after `locked` rises,
# at cal_fail, or at the limit. Lock is judged from the tank's own zero crossings against
# 16 fref over that window, within lock_typical's 20 ppm.
LIMIT_NS = 3000.0
TANK_PPM = 20.0


def models(behavioural):
    spice = ngrun.ROOT / "spice"
    if behavioural:
        text = f'.include "{spice}/behavioural.sp"\n.include "{spice}/core.sp"\n.include "{spice}/logic.sp"\n'
    else:
        text = ngrun.cells(CELLS) + "".join(f'.include "{spice}/{name}"\n' for name in LEVELS)
    return text + f'.include "{ngrun.STDCELLS}"\n'


def step_pwl(at_ns, low, high):
    return f"0 {low} {at_ns}n {low} {at_ns + 0.05}n {high}"


def reference(corner, delay_ns):
    """Reference through 50 Ohm with 150 ps linear edges.

    A B source is used instead of pulse because the pulse's breakpoints force steps so short
    that the bias cell's HBT stops the run with a time step too small."""
    period = 1 / corner.fref
    delay = delay_ns * 1e-9
    phase = f"((time-{delay:.6e})-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
    level = f"min(1,max(0,min({phase}/{EDGE:.3e},({period / 2:.6e}+{EDGE:.3e}-{phase})/{EDGE:.3e})))"
    return f"bref ref_src 0 v={{vdd_logic*{level}}}\nrref ref_src ref_in 50\n"


def kick():
    """Differential charge into the tank, a triangle with no breakpoints."""
    shape = f"max(0,1-abs(time-{KICK_NS * 1e-9:.4e})/{KICK_PS * 1e-12:.4e})"
    return f"bkick tank_n tank_p i={{{KICK_MA * 1e-3:.4e}*{shape}}}\n"


RECORDED = (["clk_out", "ref_in", "div_i", "xcore.replica_clk", "early", "hold", "inj_en", "locked",
             "lock_lost", "cal_fail"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4))
SIGNALS = ["clk_out", "ref_in", "div_i", "replica_clk", "early", "hold", "inj_en", "locked", "lock_lost",
           "cal_fail", "i_vdd", "i_vddl"] + ngrun.bus("code", 10) + ngrun.bus("trim", 4)


def preset_lines(straps):
    """The logic's band, code and trim outputs at the straps' levels through the operating point.

    The co-simulated logic's outputs are low at the operating point and for about 0.25 ns after
    it, so without this the operating point would have band 0 and the DAC at code 0, and the
    varactor gates would spend tens of ns walking to the stored code. In reset the logic drives
    the straps' values."""
    levels = []
    for name, width in (("band", 3), ("code", 10), ("trim", 4)):
        levels += [f"v({net})={{vdd_logic*{(straps[name] >> k) & 1}}}"
                   for net, k in zip(ngrun.bus(name, width), reversed(range(width)))]
    return ".ic " + " ".join(levels)


def saved_vectors():
    """The record's vectors, in the order of SIGNALS."""
    return [f"v({name})" for name in RECORDED[:10]] + ["i(vdd)", "i(vddl)"] + [f"v({name})" for name in RECORDED[10:]]


def until_locked(corner, limit_ns):
    """Halts of a run to lock, and the timer of how long `locked` has been high (1 V a ns)."""
    window_ns = WINDOW / corner.fref * 1e9
    timer = ("* time since locked rose, 1 V a ns, for the halt\n"
             "blocked_time 0 locked_ns i={1e-3*(0.5+0.5*tanh((v(locked)-vdd_logic/2)/0.05))}\n"
             "clocked_time locked_ns 0 1p\nrlocked_time locked_ns 0 1e12\n")
    halts = (f"stop when v(locked_ns) > {window_ns:.3f}\n"
             f"stop when v(cal_fail) > {corner.vdd_logic / 2:.3f}\n")
    return timer, halts, limit_ns


def deck(corner, behavioural, straps, record, stop_ns=STOP_NS, reference_ns=REFERENCE_NS, to_lock=None):
    """The loop deck. to_lock, from until_locked(), makes it a run to lock that also saves the tank
    and writes a binary raw file."""
    strap_band, band_ties = ngrun.ties("cal_band", straps["band"], 3)
    strap_code, code_ties = ngrun.ties("cal_code", straps["code"], 10)
    strap_trim, trim_ties = ngrun.ties("cal_trim", straps["trim"], 4)
    band_nets = " ".join(ngrun.bus("band", 3))
    code_nets = " ".join(ngrun.bus("code", 10))
    trim_nets = " ".join(ngrun.bus("trim", 4))
    saved = saved_vectors()
    timer, halts, write = "", "", f"wrdata {record} {' '.join(saved)}"
    if to_lock:
        timer, halts, stop_ns = to_lock
        saved += ["v(tank_p)", "v(tank_n)"]
        write = f"set filetype=binary\nwrite {record} {' '.join(saved)}\nremcirc"
    return f"""* ilcm loop at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{OPTIONS}
{nodeset_line(corner)}{models(behavioural)}
* DC supplies: the run starts from the operating point, so the bias and DAC nodes start settled
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}

{reference(corner, reference_ns)}
* straps: a stored calibration, warm start
xtie_cal_valid cal_valid vdd_logic gnd sg13g2_tiehi
{band_ties}
{code_ties}
{trim_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi
{preset_lines(straps)}

* resets
{ngrun.driven("rst", step_pwl(RESET_NS, 1.2, 0))}
{ngrun.driven("rst_n", step_pwl(RESET_NS, 0, 1.2))}
* tank kick
{kick()}
xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic rst_n div_i div_q early cal_valid {strap_band}
+ {strap_code}
+ {strap_trim} {band_nets}
+ {code_nets} {trim_nets}
+ inj_en hold locked lock_lost cal_fail vdd_logic gnd logic
cload clk_out gnd 50f
bclock clock_ns 0 v={{time*1e9}}
{timer}* KLU: the same figures as the default solver at tt in about 10% less CPU time
.options klu

* A breakpoint, tstop's or that of a stop on time, cuts the step below 1e-23 s, where the bias
* cell's HBT stops the run. So the halt watches clock_ns, which sets none, and tstop lies beyond
* it. The quit keeps batch mode from resuming the halted run.
.control
save {" ".join(saved)} v(clock_ns){" v(locked_ns)" if to_lock else ""}
stop when v(clock_ns) > {stop_ns}
{halts}tran {STEP} {stop_ns + 1}n 0 {STEP}
{write}
quit
.endc
.end
"""


def levels(wave, names, threshold):
    """Integer value of a bus at every sample, most significant bit first."""
    value = np.zeros(wave["time"].size, dtype=int)
    for name in names:
        value = 2 * value + (wave[name] > threshold)
    return value


def track_start(wave, threshold, code):
    """Time at which the code first leaves the alignment offset after injection is enabled."""
    enabled = crossings(wave["time"], wave["inj_en"], threshold)
    if enabled.size == 0:
        raise MeasureError("injection was never enabled")
    codes = levels(wave, ngrun.bus("code", 10), threshold)
    after = np.nonzero((wave["time"] > enabled[0] + 1e-9) & (codes < code + ALIGN_OFFSET // 2))[0]
    if after.size == 0:
        raise MeasureError("the code never left the alignment offset: tracking did not start")
    return enabled[0], wave["time"][after[0]]


def transient_log(log):
    """The part of the log after the operating point, where SOA reports come from accepted points."""
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError("no transient in the log")
    return log.split(marker, 1)[1]


def raw_wave(path, pairs):
    """A run to lock's raw file as {signal: array}, from (signal, saved vector) pairs."""
    raw = read_raw(path)
    wave = {"time": raw["time"]}
    for name, vector in pairs:
        inner = vector[2:-1]
        for candidate in (vector, inner, f"{inner}#branch"):
            if candidate in raw:
                wave[name] = raw[candidate]
                break
        else:
            raise ngrun.SimulationError(f"{path} has no vector {vector}")
    return wave


def lock_outcome(corner, wave, straps):
    """How a run to lock ended, and the tank against 16 fref over the window that judges it."""
    half = corner.vdd_logic / 2
    t = wave["time"]
    end = t[-1]
    locked = crossings(t, wave["locked"], half)
    failed = crossings(t, wave["cal_fail"], half)
    enabled = crossings(t, wave["inj_en"], half)
    ref_edges = crossings(t, wave["ref_in"], half)
    if ref_edges.size < WINDOW + 1:
        raise MeasureError(f"{ref_edges.size} reference edges, {WINDOW + 1} needed")
    if failed.size:
        outcome = "cal_fail"
    elif locked.size and wave["locked"][-1] > half:
        outcome = "locked"
    else:
        outcome = "limit"
    start = locked[0] if outcome == "locked" else ref_edges[-WINDOW - 1]
    tank = crossings(t, wave["tank_p"] - wave["tank_n"], 0.0)
    ppm, wander = grid_phase(tank, 1 / (16 * corner.fref), start, end)
    codes = levels(wave, ngrun.bus("code", 10), half)
    return {
        "outcome": outcome,
        "locked": int(outcome == "locked" and abs(ppm) <= TANK_PPM),
        "locked_ns": locked[0] * 1e9 if locked.size else float("nan"),
        "cal_fail_ns": failed[0] * 1e9 if failed.size else float("nan"),
        "inj_en_ns": enabled[0] * 1e9 if enabled.size else float("nan"),
        "end_ns": end * 1e9,
        "holds": int(crossings(t, wave["hold"], half).size),
        "code_start": straps["code"],
        "code_end": int(codes[-1]),
        "code_min": int(codes[t > enabled[0]].min()) if enabled.size else int(codes.min()),
        "code_max": int(codes[t > enabled[0]].max()) if enabled.size else int(codes.max()),
        "tank_error_ppm": ppm,
        "tank_wander_ps": wander * 1e12,
        "window_ns": (end - start) * 1e9,
    }


HALTED = "condition met: stop"


def halted_run(text, folder):
    """ngspice on a run-to-lock deck; its log.

    At quit after a halt ngspice can resume the halted run for a step, and print a singular matrix or
    a NaN there, on stderr after the run's own output; the record was written before. An error that
    stops the run itself leaves no halt in the log, so a log with the halt and a written record
    passes."""
    try:
        return ngrun.run_guided(text, folder, "loop")
    except ngrun.SimulationError:
        return clean_halt(folder)


def clean_halt(folder):
    log = (Path(folder) / "loop.log").read_text()
    if HALTED not in log or not (Path(folder) / "loop.raw").exists():
        raise ngrun.SimulationError(f"{folder}/loop.log: the run did not reach a halt")
    return log


def run_to_lock(corner, straps, folder, reference_ns, limit_ns, behavioural, reread=False):
    text = deck(corner, behavioural, straps, "loop.raw", reference_ns=reference_ns, to_lock=until_locked(corner, limit_ns))
    if reread:
        # judge a finished run again: the deck must be the one this bench writes now, but for the
        # remcirc after the record, which runs from before it lacked
        def body(deck_text):
            return [line for line in deck_text.splitlines() if line != "remcirc"]

        if body((Path(folder) / "loop.sp").read_text()) != body(text):
            raise ngrun.SimulationError(f"{folder}/loop.sp is not the deck this bench writes for these arguments")
        log = clean_halt(folder)
    else:
        log = halted_run(text, folder)
    pairs = list(zip(SIGNALS, saved_vectors())) + [("tank_p", "v(tank_p)"), ("tank_n", "v(tank_n)")]
    wave = raw_wave(folder / "loop.raw", pairs)
    (folder / "loop.raw").unlink()
    found = lock_outcome(corner, wave, straps)
    print(f"# reference's first edge at {reference_ns:.4f} ns; run to lock, halted {WINDOW} reference cycles "
          f"after locked rose, at cal_fail or at {limit_ns:g} ns")
    print(f"# tank judged from its zero crossings against 16 fref over the last {found['window_ns']:.1f} ns "
          f"(from locked's rise where it rose, else the last {WINDOW} reference cycles); locked needs "
          f"|error| <= {TANK_PPM:g} ppm")
    for key, value in found.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"band = {straps['band']}")
    print(f"trim_start = {straps['trim']}")
    print(f"soa_violations = {len(ngrun.soa_violations(transient_log(log)))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--stop-ns", type=float, default=STOP_NS)
    parser.add_argument("--reference-ns", type=float, default=REFERENCE_NS, help="the reference's first edge")
    parser.add_argument("--to-lock", action="store_true", help="run until locked or cal_fail, up to --limit-ns")
    parser.add_argument("--limit-ns", type=float, default=LIMIT_NS)
    parser.add_argument("--runs", default="loop", help="run folder under build/runs")
    parser.add_argument("--reread", action="store_true", help="judge the run to lock already in the run folder")
    args = parser.parse_args()
    behavioural = args.behavioural or os.environ.get("ILCM_BEHAVIOURAL") == "1"
    corner = ngrun.corner_from_env()
    straps = calibration.stored(corner)
    print(f"# stored calibration at {corner.name} from benches/{calibration.origin(corner).name}")
    folder = ngrun.work_dir(args.runs)
    if args.to_lock:
        if not args.reread:
            logic_cosim.stage(folder)
        return run_to_lock(corner, straps, folder, args.reference_ns, args.limit_ns, behavioural, args.reread)
    logic_cosim.stage(folder)
    period = 1 / corner.fref
    half = corner.vdd_logic / 2

    log = ngrun.run_guided(deck(corner, behavioural, straps, "loop.txt", args.stop_ns, args.reference_ns), folder, "loop")
    wave = ngrun.read_columns(folder / "loop.txt", SIGNALS)

    # sequence as the logic ran it
    holds = crossings(wave["time"], wave["hold"], half).size
    try:
        enabled_at, tracking_at = track_start(wave, half, straps["code"])
    except MeasureError:
        print(f"# {holds} holds issued by the end of the run")
        raise

    # last 64 reference cycles
    ref_edges = crossings(wave["time"], wave["ref_in"], half)
    out_edges = crossings(wave["time"], wave["clk_out"], half)
    div_edges = crossings(wave["time"], wave["div_i"], half)
    clock_edges = crossings(wave["time"], wave["replica_clk"], half)
    error_ppm = frequency_error_ppm(out_edges, ref_edges, 16, WINDOW)
    window = ref_edges[-WINDOW - 1], ref_edges[-1]

    # flop clock's lead on the divided edge, from tracking on
    clock_edges = clock_edges[clock_edges > tracking_at]
    lead = phase_error(div_edges, clock_edges, period)
    inside = clock_edges >= window[0]
    if inside.sum() < 2:
        raise MeasureError("fewer than two flop clock edges in the last 64 reference cycles")
    final = lead[inside].mean()
    settled = settled_at(clock_edges, lead, final, SETTLED_PS * 1e-12)

    power = (average_power_mw(wave["time"], corner.vdd, -wave["i_vdd"], *window)
             + average_power_mw(wave["time"], corner.vdd_logic, -wave["i_vddl"], *window))
    end = wave["time"][-1]

    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"phase_error_ps = {final * 1e12:.2f}")
    print(f"phase_spread_ps = {np.ptp(lead[inside]) * 1e12:.2f}")
    print(f"settle_ns = {(settled - tracking_at) * 1e9:.1f}")
    print(f"settled_before_window = {int(settled <= window[0])}")
    print(f"power_mw = {power:.3f}")
    print(f"inj_en_ns = {enabled_at * 1e9:.1f}")
    print(f"track_start_ns = {tracking_at * 1e9:.1f}")
    print(f"holds = {holds}")
    print(f"band = {straps['band']}")
    print(f"code_start = {straps['code']}")
    print(f"trim_start = {straps['trim']}")
    print(f"code_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('code', 10)], window[1], half)}")
    print(f"trim_end = {code_at(wave['time'], [wave[name] for name in ngrun.bus('trim', 4)], window[1], half)}")
    print(f"locked_end = {int(np.interp(end, wave['time'], wave['locked']) > half)}")
    print(f"lock_lost_end = {int(np.interp(end, wave['time'], wave['lock_lost']) > half)}")
    print(f"cal_fail_end = {int(np.interp(end, wave['time'], wave['cal_fail']) > half)}")
    print(f"soa_violations = {len(ngrun.soa_violations(transient_log(log)))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ngrun.SimulationError, calibration.CalibrationError) as failure:
        print(f"# {failure}")
        sys.exit(1)
