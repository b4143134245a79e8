"""Whole transistor chain in lock with tracking on: static offset, reference spur and safe operating area."""

import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic_cosim, ngrun  # noqa: E402
from measure import netlist  # noqa: E402
from measure.netlist import cell_instances  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import crossings, frequency_error_ppm, phase_error  # noqa: E402
from measure.injection import trough_offsets  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.spur import reference_spurs  # noqa: E402
from measure.terminals import HBT_MODELS, KIT_MOS_LIMITS, mos_overstress, top_instances  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp"]
CODES = [f"code{k}" for k in reversed(range(10))]

STEP = 4e-12
EDGE = 150e-12

# The operating point goes straight to gmin stepping: the first plain Newton solve of the whole
# chain meets a singular matrix in the replica's latches.
OPTIONS = ".option noopiter"


@dataclass(frozen=True)
class Preset:
    band: int
    code: int
    trim: int
    reset_ns: float
    holds: int = 0


# Register presets, and the divider slot as the dividers' reset release and a count of holds from
# the bench. The codes come from hand runs of the chain with tracking held off (python3
# benches/cycles.py --code N) and of this bench: at tt codes 460, 484 and 476 gave injection angles
# of +10.6, -11.4 and +3.3 ps, at slow code 400 gave -3.9 ps and code 392 gave -6.3 ps, at fast
# code 580 gave -1.8 ps and code 578 gave -2.7 ps, all at about 0.9 ps a code. The slot follows from
# the flop clock's lead on div_i in this bench's runs (-1557, +1200 and -1000 ps at tt, slow and
# fast with the reset released at 2.8, 2.784 and 2.0 ns): a reset released one divider input cycle
# later (4 output cycles) moves div_i 4 slots later, and each hold one slot later. The trims are the
# codes nearest zero error in python3 benches/replica.py at each corner (replica with bb_flop's load).
PRESETS = {
    "tt": Preset(band=3, code=479, trim=0, reset_ns=4.4),
    "slow": Preset(band=0, code=386, trim=11, reset_ns=3.568, holds=2),
    "fast": Preset(band=7, code=575, trim=4, reset_ns=4.449),
}

# Bias nodes from the operating point of python3 benches/cycles.py --code 560 at fast. Without them
# gmin and source stepping both failed at fast code 590.
NODESETS = {
    "fast": {"xbias.en_b": 0.0, "xbias.en_high": 1.575, "xbias.quiet": 1.5493, "xbias.gate_ptat": 1.1049,
             "xbias.kick": 1.5096, "xbias.gate_ctat": 1.1092, "xbias.kick_en": 0.0023746, "xbias.kick_high": 0.0,
             "xbias.base": 0.81932, "xbias.ptat": 0.043301, "xbias.drive": 1.2261, "xbias.vbe": 0.81715,
             "xbias.headroom": 0.61666, "vbase": 1.4464, "xbias.collector_osc": 0.46399, "ib_osc": 1.0373,
             "xbias.emitter_osc": 0.18753, "xbias.collector_cml": 0.46392, "ib_cml": 1.0373,
             "xbias.emitter_cml": 0.18753, "xbias.collector_inj": 0.46271, "ib_inj": 1.0373,
             "xbias.emitter_inj": 0.18754},
}

# Tracking is released at once. Its first step can come only after about eight clk_logic cycles
# (retiming, enable and the fast gear's latency), so the code holds its preset for most of the run.
TRACK_NS = 2.0
HOLD_AT_NS = 4.0
SETTLE_NS = 20.0
WINDOW = 16


def corner_key(corner):
    if corner.name in PRESETS:
        return corner.name
    return {"tt": "tt", "ss": "slow", "ff": "fast"}[corner.process]


def models(logic):
    spice = ngrun.ROOT / "spice"
    names = LEVELS + (["logic.sp"] if logic else [])
    return ngrun.cells(CELLS) + "".join(f'.include "{spice}/{name}"\n' for name in names) + f'.include "{ngrun.STDCELLS}"\n'


def reference(corner, delay):
    """Reference through 50 Ohm with 150 ps linear edges.

    A B source is used instead of pulse because the pulse's breakpoints force steps so short
    that the bias cell's HBT stops the run with a time step too small."""
    period = 1 / corner.fref
    phase = f"((time-{delay:.6e})-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
    level = f"min(1,max(0,min({phase}/{EDGE:.3e},({period / 2:.6e}+{EDGE:.3e}-{phase})/{EDGE:.3e})))"
    return f"bref ref_src 0 v={{vdd_logic*{level}}}\nrref ref_src ref_in 50\n"


