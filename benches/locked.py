"""Whole transistor chain in lock at the stored calibration: static offset, spurs and safe operating area."""

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import calibration, ngrun  # noqa: E402
from measure import netlist  # noqa: E402
from measure.edges import crossings, frequency_error_ppm, phase_error  # noqa: E402
from measure.harmonic import centroid  # noqa: E402
from measure.injection import flop_zero_angle, fold_lead, harmonic_centre, trough_offsets  # noqa: E402
from measure.netlist import cell_instances  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.spur import reference_spurs  # noqa: E402
from measure.terminals import HBT_MODELS, KIT_MOS_LIMITS, mos_overstress, top_instances  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp"]
CODES = [f"code{k}" for k in reversed(range(10))]

STEP = 4e-12
EDGE_S = 150e-12

# The operating point goes straight to gmin stepping: the first plain Newton solve of the whole
# chain meets a singular matrix in the replica's latches. Gmin stepping itself needed more than
# the default 100 iterations a step at slow code 312 on the redrawn capbank.
OPTIONS = ".option noopiter itl1=500 itl6=500"

# Bias nodes from an operating point of the chain at each corner. Without them gmin and source
# stepping failed at fast code 590, and at tt code 401 and slow code 297 on the redrawn capbank.
NODESETS = {
    "tt": {"xbias.en_b": 4.6469e-06, "xbias.en_high": 1.5, "xbias.quiet": 1.4782,
             "xbias.gate_ptat": 0.98295, "xbias.kick": 1.4377, "xbias.gate_ctat": 1.0197,
             "xbias.kick_en": 0.0024032, "xbias.kick_high": 3.6849e-07, "xbias.base": 0.75667,
             "xbias.ptat": 0.056229, "xbias.drive": 1.152, "xbias.vbe": 0.74445,
             "xbias.headroom": 0.64712, "vbase": 1.4054, "xbias.collector_osc": 0.38447,
             "ib_osc": 0.99781, "xbias.emitter_osc": 0.20577, "xbias.collector_cml": 0.38421,
             "ib_cml": 0.99782, "xbias.emitter_cml": 0.20577, "xbias.collector_inj": 0.3793,
             "ib_inj": 0.99788, "xbias.emitter_inj": 0.20581},
    "slow": {"xbias.en_b": 1.0968e-05, "xbias.en_high": 1.425, "xbias.quiet": 1.4063,
             "xbias.gate_ptat": 0.87651, "xbias.kick": 1.3595, "xbias.gate_ctat": 0.96993,
             "xbias.kick_en": 0.0027915, "xbias.kick_high": 2.5998e-06, "xbias.base": 0.66251,
             "xbias.ptat": 0.075651, "xbias.drive": 0.99633, "xbias.vbe": 0.62991,
             "xbias.headroom": 0.68528, "vbase": 1.3196, "xbias.collector_osc": 0.31399,
             "ib_osc": 0.94686, "xbias.emitter_osc": 0.23461, "xbias.collector_cml": 0.31438,
             "ib_cml": 0.94675, "xbias.emitter_cml": 0.2346, "xbias.collector_inj": 0.30003,
             "ib_inj": 0.9523, "xbias.emitter_inj": 0.23501},
    "fast": {"xbias.en_b": 0.0, "xbias.en_high": 1.575, "xbias.quiet": 1.5493, "xbias.gate_ptat": 1.1049,
             "xbias.kick": 1.5096, "xbias.gate_ctat": 1.1092, "xbias.kick_en": 0.0023746, "xbias.kick_high": 0.0,
             "xbias.base": 0.81932, "xbias.ptat": 0.043301, "xbias.drive": 1.2261, "xbias.vbe": 0.81715,
             "xbias.headroom": 0.61666, "vbase": 1.4464, "xbias.collector_osc": 0.46399, "ib_osc": 1.0373,
             "xbias.emitter_osc": 0.18753, "xbias.collector_cml": 0.46392, "ib_cml": 1.0373,
             "xbias.emitter_cml": 0.18753, "xbias.collector_inj": 0.46271, "ib_inj": 1.0373,
             "xbias.emitter_inj": 0.18754},
}

