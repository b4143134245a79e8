"""Output buffer: CML at 16 fref to a CMOS clock into 50 fF."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure import harmonic  # noqa: E402
from measure.edges import crossings, duty_cycle, level_extremes, transition_time  # noqa: E402
from measure import terminals  # noqa: E402
from measure.terminals import peak_across, peak_hbt  # noqa: E402

CELLS = ["bias", "output_buffer"]
CYCLES = 40
MEASURED = 16
SWING = 0.35
LOAD = "50f"
# tank_buffer's 1.28 um rppd collector load
SOURCE_OHMS = 400
VECTORS = ["v(clk_out)", "v(in_p)", "v(in_n)", "i(vsrc_p)", "i(vsrc_n)", "i(vbuf)", "i(vbuf_logic)"]
NAMES = ["out", "vp", "vn", "ip", "in", "ivdd", "ivdd_logic"]
# bench nets on the cell's ports
PORT_NETS = {"in_p": "in_p", "in_n": "in_n", "clk_out": "clk_out", "ib_cml": "ib_cml", "vdd": "vdd_buf",
             "vdd_logic": "vdd_logic_buf", "gnd": "0"}
LIMIT = 1.6


def cell_nodes():
    try:
        return terminals.cell_nodes(ngrun.cell_netlist("output_buffer"), "output_buffer", PORT_NETS, "xdut")
    except ValueError as error:
        raise SystemExit(str(error))


def deck(corner, name, frequency, vectors):
    period = 1 / frequency
    step = period / 100
    middle = corner.vdd - SWING / 2
    return "\n".join([
        "* output buffer characterisation",
        ngrun.header(corner) + ngrun.SOA_LINES + ngrun.cells(CELLS),
        f"vdd vdd 0 {corner.vdd}",
        f"vbuf vdd_buf 0 {corner.vdd}",
        f"vlogic vdd_logic 0 {corner.vdd_logic}",
        f"vbuf_logic vdd_logic_buf 0 {corner.vdd_logic}",
        "xbias vdd 0 vdd_logic ib_osc ib_cml ib_inj vbase bias",
        f"* CML from the tank_buffer: {SWING} V a side below vdd through its {SOURCE_OHMS} Ohm loads",
        f"vsrc_p src_p 0 sin({middle} {SWING / 2} {frequency})",
        f"vsrc_n src_n 0 sin({middle} {-SWING / 2} {frequency})",
        f"rsrc_p src_p in_p {SOURCE_OHMS}",
        f"rsrc_n src_n in_n {SOURCE_OHMS}",
        "xdut in_p in_n clk_out ib_cml vdd_buf vdd_logic_buf 0 output_buffer",
        "* output pin load",
        f"cload clk_out 0 {LOAD}",
        f".tran {step} {CYCLES * period} 0 {step}",
        ".control",
        "run",
        f"linearize {' '.join(VECTORS + vectors)}",
        f"wrdata {name}.txt {' '.join(VECTORS + vectors)}",
        ".endc",
        ".end",
    ])


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("output_buffer")
    frequency = 16 * corner.fref
    period = 1 / frequency
    devices, hbt, nodes = cell_nodes()
    log = ngrun.run(deck(corner, "output_buffer", frequency, list(nodes.values())), folder, "output_buffer")
    if "Initial Transient Solution" not in log:
        raise ngrun.SimulationError("output_buffer: no transient in the log")
    violations = ngrun.soa_violations(log)
    waves = ngrun.read_columns(folder / "output_buffer.txt", NAMES + list(nodes))
    time = waves["time"]
    start = time[-1] - MEASURED * period

    # ngrun counts no MOS device, so both device types are checked on the recorded nodes
    voltages = {node: waves[node] for node in nodes}
    voltages["gnd"] = np.zeros_like(time)
    mos_peak = peak_across(devices, voltages)[1]
    hbt_peak = peak_hbt(hbt, voltages)[1]
    violations = violations + [(name, "terminal voltage") for name in devices
                               if peak_across({name: devices[name]}, voltages)[1] > LIMIT]
    violations = violations + [(name, "vce or vbe") for name in hbt if peak_hbt({name: hbt[name]}, voltages)[1] > LIMIT]

    # swing over the last cycles: lowest high against highest low
    half = corner.vdd_logic / 2
    rises = crossings(time, waves["out"], half, "rise")
    falls = crossings(time, waves["out"], half, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size < MEASURED - 2 or falls.size < MEASURED - 2:
        raise SystemExit(f"clk_out toggles {rises.size} times in the last {MEASURED} cycles")
    high, low = level_extremes(time, waves["out"], rises, falls)
    duty = duty_cycle(rises, falls)

    # 10-90 % edges
    rise_time = transition_time(time, waves["out"], 0.1 * corner.vdd_logic, 0.9 * corner.vdd_logic, "rise", start)
    fall_time = transition_time(time, waves["out"], 0.9 * corner.vdd_logic, 0.1 * corner.vdd_logic, "fall", start)

    # input capacitance at the fundamental, from the pin current and voltage
    omega = 2 * np.pi * frequency
    caps = []
    for current, volts in (("ip", "vp"), ("in", "vn")):
        i1 = harmonic.harmonic(time, -waves[current], frequency, 1, periods=MEASURED)
        v1 = harmonic.harmonic(time, waves[volts], frequency, 1, periods=MEASURED)
        caps.append((i1 / v1).imag / omega)

    vdd_ma = -harmonic.mean(time, waves["ivdd"], frequency, MEASURED) * 1e3
    logic_ma = -harmonic.mean(time, waves["ivdd_logic"], frequency, MEASURED) * 1e3

    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"swing_v = {high - low:.4f}")
    print(f"high_v = {high:.4f}")
    print(f"low_v = {low:.4f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"rise_ps = {rise_time * 1e12:.2f}")
    print(f"fall_ps = {fall_time * 1e12:.2f}")
    print(f"in_p_cap_ff = {caps[0] * 1e15:.2f}")
    print(f"in_n_cap_ff = {caps[1] * 1e15:.2f}")
    print(f"vdd_ma = {vdd_ma:.4f}")
    print(f"vdd_logic_ma = {logic_ma:.4f}")
    print(f"power_mw = {vdd_ma * corner.vdd + logic_ma * corner.vdd_logic:.4f}")
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"hbt_peak_v = {hbt_peak:.4f}")
    print(f"soa_violations = {len(violations)}")
    for device, quantity in violations:
        print(f"# soa {device} {quantity}", file=sys.stderr)


if __name__ == "__main__":
    main()
