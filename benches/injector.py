"""Injector and reference buffer: injected sixteenth-harmonic current, pulse shape and supply current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure import harmonic  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure import terminals  # noqa: E402
from measure.terminals import peak_across, peak_hbt  # noqa: E402

CELLS = ["bias", "ref_buffer", "injector", "tspc_div4"]
CYCLES = 3
SWING = 0.5
STEP = 1e-12
COIL = ngrun.ROOT / "spice/coil_pi.sp"
SOURCE_OHMS = 5.0
VECTORS = ["i(vsense_p)", "i(vsense_n)", "v(pulse_centre)", "i(vinj)", "i(vinj_logic)", "v(tank_p)", "v(xinj.gate)"]
NAMES = ["ip", "in", "centre", "ivdd", "ivdd_logic", "vp", "gate"]
# bench nets on the injector's ports
PORT_NETS = {"ref_clk": "ref_clk", "inj_en": "inj_en", "tank_p": "inj_p", "tank_n": "inj_n", "pulse_centre": "pulse_centre",
             "ib_inj": "ib_inj", "vdd": "vdd_inj", "vdd_logic": "vdd_logic_inj", "gnd": "0"}
LIMIT = 1.6


def cell_nodes():
    try:
        return terminals.cell_nodes(ngrun.cell_netlist("injector"), "injector", PORT_NETS, "xinj")
    except ValueError as error:
        raise SystemExit(str(error))


def deck(corner, name, enable, reference, phase, extra=()):
    period = 1 / corner.fref
    ref = (f"vref ref_src 0 pulse(0 {corner.vdd_logic} 0.2n 150p 150p {period / 2 - 150e-12} {period})"
           if reference else "vref ref_src 0 0")
    return "\n".join([
        "* injector characterisation",
        ngrun.header(corner) + ngrun.SOA_LINES + ngrun.cells(CELLS),
        f"vdd vdd 0 {corner.vdd}",
        f"vinj vdd_inj 0 {corner.vdd}",
        f"vlogic vdd_logic 0 {corner.vdd_logic}",
        f"vinj_logic vdd_logic_inj 0 {corner.vdd_logic}",
        f"ven inj_en 0 {corner.vdd_logic if enable else 0}",
        "xbias vdd 0 vdd_logic ib_osc ib_cml ib_inj vbase bias",
        "* reference through 50 Ohm with 150 ps edges, the slowest allowed",
        ref,
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic 0 ref_buffer",
        "* tspc_div4 clock load on ref_clk, held in reset",
        "xdiv ref_clk vdd_logic div_i div_q vdd_logic 0 tspc_div4",
        "xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd_inj vdd_logic_inj 0 injector",
        "* replica input, about 10 fF until the replica cell exists",
        "cload pulse_centre 0 10f",
        f".include {COIL}",
        "xcoil tank_p tank_n vdd 0 coil_pi",
        f"* tank held at 16 fref, {SWING} V peak a side, through {SOURCE_OHMS} Ohm each",
        f"vtank_p tank_p_src 0 sin({corner.vdd} {SWING} {16 * corner.fref} 0 0 {phase})",
        f"vtank_n tank_n_src 0 sin({corner.vdd} {-SWING} {16 * corner.fref} 0 0 {phase})",
        f"rtank_p tank_p_src tank_p {SOURCE_OHMS}",
        f"rtank_n tank_n_src tank_n {SOURCE_OHMS}",
        "vsense_p tank_p inj_p 0",
        "vsense_n tank_n inj_n 0",
        f".tran {STEP} {CYCLES * period} 0 2p",
        ".control",
        "run",
        f"linearize {' '.join(VECTORS + list(extra))}",
        f"wrdata {name}.txt {' '.join(VECTORS + list(extra))}",
        ".endc",
        ".end",
    ])


def simulate(corner, folder, name, enable, reference, phase, nodes=None):
    nodes = nodes or {}
    log = ngrun.run(deck(corner, name, enable, reference, phase, nodes.values()), folder, name)
    data = ngrun.read_columns(Path(folder) / f"{name}.txt", NAMES + list(nodes))
    # ngspice also reports the operating-point iterations, so only the transient counts
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError(f"{name}: no transient in the log")
    return data, ngrun.soa_violations(log.split(marker, 1)[1])


def main():
    if not COIL.exists():
        raise SystemExit(f"{COIL} is missing")
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("injector")
    period = 1 / corner.fref
    f16 = 16 * corner.fref
    violations = set()

    # first pass finds the pulse, second puts the tank_p trough on it
    first, soa = simulate(corner, folder, "align", True, True, 0.0)
    violations.update(soa)
    time = first["time"]
    quiet, soa = simulate(corner, folder, "quiet_on", True, False, 0.0)
    violations.update(soa)
    start = time[-1] - period
    guess = harmonic.centroid(time, first["ip"] - quiet["ip"], start, time[-1])
    phase = (90.0 - 360.0 * f16 * guess) % 360.0

    runs = {}
    mos, hbt, nodes = cell_nodes()
    for name, enable, reference in (("on", True, True), ("quiet_on", True, False),
                                    ("off", False, True), ("quiet_off", False, False)):
        runs[name], soa = simulate(corner, folder, name, enable, reference, phase, nodes if name == "on" else None)
        violations.update(soa)
    time = runs["on"]["time"]

    # ngrun counts no MOS device, so both device types are checked on the recorded nodes of the pulsed run
    voltages = {node: runs["on"][node] for node in nodes}
    voltages["gnd"] = np.zeros_like(time)
    mos_peak = peak_across(mos, voltages)[1]
    hbt_peak = peak_hbt(hbt, voltages)[1]
    violations.update((name, "terminal voltage") for name in mos if peak_across({name: mos[name]}, voltages)[1] > LIMIT)
    violations.update((name, "vce or vbe") for name in hbt if peak_hbt({name: hbt[name]}, voltages)[1] > LIMIT)

    def injected(run, quiet):
        return (runs[run]["ip"] - runs[quiet]["ip"] - runs[run]["in"] + runs[quiet]["in"]) / 2

    on = injected("on", "quiet_on")
    off = injected("off", "quiet_off")
    h16_on = harmonic.harmonic(time, on, corner.fref, 16, periods=2)
    h16_off = harmonic.harmonic(time, off, corner.fref, 16, periods=2)

    pulse = runs["on"]["ip"] - runs["quiet_on"]["ip"]
    # centre edge of the second-last cycle, so the whole pulse lies inside the record
    rises = [t for t in crossings(time, runs["on"]["centre"], corner.vdd_logic / 2, "rise")
             if time[-1] - 2 * period < t <= time[-1] - period]
    if not rises:
        raise SystemExit("no pulse_centre edge in the second-last reference cycle")
    centre = rises[0]
    low, high = centre - period / 2, min(centre + period / 2, time[-1])
    mask = (time >= low) & (time <= high)
    peak = pulse[mask].max()
    centroid = harmonic.centroid(time, pulse, low, high)
    width = harmonic.width(time, pulse, peak / 2, low, high)

    # pin capacitance from the quiet run, as seen at 16 fref
    omega = 2 * np.pi * f16
    vp = harmonic.harmonic(time, runs["quiet_on"]["vp"], corner.fref, 16, periods=2)
    cap_p = (harmonic.harmonic(time, runs["quiet_on"]["ip"], corner.fref, 16, periods=2) / vp).imag / omega
    cap_n = (harmonic.harmonic(time, runs["quiet_on"]["in"], corner.fref, 16, periods=2) / -vp).imag / omega

    on_run = runs["on"]
    vdd_ma = -harmonic.mean(time, on_run["ivdd"], corner.fref, 2) * 1e3
    tank_ma = harmonic.mean(time, on_run["ip"] + on_run["in"], corner.fref, 2) * 1e3
    logic_ma = -harmonic.mean(time, on_run["ivdd_logic"], corner.fref, 2) * 1e3

    print(f"inj_h16_ma = {abs(h16_on) * 1e3:.4f}")
    print(f"inj_off_h16_ma = {abs(h16_off) * 1e3:.4f}")
    print(f"pulse_width_ps = {width * 1e12:.2f}")
    print(f"centroid_delay_ps = {(centroid - centre) * 1e12:.2f}")
    print(f"peak_ma = {peak * 1e3:.3f}")
    print(f"average_ma = {harmonic.mean(time, pulse, corner.fref, 2) * 1e3:.4f}")
    print(f"average_vdd_ma = {vdd_ma + tank_ma:.4f}")
    print(f"average_vdd_logic_ma = {logic_ma:.4f}")
    print(f"tank_p_cap_ff = {cap_p * 1e15:.2f}")
    print(f"tank_n_cap_ff = {cap_n * 1e15:.2f}")
    print(f"tank_phase_deg = {phase:.1f}")
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"hbt_peak_v = {hbt_peak:.4f}")
    print(f"soa_violations = {len(violations)}")
    for device, quantity in sorted(violations):
        print(f"# soa {device} {quantity}", file=sys.stderr)


if __name__ == "__main__":
    main()