# Start. The operating point is solved with reset asserted, the tank at rest and every CML latch
# of the prescaler held in one state. The tank is kicked KICK_AT_S in, before the latches can
# drift on their balanced clock, so the prescaler counts tank cycles from the kick alike at every
# corner. The reference starts where the first injected pulse's centre comes KICK_PERIODS output
# periods after the kick's tank_p trough, from the pulse's delay that a short run of the same deck
# without the kick finds. div_i is meant to follow the tank_p trough one output period before the
# trough at the pulse (slot -1), each hold moving it one output period later, so the stored holds
# count from there.
KICK_AT_S = 40e-12
KICK_PERIODS = 8

# Reset is held until RELEASE_PERIODS output periods after the kick, between the first and second
# clk4 edges at tt and fast. At slow the converter loses the first edge while the tank swing builds
# up, so a release at once left div_i a clk4 cycle late there only. In short runs the edges came
# 4.7 and 8.4, 5.5 and 8.9, and 9.9 output periods after the kick at fast, tt and slow, so every
# corner counts from the same tank cycle, with more than an output period either side of the
# release after the reset buffer's delay. KICK_PERIODS carries the extra clk4 cycle to match.
RELEASE_PERIODS = 6.5
RELEASE_EDGE_S = 50e-12

# kick charge for about the swing a side on the coil's two halves
KICK_WIDTH_S = 60e-12
KICK_SWING_V = 0.3
COIL_DIFF_H = 1e-9

# master and slave outputs of cml_div23 and cml_div2, each pair (high, low)
LATCHES = [("xcore.xdiv.xd23.m_p", "xcore.xdiv.xd23.m_n"), ("xcore.xdiv.d23_p", "xcore.xdiv.d23_n"),
           ("xcore.xdiv.xd2.m_p", "xcore.xdiv.xd2.m_n"), ("xcore.xdiv.d2_p", "xcore.xdiv.d2_n")]
LATCH_SWING_V = 0.3

# The swallow comes about 4 ns after a hold rises and the hold path stays on about 2 ns after it
# falls (bench hold), so 8 ns high and 8 ns low leave each hold one clean cycle.
HOLD_AFTER_S = 2e-9
HOLD_HIGH_S = 8e-9
HOLD_LOW_S = 8e-9
HOLD_CLEAR_S = 3e-9
SETTLE_S = 8e-9
WINDOW = 16

# One DAC step's angle at the steepest code, the bound the lead row holds; the limit cycle of the
# bang-bang loop spans about one step, so half of it adds to the offset at the flop's zero.
HALF_LIMIT_CYCLE_S = 0.5e-12


def setting(corner):
    """Band, code, trim and holds of the stored calibration, with the file it came from."""
    try:
        values = calibration.stored(corner)
    except calibration.CalibrationError as error:
        raise SystemExit(f"no stored calibration: {error}")
    source = f"benches/{calibration.origin(corner).name}"
    print(f"# stored calibration at {corner.name} from {source}")
    return dict(values, source=source)


def run_summary(corner, record, straps, figures):
    """run.json: the run's record, the calibration it ran on and the figures the generator takes."""
    return dict(record, **{field: straps[field] for field in calibration.FIELDS}, calibration=straps["source"],
                **figures)