def injector_sinks():
    """The injector's HBTs whose collectors sit on tank_p and on tank_n."""
    _, devices = cell_instances(ngrun.cell_netlist("injector"), "injector", HBT_MODELS)
    sinks = {side: [name for name, nodes in devices.items() if nodes[0] == side] for side in ("tank_p", "tank_n")}
    if not sinks["tank_p"] or not sinks["tank_n"]:
        raise SystemExit("the injector has no HBT collector on tank_p and tank_n")
    return sinks


def sink_vectors(sinks):
    return {side: [f"@q.xcore.xinj.{name.lower()}.qnpn13g2[ic]" for name in names] for side, names in sinks.items()}


def settled_ns(preset, base):
    """Start of the measured cycles: base, or later where the last hold has yet to swallow its cycle."""
    if preset.holds == 0:
        return base
    return max(base, HOLD_AT_NS + 16 * (preset.holds - 1) + 10)


def hold_lines(count):
    """Holds from the bench, each 8 ns high and 8 ns low, the first once the divider runs."""
    if count == 0:
        return "xtie_hold hold vdd_logic gnd sg13g2_tielo"
    points = "0 0"
    for k in range(count):
        at = HOLD_AT_NS + 16 * k
        points += f" {at}n 0 {at + 0.05}n 1.2 {at + 8}n 1.2 {at + 8.05}n 0"
    return ngrun.driven("hold", points).rstrip()


def chain(corner, preset, code_lines, code_nets, logic_lines=""):
    """The analog core with its supplies, reference, ties and load; the codes come from the caller."""
    band_nets, band_ties = ngrun.ties("band", preset.band, 3)
    trim_nets, trim_ties = ngrun.ties("trim", preset.trim, 4)
    guide = NODESETS.get(corner_key(corner), {})
    nodesets = ".nodeset " + " ".join(f"v(xcore.{node})={value}" for node, value in guide.items()) + "\n" if guide else ""
    return f"""{ngrun.header(corner)}{ngrun.SOA_LINES}{OPTIONS}
{nodesets}
{models(bool(logic_lines))}
* DC supplies: the run starts from the operating point, so the bias and DAC nodes start settled
vdd vdd 0 {{vdd}}
vddl vdd_logic 0 {{vdd_logic}}

{reference(corner, 0.25 / corner.fref)}
* constants
{band_ties}
{trim_ties}
{code_lines}
xtie_en en vdd_logic gnd sg13g2_tiehi
xtie_inj_en inj_en vdd_logic gnd sg13g2_tiehi
{hold_lines(preset.holds)}
{ngrun.driven("rst", f"0 1.2 {preset.reset_ns}n 1.2 {preset.reset_ns + 0.05}n 0")}
xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
cload clk_out gnd 50f
bclock clock_ns 0 v={{time*1e9}}
{logic_lines}"""


def control(stop_ns, saved, record, start_ns=0.0, writer="wrdata"):
    """Transient from the operating point, halted by a stop condition.

    A breakpoint, tstop's or that of a stop on time, cuts the step below 1e-23 s, where the bias
    cell's HBT stops the run. So the halt watches the bench's clock_ns node, which sets none, and
    tstop lies beyond it. The quit keeps batch mode from resuming the halted run."""
    return f""".control
save {" ".join(saved)} v(clock_ns)
stop when v(clock_ns) > {stop_ns}
tran {STEP} {stop_ns + 1}n {start_ns}n {STEP}
{writer} {record} {" ".join(saved)}
quit
.endc
.end
"""


def transient_log(log):
    """The part of the log after the operating point, where SOA reports come from accepted points."""
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError("no transient in the log")
    return log.split(marker, 1)[1]


# Tracking filter alone in d_cosim, the register defaults as constants. The sequencer's warm start
# (START, INJECT, ALIGN) takes over 250 ns before tracking begins, which the loop bench covers at tt.
TRACKING_SV = """`timescale 1ns / 1ps
module tracking_cosim (input logic [13:0] pins_in, output logic [10:0] pins_out);
    logic clk, rst_n, early, enable, slow_gear;
    logic [9:0] preset, code;
    assign {clk, rst_n, early, enable, preset} = pins_in;
    assign pins_out = {code, slow_gear};
    track_filter filter (.clk(clk), .rst_n(rst_n), .early(early), .enable(enable), .preset(preset),
                         .latency(4'd5), .slow_k(10'd192), .code(code), .slow_gear(slow_gear));
endmodule
"""

