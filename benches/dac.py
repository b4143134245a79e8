"""Varactor DAC into the capbank's ctrl loads: static code sweep, settling after code steps, string current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import MeasureError  # noqa: E402
from measure.settling import code_steps, settling_time  # noqa: E402
from measure.terminals import cell_nodes, peak_across  # noqa: E402

BAND = 3
BITS = 10
SEGMENTS = 16
EDGE = 100e-12
WINDOW = 100e-9
FIRST_EDGE = 20e-9
MOS_LIMIT = 1.6
# every ctrl line swings from gnd to LINE_SPAN of vdd_logic, so one LSB is LINE_SPAN * vdd_logic / 64
LINE_SPAN = 0.45
# (code, measured): the unmeasured steps only set up the next one
STEPS = [(489, True), (488, True), (479, False), (480, True), (479, True),
         (511, False), (512, True), (511, True)]
START_CODE = 488
REPORT_CODES = (0, 256, 488, 512, 768, 1023)

CODE_NETS = [f"code{k}" for k in range(BITS - 1, -1, -1)]
CTRL_NETS = [f"ctrl{k}" for k in range(SEGMENTS - 1, -1, -1)]
# both varactor gates of each line on the tank_p side; their sources and drains are the line
GATES = [f"xbank.gate_p{kind}{k}" for k in range(SEGMENTS - 1, -1, -1) for kind in "ab"]


def common(corner, cells=None, load=True):
    """Supplies, code buffers, the DAC and the capbank at band 3 with the tank held at vdd."""
    band = [(BAND >> k) & 1 for k in (2, 1, 0)]
    buffers = "\n".join(f"Xbuf{k} code{k} in{k} vdd_buffers 0 sg13g2_buf_1" for k in range(BITS))
    bank = f"Xbank tank_p tank_n band2 band1 band0 {' '.join(CTRL_NETS)} vdd vdd_logic_bank 0 capbank"
    band_sources = "\n".join(f"Vband{k} band{k} 0 {{{bit}*vdd_logic}}" for k, bit in zip((2, 1, 0), band))
    return f"""{ngrun.header(corner)}{ngrun.SOA_LINES}{cells or ngrun.cells(["varactor_dac", "capbank"])}.include "{ngrun.STDCELLS}"

Vdd vdd 0 {{vdd}}
Vdac vdd_logic 0 {{vdd_logic}}
Vbank vdd_logic_bank 0 {{vdd_logic}}
Vbuffers vdd_buffers 0 {{vdd_logic}}
Rtank_p vdd tank_p 1
Rtank_n vdd tank_n 1
{band_sources}

{buffers}
Xdac {" ".join(CODE_NETS)} {" ".join(CTRL_NETS)} vdd_logic 0 varactor_dac
{bank if load else ""}
"""


def static_deck(corner, cells=None):
    """Every code in one DC sweep, each bit of the swept code decoded onto its buffer's input.

    The capbank is left out here because its ctrl inputs draw no DC current."""
    # codes sit at half-integers so that floor() never meets a rounding edge
    decode = "\n".join(f"Bin{k} in{k} 0 V = {{vdd_logic}} * (floor(v(code) / {2 ** k}) - 2 * floor(v(code) / {2 ** (k + 1)}))"
                       for k in range(BITS))
    return f"""* varactor DAC static sweep
{common(corner, cells, load=False)}Vcode code 0 0
Rcode code 0 1g
{decode}

.dc Vcode 0.5 {2 ** BITS - 0.5} 1
.control
run
wrdata static.txt {" ".join(f"v({net})" for net in CTRL_NETS)} i(vdac)
.endc
.end
"""


def code_times():
    """Input edge time of every step; the inputs start at START_CODE."""
    return [FIRST_EDGE + k * WINDOW for k in range(len(STEPS))]


def pwl(bit_index):
    def level(code):
        return (code >> bit_index) & 1

    points = [(0.0, level(START_CODE))]
    code = START_CODE
    for time, (new, _) in zip(code_times(), STEPS):
        if level(new) != level(code):
            points += [(time - EDGE / 2, level(code)), (time + EDGE / 2, level(new))]
        code = new
    return " ".join(f"{time * 1e9:.4f}n {{{value}*vdd_logic}}" for time, value in points)


def transient_deck(corner, vectors, cells=None):
    sources = "\n".join(f"Vin{k} in{k} 0 PWL({pwl(k)})" for k in range(BITS))
    stop = code_times()[-1] + WINDOW
    return f"""* varactor DAC code steps
{common(corner, cells)}{sources}

* 1 TOhm shunts let the first Newton step of the operating point through, where every driver starts off
.option method=gear rshunt=1e12
* 100 ps steps: settling within 0.13 ns of 20 ps steps at slow, at a third of the CPU time
.tran 100p {stop * 1e9:.1f}n 0 100p
.control
run
wrdata steps.txt {" ".join(vectors)}
.endc
.end
"""


def dac_mos(cells_text=None):
    """The DAC's MOS devices and the bench vector of each of their nodes."""
    netlist = cells_text or ngrun.cell_netlist("varactor_dac")
    ports = [f"code[{k}]" for k in range(BITS - 1, -1, -1)] + [f"ctrl[{k}]" for k in range(SEGMENTS - 1, -1, -1)]
    nets = CODE_NETS + CTRL_NETS
    port_nets = dict(zip(ports, nets))
    port_nets.update({"vdd_logic": "vdd_logic", "gnd": "0"})
    mos, _, vectors = cell_nodes(netlist, "varactor_dac", port_nets, "xdac")
    return mos, vectors