def reference_source(corner, steps=(), start=None):
    """A B source with raised-cosine edges of EDGE_S and no breakpoints, through 50 Ohm.

    The first edge starts at start (a quarter period by default). steps lists (edge, delay): from
    a quarter period before that edge, every edge is delayed by delay."""
    period = 1 / corner.fref
    start = period / 4 if start is None else start
    delay = "".join(f"+(time>{start + (edge - 0.25) * period:.6e} ? {shift:.6e} : 0)" for edge, shift in steps)
    shifted = f"(time-{start:.6e}-(0{delay}))"
    phase = f"({shifted}-{period:.6e}*floor({shifted}/{period:.6e}))"
    ramp = f"max(0, min(1, min({phase}/{EDGE_S:.6e}, ({period / 2 + EDGE_S:.6e}-{phase})/{EDGE_S:.6e})))"
    return (f"bref ref_src 0 v='{corner.vdd_logic}*(0.5-0.5*cos({np.pi:.8f}*{ramp}))'\n"
            "rref ref_src ref_in 50")


def reference_start(corner, delay):
    """Start of the first reference edge, from the first injected pulse's delay after it."""
    return KICK_AT_S + KICK_PERIODS / (16 * corner.fref) - delay


def timeline(corner, holds, start):
    """Each hold's rise and the first reference edge of the window, in seconds."""
    period = 1 / corner.fref
    rises = [KICK_AT_S + HOLD_AFTER_S + k * (HOLD_HIGH_S + HOLD_LOW_S) for k in range(holds)]
    ready = KICK_AT_S + SETTLE_S
    if rises:
        ready = max(ready, rises[-1] + HOLD_HIGH_S + HOLD_CLEAR_S)
    return rises, start + math.ceil((ready - start) / period) * period


def start_lines(corner, holds, start):
    """Reset, kick, holds and the latch states of the defined start; neither kick nor hold without start."""
    lines = [ngrun.driven("rst", "0 1.2 0.001n 0").rstrip()]
    rises = []
    if start is not None:
        release = (KICK_AT_S + RELEASE_PERIODS / (16 * corner.fref)) * 1e9
        edge = RELEASE_EDGE_S * 1e9
        lines = [ngrun.driven("rst", f"0 1.2 {release - edge / 2:.4f}n 1.2 {release + edge / 2:.4f}n 0").rstrip()]

        # raised-cosine kick out of tank_p into tank_n, with no breakpoint
        omega = 2 * np.pi * 16 * corner.fref
        charge = 2 * KICK_SWING_V / (omega ** 2 * COIL_DIFF_H)
        peak = 2 * charge / KICK_WIDTH_S
        lines.append(f"bkick tank_p tank_n i='abs(time-{KICK_AT_S:.6e}) < {KICK_WIDTH_S / 2:.6e} ? "
                     f"{peak / 2:.6e}*(1+cos({2 * np.pi / KICK_WIDTH_S:.6e}*(time-{KICK_AT_S:.6e}))) : 0'")
        rises = timeline(corner, holds, start)[0]

    if rises:
        points = "0 0"
        for rise in rises:
            at = rise * 1e9
            points += f" {at:.4f}n 0 {at + 0.05:.4f}n 1.2 {at + HOLD_HIGH_S * 1e9:.4f}n 1.2 {at + HOLD_HIGH_S * 1e9 + 0.05:.4f}n 0"
        lines.append(ngrun.driven("hold", points).rstrip())
    else:
        lines.append("xtie_hold hold vdd_logic gnd sg13g2_tielo")

    lines.append(".ic " + " ".join(f"v({high})={corner.vdd} v({low})={corner.vdd - LATCH_SWING_V:.3f}"
                                   for high, low in LATCHES))
    return "\n".join(lines)


