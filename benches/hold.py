"""cml_div23 behind tank_buffer, with a hold edge at eight positions across an input cycle."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import divider  # noqa: E402
import ngrun  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.timing import hold_shift, swallowed_cycles  # noqa: E402

CELLS = ["bias", "tank_buffer", "cml_div23"]
RATIO = 2

# hold timeline
POSITIONS = 8
FIRST_HOLD = 5e-9
HIGH = 9e-9
LOW = 8.5e-9
# The hold path pulls the phase by about a picosecond as soon as its tails start, swallows 4 to 6 ns
# after the hold edge, and lets the phase back over about 6 ns after hold falls, so each phase is read
# from the end of its stretch.
HELD_AFTER = 6.5e-9
RELEASED_AFTER = 6.5e-9
HOLD_EDGE = 50e-12
ERROR_LIMIT = 2e-12

# 16 steps an input cycle rather than the usual 50, because the shifts then read within 0.1 ps of a
# run at 4 ps steps at tt and at fast
STEPS = 16
# cml_div2's clock input, 29 fF a side at 2.5 GHz in an .ac run at tt
LOAD = 30e-15


def tank_lines(fin):
    # the oscillator's tank, 50 Ohm a side, running from the operating point on
    return "\n".join([
        f"vtp src_p 0 sin({{vdd}} {divider.TANK_AMPLITUDE} {fin} 0 0 0)",
        f"vtn src_n 0 sin({{vdd}} {divider.TANK_AMPLITUDE} {fin} 0 0 180)",
        "rtp src_p tank_p 50",
        "rtn src_n tank_n 50",
    ])


def hold_source(rises, falls, edge=HOLD_EDGE):
    """hold from the logic through a kit buffer, its trapezoids computed from time.

    A PWL's breakpoints cut the step below 1e-23 s, where the bias cell's HBT stops the run, so
    the source is a B source, which sets none."""
    ramps = "".join(f"+min(1,max(0,(time-{rise:.6e})/{edge:.3e}))-min(1,max(0,(time-{fall:.6e})/{edge:.3e}))"
                    for rise, fall in zip(rises, falls))
    return (f"bsrc_hold src_hold 0 v={{vdd_logic*(0{ramps})}}\n"
            "rsrc_hold src_hold drv_hold 1k\n"
            "xbuf_hold hold drv_hold vdd_logic 0 sg13g2_buf_1")


def deck(corner, fin, rises, falls, stop, vectors):
    """From the operating point to stop, halted on clock_ns for the same reason as the hold source."""
    bias_include, bias_inst = divider.bias_lines()
    step = 1.0 / fin / STEPS
    return "\n".join([
        "* cml_div23 hold positions",
        ngrun.header(corner),
        ngrun.SOA_LINES,
        ngrun.cells(CELLS),
        bias_include,
        f'.include "{ngrun.STDCELLS}"',
        "vdd vdd 0 {vdd}",
        "vddl vdd_logic 0 {vdd_logic}",
        bias_inst,
        tank_lines(fin),
        "* tank_buffer drives cml_div23 as in the divider level",
        "xbuf tank_n tank_p buf_p buf_n ib_cml vdd 0 tank_buffer",
        "xd23 buf_p buf_n hold d23_p d23_n ib_cml vdd vdd_logic 0 cml_div23",
        f"cload_p d23_p 0 {LOAD:.3g}",
        f"cload_n d23_n 0 {LOAD:.3g}",
        hold_source(rises, falls),
        "bclock clock_ns 0 v={time*1e9}",
        ".option method=trap",
        ".control",
        f"save {' '.join(vectors)} v(clock_ns)",
        f"stop when v(clock_ns) > {stop * 1e9:.4f}",
        f"tran {step:.4g} {stop + 1e-9:.4g} 0 {step:.4g}",
        f"wrdata wave.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def hold_edges(fin):
    """Rising and falling edge of each position's hold, a position an eighth of an input cycle apart."""
    first = np.round(FIRST_HOLD * fin) / fin
    spacing = np.round((HIGH + LOW) * fin) / fin + 1 / POSITIONS / fin
    rises = first + np.arange(POSITIONS) * spacing
    return rises, rises + HIGH


def main():
    corner = ngrun.corner_from_env()
    fin = 16 * corner.fref
    period = 1 / fin
    rises, falls = hold_edges(fin)
    tstop = falls[-1] + LOW
    folder = ngrun.work_dir("hold")
    names = ["d23_p", "d23_n", "hold"]
    print(f"# corner {corner.name}, input {fin / 1e9:.4f} GHz")
    try:
        log = ngrun.run(deck(corner, fin, rises, falls, tstop, names), folder, "hold")
        wave = ngrun.read_columns(folder / "wave.txt", names)
    except (ngrun.SimulationError, OSError, ValueError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    marker = "Initial Transient Solution"
    if marker not in log:
        print("simulation failed: no transient in the log", file=sys.stderr)
        return 1
    edges = crossings(wave["time"], wave["d23_p"] - wave["d23_n"], 0.0)

    # each position against the stretch before it
    good = 0
    worst = 0.0
    ends = np.append(rises[1:], tstop)
    for k, (rise, fall, end) in enumerate(zip(rises, falls, ends)):
        before = (rise - LOW + RELEASED_AFTER, rise)
        held = (rise + HELD_AFTER, fall)
        released = (fall + RELEASED_AFTER, end)
        try:
            swallowed = swallowed_cycles(edges, period, RATIO, rise, fall)
            late = swallowed_cycles(edges, period, RATIO, fall, end)
            shift = hold_shift(edges, period, RATIO, before, held, swallowed)
            back = hold_shift(edges, period, RATIO, held, released, late)
        except MeasureError as error:
            print(f"# position {k}: {error}")
            swallowed, late, shift, back = -1, -1, np.nan, np.nan
        print(f"position{k}_swallowed = {swallowed}")
        print(f"position{k}_fall_swallowed = {late}")
        print(f"position{k}_shift_ps = {shift * 1e12:.2f}")
        print(f"position{k}_fall_shift_ps = {back * 1e12:.2f}")
        good += int(swallowed == 1 and late == 0)
        worst = np.maximum(worst, np.maximum(abs(shift - period), abs(back)))

    # warnings from the operating point's iterations are not the circuit's
    soa = ngrun.soa_violations(log.split(marker, 1)[1])
    for device, quantity in soa:
        print(f"# soa {device} {quantity}")
    print(f"swallowed = {good}")
    print(f"worst_error_ps = {worst * 1e12:.2f}")
    print(f"soa_violations = {len(soa)}")
    print(f"hold_ok = {int(good == POSITIONS and worst < ERROR_LIMIT and not soa)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