TRACKING_SP = """.subckt tracking clk_logic early rst_n en preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2
+ preset1 preset0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd_logic gnd
xin_clk_logic in_clk_logic clk_logic vdd_logic gnd sg13g2_buf_1
xin_early in_early early vdd_logic gnd sg13g2_buf_1
xin_rst_n in_rst_n rst_n vdd_logic gnd sg13g2_buf_1
xin_en in_en en vdd_logic gnd sg13g2_buf_1
.model tracking_adc adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
aadc [in_clk_logic in_rst_n in_early in_en preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0]
+ [d_clk_logic d_rst_n d_early d_en d_preset9 d_preset8 d_preset7 d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0] tracking_adc
.model tracking_rtl d_cosim(simulation="ivlng" sim_args=["tracking.vvp"] delay=150p)
artl [d_clk_logic d_rst_n d_early d_en d_preset9 d_preset8 d_preset7 d_preset6 d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_slow_gear] tracking_rtl
.model tracking_dac dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=50p t_fall=50p)
adac [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_slow_gear]
+ [out_code9 out_code8 out_code7 out_code6 out_code5 out_code4 out_code3 out_code2 out_code1 out_code0 out_slow_gear] tracking_dac
""" + "".join(f"xout_code{k} code{k} out_code{k} vdd_logic gnd sg13g2_buf_1\n" for k in reversed(range(10))) + """xout_slow_gear slow_gear out_slow_gear vdd_logic gnd sg13g2_buf_1
.ends tracking
"""