def pulse_delay(corner, straps, folder):
    """First injected pulse pair's centre after the start of the first reference edge.

    From the deck without kick or holds, the reference starting a quarter period in, up to just
    after the pulse. The centre is that of the differential current's sixteenth harmonic, as
    trough_offsets takes it."""
    period = 1 / corner.fref
    first = period / 4
    stop = first + 0.9 * period
    sinks = sink_vectors(injector_sinks())
    saved = sinks["tank_p"] + sinks["tank_n"]
    code_nets, code_ties = ngrun.ties("code", straps["code"], 10)
    text = (f"* ilcm chain at {corner.name}, first injected pulse\n"
            + chain(corner, straps, code_ties, code_nets)
            + control(stop * 1e9, saved, "pulse.txt"))
    transient_log(ngrun.run_guided(text, folder, "pulse"))
    names = [f"sink{k}" for k in range(len(saved))]
    wave = ngrun.read_columns(Path(folder) / "pulse.txt", names)
    count = len(sinks["tank_p"])
    sink_p = sum(wave[name] for name in names[:count])
    sink_n = sum(wave[name] for name in names[count:])
    near = centroid(wave["time"], sink_p, first, stop)
    return float(harmonic_centre(wave["time"], (sink_p - sink_n) / 2, corner.fref, 16, near, periods=1)) - first


def start_of(corner, straps, folder):
    """Reference start of the defined start at this corner and calibration."""
    return reference_start(corner, pulse_delay(corner, straps, folder))


def corner_key(corner):
    return calibration.corner_key(corner)


def models():
    spice = ngrun.ROOT / "spice"
    return ngrun.cells(CELLS) + "".join(f'.include "{spice}/{name}"\n' for name in LEVELS) + f'.include "{ngrun.STDCELLS}"\n'


def injector_sinks():
    """The injector's HBTs whose collectors sit on tank_p and on tank_n."""
    _, devices = cell_instances(ngrun.cell_netlist("injector"), "injector", HBT_MODELS)
    sinks = {side: [name for name, nodes in devices.items() if nodes[0] == side] for side in ("tank_p", "tank_n")}
    if not sinks["tank_p"] or not sinks["tank_n"]:
        raise SystemExit("the injector has no HBT collector on tank_p and tank_n")
    return sinks


def sink_vectors(sinks):
    return {side: [f"@q.xcore.xinj.{name.lower()}.qnpn13g2[ic]" for name in names] for side, names in sinks.items()}


# bias nodes solved with the bias cell alone at another temperature (bias_guide), by corner and temperature
GUIDES = {}


def bias_guide(corner, folder):
    """Bias nodes from the bias cell's own operating point at this corner and temperature.

    The chain's operating point at tt -40 C failed in the bias cell's HBT, both with the nodesets
    solved at 27 C and without any."""
    text = f"""* bias cell alone at {corner.name}, {corner.temp:g} C
{ngrun.header(corner)}{ngrun.cells(["bias"])}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd_logic}}
xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias
.control
op
set filetype=binary
write bias_op.raw all
quit
.endc
.end
"""
    from measure.raw import read_raw
    ngrun.run(text, folder, "bias_op")
    point = read_raw(Path(folder) / "bias_op.raw")
    names = set(NODESETS["tt"])
    guide = {name: float(values[0]) for name, values in
             ((vector[2:-1], values) for vector, values in point.items() if vector.startswith("v("))
             if name in names}
    if len(guide) != len(names):
        raise ngrun.SimulationError(f"the bias cell's operating point lacks {sorted(names - set(guide))}")
    GUIDES[corner_key(corner), corner.temp] = guide
    return guide


def options_line(corner):
    # plain Newton first away from the corner's own temperature: at tt -40 C gmin stepping alone
    # failed in the bias cell's HBT, with any nodesets
    key = corner_key(corner)
    return OPTIONS if corner.temp == ngrun.CORNERS[key].temp else OPTIONS.replace(" noopiter", "")


def nodeset_line(corner):
    # solved at the corner's own temperature, or with the bias cell alone at another
    key = corner_key(corner)
    if corner.temp == ngrun.CORNERS[key].temp:
        guide = NODESETS.get(key, {})
    else:
        guide = GUIDES.get((key, corner.temp), {})
    return ".nodeset " + " ".join(f"v(xcore.{node})={value}" for node, value in guide.items()) + "\n" if guide else ""