def measure_static(folder):
    data = np.loadtxt(folder / "static.txt", ndmin=2)
    if data.shape != (2 ** BITS, 2 * (SEGMENTS + 1)):
        raise ngrun.SimulationError(f"static.txt has shape {data.shape}, expected {(2 ** BITS, 2 * (SEGMENTS + 1))}")
    if not np.allclose(data[:, 0], np.arange(2 ** BITS) + 0.5):
        raise ngrun.SimulationError("static.txt does not hold codes 0 to 1023 in order")
    ctrl = data[:, 1:2 * SEGMENTS:2]
    current = -data[:, 2 * SEGMENTS + 1]
    # a higher code pulls the lines lower
    steps = -code_steps(ctrl.sum(axis=1))
    return ctrl, current, steps


def measure_steps(folder, corner, vectors):
    data = ngrun.read_columns(folder / "steps.txt", vectors)
    time = data["time"]
    lsb = LINE_SPAN * corner.vdd_logic / 64
    settle, gate_settle, half = [], [], []
    for start, (code, measured) in zip(code_times(), STEPS):
        if not measured:
            continue
        stop = start + WINDOW - 1e-9
        settle.append((max(settling_time(time, data[f"v({net})"], start, stop, lsb) for net in CTRL_NETS), code))
        gate_settle.append(max(settling_time(time, data[f"v({gate})"], start, stop, lsb) for gate in GATES))
        half.append(max(settling_time(time, data[f"v({net})"], start, stop, lsb / 2) for net in CTRL_NETS))
    return data, settle, gate_settle, half


def gate_sum_excursions(data, corner):
    """Peak and area of the varactors' summed gate-to-line error after each measured step, in LSB and LSB ns.

    Segments are alike, so the sum of every varactor's gate-to-line voltage stands in for the oscillator's
    frequency error while lines cross; it is divided by the two varactors a line carries on a side."""
    time = data["time"]
    lines = {gate: f"ctrl{int(gate[len('xbank.gate_pa'):])}" for gate in GATES}
    total = sum(data[f"v({gate})"] - data[f"v({line})"] for gate, line in lines.items()) / 2
    lsb = LINE_SPAN * corner.vdd_logic / 64
    found = []
    for start, (code, measured) in zip(code_times(), STEPS):
        inside = (time >= start) & (time < start + WINDOW - 1e-9)
        if not measured or np.count_nonzero(inside) < 2:
            continue
        tail = inside & (time >= start + WINDOW - 6e-9)
        error = np.abs(total[inside] - total[tail].mean()) / lsb
        found.append((code, float(error.max()), float(np.trapezoid(error, time[inside]) * 1e9)))
    return found


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("dac")
    print(f"# corner {corner.name}")
    try:
        mos, mos_vectors = dac_mos()
        vectors = [f"v({net})" for net in CTRL_NETS + CODE_NETS] + [f"v({gate})" for gate in GATES]
        vectors += sorted(set(mos_vectors.values()) - set(vectors))
        static_log = ngrun.run(static_deck(corner), folder, "dac_static")
        steps_log = ngrun.run(transient_deck(corner, vectors), folder, "dac_steps")
        ctrl, current, steps = measure_static(folder)
        data, settle, gate_settle, half = measure_steps(folder, corner, vectors)
        voltages = {node: data[vector] for node, vector in mos_vectors.items()}
        voltages["gnd"] = 0.0
        worst_mos, peak_mos = peak_across(mos, voltages)
    except (ngrun.SimulationError, MeasureError, OSError, ValueError, KeyError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    soa = sorted(set(ngrun.soa_violations(static_log)) | set(ngrun.soa_violations(steps_log)))
    worst, worst_code = max(settle)
    lsb_mv = steps * 1e3
    for code in REPORT_CODES:
        active = ", ".join(f"{value:.4f}" for value in ctrl[code])
        print(f"# code {code}: ctrl[15:0] = {active} V, sum {ctrl[code].sum():.4f} V")
    for (time, code), gate, within_half in zip(settle, gate_settle, half):
        print(f"# step to {code}: ctrl within one LSB after {time * 1e9:.2f} ns, within half after {within_half * 1e9:.2f} ns, "
              f"varactor gates within one LSB after {gate * 1e9:.2f} ns")
    for code, peak, area in gate_sum_excursions(data, corner):
        print(f"# step to {code}: summed gate-to-line error peaks at {peak:.1f} LSB, {area:.1f} LSB ns in all")
    print(f"dac_settle_ns = {worst * 1e9:.3f}")
    print(f"dac_gate_settle_ns = {max(gate_settle) * 1e9:.3f}")
    print(f"dac_lsb_mv_mean = {lsb_mv.mean():.4f}")
    print(f"dac_lsb_mv_max = {lsb_mv.max():.4f}")
    print(f"dac_lsb_mv_min = {lsb_mv.min():.4f}")
    print(f"dac_reversals = {int(np.count_nonzero(steps <= 0))}")
    print(f"string_current_ua = {current.max() * 1e6:.3f}")
    print(f"dac_mos_peak_v = {peak_mos:.3f}")
    print(f"soa_violations = {len(soa) + int(peak_mos > MOS_LIMIT)}")
    print(f"# worst settling on the step to {worst_code}; largest MOS voltage {peak_mos:.3f} V on {worst_mos}")
    for device, quantity in soa:
        print(f"# soa {device} {quantity}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