def stage_tracking(folder):
    """Compile the tracking filter and its wrapper into the run folder."""
    logic_cosim.cosim_library()
    source = Path(folder) / "tracking_cosim.sv"
    source.write_text(TRACKING_SV)
    done = subprocess.run(["iverilog", "-g2012", "-s", "tracking_cosim", "-o", str(Path(folder) / "tracking.vvp"),
                           str(ngrun.ROOT / "rtl/track_filter.sv"), str(source)], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed on the tracking filter: {done.stderr.strip()}")


def mos_devices(deck_text):
    """Every MOS device under the deck's instances, with hierarchical names and nodes."""
    spice = ngrun.ROOT / "spice"
    texts = list(dict.fromkeys(ngrun.cell_netlist(name) for name in CELLS))
    texts += [(spice / name).read_text() for name in LEVELS] + [TRACKING_SP, Path(ngrun.STDCELLS).read_text()]
    table = netlist.subcircuits(*texts)
    devices = []
    for instance in top_instances(deck_text):
        devices += netlist.flatten(table, instance.model, instance.name, KIT_MOS_LIMITS, binding=instance.nodes)
    if not devices:
        raise SystemExit("no MOS device found under the deck's instances")
    return devices


def node_vector(node):
    return None if node in ("0", "gnd") else f"v({node})"


def deck(corner, preset, stop_ns, start_ns, saved):
    code_nets = " ".join(CODES)
    preset_nets, preset_ties = ngrun.ties("preset", preset.code, 10)
    # The code bits are held at the preset through the operating point, because the co-simulated
    # logic drives them low until its first time step and the DAC's gates would start at code 0.
    hold_preset = ".ic " + " ".join(f"v(code{k})={{vdd_logic*{(preset.code >> k) & 1}}}" for k in reversed(range(10)))
    tracking = (TRACKING_SP + f"{preset_ties}\n{hold_preset}\n"
                + "xtie_track track vdd_logic gnd sg13g2_tiehi\n"
                + ngrun.driven("rst_n", f"0 0 {TRACK_NS}n 0 {TRACK_NS + 0.05}n 1.2")
                + f"xtracking clk_logic early rst_n track {preset_nets} {code_nets} vdd_logic gnd tracking\n")
    return (f"* ilcm chain in lock with tracking at {corner.name}\n"
            + chain(corner, preset, "", code_nets, tracking)
            + control(stop_ns, saved, "locked.raw", start_ns, "write"))


def main():
    corner = ngrun.corner_from_env()
    preset = PRESETS[corner_key(corner)]
    folder = ngrun.work_dir("locked")
    stage_tracking(folder)
    period = 1 / corner.fref
    settle_ns = settled_ns(preset, SETTLE_NS)
    stop_ns = settle_ns + (WINDOW + 0.6) * period * 1e9
    start_ns = settle_ns - 0.5 * period * 1e9

    # every vector: the figures' nets, the injector's sinks and each MOS terminal
    sinks = sink_vectors(injector_sinks())
    signals = ["v(clk_out)", "v(ref_in)", "v(tank_p)", "v(tank_n)", "v(div_i)", "v(xcore.replica_clk)", "v(early)"]
    signals += [f"v({net})" for net in CODES] + sinks["tank_p"] + sinks["tank_n"]
    draft = deck(corner, preset, stop_ns, start_ns, signals)
    devices = mos_devices(draft)
    nodes = sorted({node for device in devices for node in device.nodes})
    saved = list(dict.fromkeys(signals + [vector for vector in map(node_vector, nodes) if vector]))
    log = ngrun.run(deck(corner, preset, stop_ns, start_ns, saved), folder, "locked")
    report(corner, preset, log, read_raw(Path(folder) / "locked.raw"), saved, sinks, devices, nodes)


def report(corner, preset, log, raw, saved, sinks, devices, nodes):
    period = 1 / corner.fref

    # the raw file names a device quantity as a current
    wave = {"time": raw["time"]}
    for name in saved:
        key = name.lower() if name.lower() in raw else f"i({name.lower()})"
        if key not in raw:
            raise SystemExit(f"{name} is missing from the raw file")
        wave[name.lower()] = raw[key]
    time = wave["time"]
    half = corner.vdd_logic / 2

    # the last WINDOW reference cycles
    ref_edges = crossings(time, wave["v(ref_in)"], half)
    if ref_edges.size < WINDOW + 1:
        raise SystemExit(f"{ref_edges.size} reference edges in the record, {WINDOW + 1} needed")
    edges = ref_edges[-WINDOW - 1:]
    out_edges = crossings(time, wave["v(clk_out)"], half)
    error_ppm = frequency_error_ppm(out_edges, ref_edges, 16, WINDOW)
    inside = (time >= edges[0]) & (time <= edges[-1])

    # static offset: injected current against the tank_p trough, each reference cycle
    sink_p = sum(wave[vector.lower()] for vector in sinks["tank_p"])
    sink_n = sum(wave[vector.lower()] for vector in sinks["tank_n"])
    offsets = trough_offsets(time, sink_p, sink_n, wave["v(tank_p)"], corner.fref, edges[1:], 16)
    static = float(np.mean(offsets))

    # spurs over the window's whole reference cycles
    lower, upper = reference_spurs(time[time <= edges[-1]], wave["v(clk_out)"][time <= edges[-1]], corner.fref, 16, WINDOW)
    quarter = max(reference_spurs(time[time <= edges[-1]], wave["v(clk_out)"][time <= edges[-1]], corner.fref / 4, 64, WINDOW // 4))
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    tank_lower, tank_upper = reference_spurs(time[time <= edges[-1]], tank[time <= edges[-1]], corner.fref, 16, WINDOW)

    # flop clock against the divided edge
    clocks = crossings(time, wave["v(xcore.replica_clk)"], half)
    clocks = clocks[(clocks >= edges[0]) & (clocks <= edges[-1])]
    if clocks.size == 0:
        raise SystemExit("no flop clock edge in the window")
    lead = phase_error(crossings(time, wave["v(div_i)"], half), clocks, period)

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

    bits = [wave[f"v({net})"] for net in CODES]
    print(f"# {len(devices)} MOS devices checked over {WINDOW} reference cycles, {len(saved)} vectors saved")
    print(f"static_offset_ps = {abs(static) * 1e12:.2f}")
    print(f"static_offset_signed_ps = {static * 1e12:.2f}")
    print(f"static_offset_spread_ps = {np.ptp(offsets) * 1e12:.2f}")
    print(f"ref_spur_dbc = {max(lower, upper):.2f}")
    print(f"ref_spur_lower_dbc = {lower:.2f}")
    print(f"ref_spur_upper_dbc = {upper:.2f}")
    print(f"ref_spur_tank_dbc = {max(tank_lower, tank_upper):.2f}")
    print(f"quarter_spur_dbc = {quarter:.2f}")
    print(f"soa_violations = {len(reported) + len(stressed)}")
    print(f"soa_reported = {len(reported)}")
    print(f"soa_mos = {len(stressed)}")
    print(f"phase_error_ps = {lead.mean() * 1e12:.2f}")
    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"code_start = {preset.code}")
    print(f"code_end = {code_at(time, bits, edges[-1], half)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    main()