def chain(corner, straps, code_lines, code_nets, reference=None, start=None):
    """The analog core with its supplies, reference, start, ties and loads; the codes come from the caller."""
    band_nets, band_ties = ngrun.ties("band", straps["band"], 3)
    trim_nets, trim_ties = ngrun.ties("trim", straps["trim"], 4)
    return f"""{ngrun.header(corner)}{ngrun.SOA_LINES}{options_line(corner)}
{nodeset_line(corner)}
{models()}
* DC supplies: the run starts from the operating point, so the bias and DAC nodes start settled
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}

{reference or reference_source(corner, (), start)}

* straps
{band_ties}
{trim_ties}
{code_lines}
xtie_en en vdd_logic gnd sg13g2_tiehi
xtie_inj_en inj_en vdd_logic gnd sg13g2_tiehi

* start
{start_lines(corner, straps["holds"], start)}

xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core

* loads: the logic's input buffers and the output pad
xload_clk_logic load_clk_logic clk_logic vdd_logic gnd sg13g2_buf_1
xload_early load_early early vdd_logic gnd sg13g2_buf_1
xload_div_i load_div_i div_i vdd_logic gnd sg13g2_buf_1
xload_div_q load_div_q div_q vdd_logic gnd sg13g2_buf_1
cload clk_out gnd 50f
bclock clock_ns 0 v={{time*1e9}}
"""


def quoted(vector):
    """A bracketed node (the capbank's ctrl[k]) quoted, which ngspice would read as an index."""
    if vector.startswith("v(") and "[" in vector:
        return f'"{vector[2:-1]}"'
    return vector


def control(stop_ns, saved, record, start_ns=0.0, writer="wrdata"):
    """Transient from the operating point, halted by a stop condition.

    A breakpoint, tstop's or that of a stop on time, cuts the step below 1e-23 s, where the bias
    cell's HBT stops the run. So the halt watches the bench's clock_ns node, which sets none, and
    tstop lies beyond it. The quit keeps batch mode from resuming the halted run."""
    listed = " ".join(map(quoted, saved))
    return f""".control
save {listed} v(clock_ns)
stop when v(clock_ns) > {stop_ns}
tran {STEP} {stop_ns + 1}n {start_ns}n {STEP}
{writer} {record} {listed}
quit
.endc
.end
"""


def transient_log(log):
    """The part of the log after the operating point, where SOA reports come from accepted points.

    ngspice only warns about an initial condition on a node that is not there, which would leave
    the start undefined, so that fails here."""
    if "IC on non-existent node" in log:
        raise ngrun.SimulationError("an initial condition names a node that is not in the deck")
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError("no transient in the log")
    return log.split(marker, 1)[1]


def mos_devices(deck_text):
    """Every MOS device under the deck's instances, with hierarchical names and nodes."""
    spice = ngrun.ROOT / "spice"
    texts = list(dict.fromkeys(ngrun.cell_netlist(name) for name in CELLS))
    texts += [(spice / name).read_text() for name in LEVELS] + [Path(ngrun.STDCELLS).read_text()]
    table = netlist.subcircuits(*texts)
    devices = []
    for instance in top_instances(deck_text):
        devices += netlist.flatten(table, instance.model, instance.name, KIT_MOS_LIMITS, binding=instance.nodes)
    if not devices:
        raise SystemExit("no MOS device found under the deck's instances")
    return devices


def node_vector(node):
    return None if node in ("0", "gnd") else f"v({node})"


def deck(corner, straps, start, stop_ns, start_ns, saved):
    code_nets, code_ties = ngrun.ties("code", straps["code"], 10)
    return (f"* ilcm chain in lock at {corner.name}, stored calibration\n"
            + chain(corner, straps, code_ties, code_nets, start=start)
            + control(stop_ns, saved, "locked.raw", start_ns, "write"))


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("locked")
    (folder / "run.json").unlink(missing_ok=True)
    record = ngrun.run_record("locked", corner)
    straps = setting(corner)
    period = 1 / corner.fref
    start = start_of(corner, straps, folder)
    window = timeline(corner, straps["holds"], start)[-1]
    stop_ns = (window + (WINDOW + 0.6) * period) * 1e9
    start_ns = (window - 0.5 * period) * 1e9

    # every vector: the figures' nets, the injector's sinks and each MOS terminal
    sinks = sink_vectors(injector_sinks())
    signals = ["v(clk_out)", "v(ref_in)", "v(tank_p)", "v(tank_n)", "v(div_i)", "v(xcore.replica_clk)", "v(early)"]
    signals += sinks["tank_p"] + sinks["tank_n"]
    draft = deck(corner, straps, start, stop_ns, start_ns, signals)
    devices = mos_devices(draft)
    nodes = sorted({node for device in devices for node in device.nodes})
    saved = list(dict.fromkeys(signals + [vector for vector in map(node_vector, nodes) if vector]))
    log = ngrun.run_guided(deck(corner, straps, start, stop_ns, start_ns, saved), folder, "locked")
    print(f"# reference starts at {start * 1e9:.4f} ns, kick at {KICK_AT_S * 1e9:.3f} ns")
    figures = report(corner, straps, log, read_raw(Path(folder) / "locked.raw"), saved, sinks, devices, nodes)
    (folder / "run.json").write_text(json.dumps(run_summary(corner, record, straps, figures), indent=1) + "\n")


def window_figures(corner, wave, sinks):
    """Reference edges, frequency error, injection angles and flop clock leads over the last WINDOW
    reference cycles of a record of the chain's vectors (lower case)."""
    period = 1 / corner.fref
    time = wave["time"]
    half = corner.vdd_logic / 2

    # the last WINDOW reference cycles
    ref_edges = crossings(time, wave["v(ref_in)"], half)
    if ref_edges.size < WINDOW + 1:
        raise SystemExit(f"{ref_edges.size} reference edges in the record, {WINDOW + 1} needed")
    edges = ref_edges[-WINDOW - 1:]
    error_ppm = frequency_error_ppm(crossings(time, wave["v(clk_out)"], half), ref_edges, 16, WINDOW)

    # injection angle: injected current against the tank_p trough, each reference cycle
    sink_p = sum(wave[vector.lower()] for vector in sinks["tank_p"])
    sink_n = sum(wave[vector.lower()] for vector in sinks["tank_n"])
    angles = trough_offsets(time, sink_p, sink_n, wave["v(tank_p)"], corner.fref, edges[1:], 16)

    # flop clock against the divided edge
    clocks = crossings(time, wave["v(xcore.replica_clk)"], half)
    clocks = clocks[(clocks >= edges[0]) & (clocks <= edges[-1])]
    if clocks.size == 0:
        raise SystemExit("no flop clock edge in the window")
    unfolded = phase_error(crossings(time, wave["v(div_i)"], half), clocks, period)

    # the slot nearest the flop's zero; the slot error counts the holds short of it
    lead, slots = fold_lead(unfolded, 1 / (16 * corner.fref))
    return edges, error_ppm, angles, unfolded, lead, slots


def report(corner, straps, log, raw, saved, sinks, devices, nodes):
    # the raw file names a device quantity as a current
    wave = {"time": raw["time"]}
    for name in saved:
        key = name.lower() if name.lower() in raw else f"i({name.lower()})"
        if key not in raw:
            raise SystemExit(f"{name} is missing from the raw file")
        wave[name.lower()] = raw[key]
    time = wave["time"]

    edges, error_ppm, angles, unfolded, lead, slots = window_figures(corner, wave, sinks)
    inside = (time >= edges[0]) & (time <= edges[-1])

    # static offset at the flop's zero
    zero = flop_zero_angle(angles, lead)
    static = abs(zero) + HALF_LIMIT_CYCLE_S

    # spurs over the window's whole reference cycles, fref and fref/4 from the carrier
    before = time <= edges[-1]
    lower, upper = reference_spurs(time[before], wave["v(clk_out)"][before], corner.fref, 16, WINDOW)
    quarter_lower, quarter_upper = reference_spurs(time[before], wave["v(clk_out)"][before], corner.fref / 4, 64, WINDOW // 4)
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    tank_lower, tank_upper = reference_spurs(time[before], tank[before], corner.fref, 16, WINDOW)

    # safe operating area: ngspice's own reports, and every MOS from its terminals over the window
    reported = ngrun.soa_violations(transient_log(log))
    voltages = {node: wave[vector.lower()][inside] for node, vector in zip(nodes, map(node_vector, nodes)) if vector}
    voltages.update({"0": 0.0, "gnd": 0.0})
    overstress = mos_overstress([(device.path, device.model, device.nodes) for device in devices], voltages)
    stressed = sorted({name for name, *_ in overstress})
    for name, pair, peak, limit in overstress[:20]:
        print(f"# MOS {name} {pair} {peak:.3f} V against {limit} V")
    for name, quantity in reported[:20]:
        print(f"# ngspice SOA {name} {quantity}")

    print(f"# band {straps['band']}, code {straps['code']}, trim {straps['trim']}, holds {straps['holds']} "
          f"(stored calibration); window from {edges[0] * 1e9:.2f} ns")
    print(f"# angle by cycle, ps: {' '.join(f'{value * 1e12:+.2f}' for value in angles)}")
    print(f"# lead by flop clock, ps: {' '.join(f'{value * 1e12:+.1f}' for value in unfolded)}")
    if slots:
        print(f"# div_i is {abs(slots)} output period{'s' * (abs(slots) > 1)} {'early' if slots > 0 else 'late'} "
              "for the flop's zero, so lead_ps and static_offset_ps are taken in the slot nearest it")
    print(f"# {len(devices)} MOS devices checked over {WINDOW} reference cycles, {len(saved)} vectors saved")
    print(f"static_offset_ps = {static * 1e12:.2f}")
    print(f"static_offset_signed_ps = {zero * 1e12:.2f}")
    print(f"half_limit_cycle_ps = {HALF_LIMIT_CYCLE_S * 1e12:.2f}")
    print(f"angle_ps = {angles.mean() * 1e12:.2f}")
    print(f"angle_spread_ps = {np.ptp(angles) * 1e12:.2f}")
    print(f"lead_ps = {lead.mean() * 1e12:.2f}")
    print(f"lead_unfolded_ps = {unfolded.mean() * 1e12:.2f}")
    print(f"lead_spread_ps = {np.ptp(lead) * 1e12:.2f}")
    print(f"slot_error = {slots}")
    print(f"start_slot = {-(straps['holds'] + slots)}")
    print(f"ref_spur_dbc = {max(lower, upper):.2f}")
    print(f"ref_spur_lower_dbc = {lower:.2f}")
    print(f"ref_spur_upper_dbc = {upper:.2f}")
    print(f"ref_spur_tank_dbc = {max(tank_lower, tank_upper):.2f}")
    print(f"ref_quarter_spur_dbc = {max(quarter_lower, quarter_upper):.2f}")
    print(f"ref_quarter_spur_lower_dbc = {quarter_lower:.2f}")
    print(f"ref_quarter_spur_upper_dbc = {quarter_upper:.2f}")
    print(f"soa_violations = {len(reported) + len(stressed)}")
    print(f"soa_reported = {len(reported)}")
    print(f"soa_mos = {len(stressed)}")
    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"code = {straps['code']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    return {"slot_error": slots, "leads_ps": [round(value * 1e12, 3) for value in unfolded],
            "lead_ps": round(lead.mean() * 1e12, 3), "lead_unfolded_ps": round(unfolded.mean() * 1e12, 3),
            "static_offset_ps": round(static * 1e12, 3), "static_offset_signed_ps": round(zero * 1e12, 3)}


if __name__ == "__main__":
    main()
