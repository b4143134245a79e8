"""Injector on a driven tank: sixteenth-harmonic current, pulse timing, HBT margins and supply current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
import osc  # noqa: E402
from measure import harmonic, terminals  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.injection import adler_lock_range, harmonic_centre  # noqa: E402
from measure.terminals import peak_across, peak_hbt  # noqa: E402

CELLS = ["bias", "ref_buffer", "injector", "tspc_div4", "replica"]
COIL = ngrun.ROOT / "spice/coil_pi.sp"
CYCLES = 4
STEP = 1e-12
LIMIT = 1.6

# Oscillator constants: tank Rp and Q from .ac of the loaded tank at 4.94 GHz, and the swing a side
# of the locked oscillator at tt. Slow and fast scale it by the osc deck's 50 ns start-up runs at
# band 3 code 512 (0.310, 0.237 and 0.359 V at tt, slow and fast). Iosc = V0 / Rp.
RP_DIFF = 273.0
Q_TANK = 8.8
SWING = {"tt": 0.27, "slow": 0.207, "fast": 0.313}

# Coil halves 0.5 nH each, 150 fF of pad and ESD a side, about 10 fF of injector and wire
COIL_DIFF_H = 1.0e-9
COIL_SERIES_OHMS = 2 * 1.571
FIXED_SIDE_F = 160e-15

# Delay from the reference source's 50% point to the injection centre, from this bench at each
# corner; the tank_p trough is put there, and trough_offset_ps shows how well it still sits.
CENTRE_DELAY = {"tt": 0.358e-9, "slow": 0.492e-9, "fast": 0.270e-9}

REF_EDGE = 0.2e-9 + 75e-12
VECTORS = ["i(vsense_p)", "i(vsense_n)", "v(pulse_centre)", "v(tank_p)", "v(tank_n)",
           "i(vinj)", "i(vinj_logic)", "i(vref_logic)"]
NAMES = ["ip", "in", "centre", "vp", "vn", "ivdd", "ivdd_logic", "ivref"]
PORT_NETS = {"ref_clk": "ref_clk", "inj_en": "inj_en", "tank_p": "inj_p", "tank_n": "inj_n",
             "pulse_centre": "pulse_centre", "ib_inj": "ib_inj", "vdd": "vdd_inj",
             "vdd_logic": "vdd_logic_inj", "gnd": "0"}


def corner_key(corner):
    if corner.name in SWING:
        return corner.name
    return {"tt": "tt", "ss": "slow", "ff": "fast"}[corner.process]


def tank(corner):
    """Bench tank: coil, a capacitor a side that tunes it to 16 fref, and a loss that sets Rp."""
    f16 = 16 * corner.fref
    omega = 2 * np.pi * f16
    side = 2 / (omega ** 2 * COIL_DIFF_H) - FIXED_SIDE_F
    coil_rp = (omega * COIL_DIFF_H) ** 2 / COIL_SERIES_OHMS
    loss = 1 / (1 / RP_DIFF - 1 / coil_rp)
    amplitude = 2 * SWING[corner_key(corner)] / RP_DIFF
    trough = REF_EDGE + CENTRE_DELAY[corner_key(corner)]
    # the source pushes current into tank_p, so tank_p is lowest where the sine is at -1
    phase = (270.0 - 360.0 * f16 * trough) % 360.0
    return side, loss, amplitude, phase


def deck(corner, name, enable, reference=True, nodes=()):
    period = 1 / corner.fref
    f16 = 16 * corner.fref
    side, loss, amplitude, phase = tank(corner)
    vectors = VECTORS + list(nodes)
    return "\n".join([
        "* injector on a driven tank",
        ngrun.header(corner) + ngrun.SOA_LINES + ngrun.cells(CELLS),
        f".include {COIL}",
        f"vdd vdd 0 {corner.vdd}",
        f"vinj vdd_inj 0 {corner.vdd}",
        f"vlogic vdd_logic 0 {corner.vdd_logic}",
        f"vinj_logic vdd_logic_inj 0 {corner.vdd_logic}",
        f"vref_logic vdd_logic_ref 0 {corner.vdd_logic}",
        f"ven inj_en 0 {corner.vdd_logic if enable else 0}",
        "xbias vdd 0 vdd_logic ib_osc ib_cml ib_inj vbase bias",
        "",
        "* reference through 50 Ohm with 150 ps edges, the slowest allowed",
        f"vref ref_src 0 pulse(0 {corner.vdd_logic} 0.2n 150p 150p {period / 2 - 150e-12} {period})"
        if reference else "vref ref_src 0 0",
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic_ref 0 ref_buffer",
        "xdiv ref_clk vdd_logic div_i div_q vdd_logic 0 tspc_div4",
        "",
        "xinj ref_clk inj_en inj_p inj_n pulse_centre ib_inj vdd_inj vdd_logic_inj 0 injector",
        "xrep pulse_centre rep_out vdd_logic 0 0 0 ib_cml vdd vdd_logic 0 replica",
        "vsense_p tank_p inj_p 0",
        "vsense_n tank_n inj_n 0",
        "",
        "* tank tuned to 16 fref, driven to the oscillator's swing with its trough on the pulse",
        "xcoil tank_p tank_n vdd 0 coil_pi",
        f"ctank_p tank_p 0 {side:.4e}",
        f"ctank_n tank_n 0 {side:.4e}",
        f"rtank tank_p tank_n {loss:.2f}",
        f"itank tank_n tank_p sin(0 {amplitude:.5e} {f16} 0 0 {phase:.2f})",
        "",
        f".tran {STEP} {CYCLES * period} 0 2p",
        ".control",
        "run",
        f"linearize {' '.join(vectors)}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ])


def simulate(corner, folder, name, enable, reference=True, nodes=None):
    nodes = nodes or {}
    log = ngrun.run(deck(corner, name, enable, reference, nodes.values()), folder, name)
    data = ngrun.read_columns(Path(folder) / f"{name}.txt", NAMES + list(nodes))
    # the operating point's Newton steps report too, so only the transient counts
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ngrun.SimulationError(f"{name}: no transient in the log")
    return data, ngrun.soa_violations(log.split(marker, 1)[1])


# Lock range on transistors: the whole oscillator at the tt lock centre (band 3, code 484, as in the
# locked bench's presets) with the injection 35 MHz below it, which is past the lock edge, so the
# phase beats. Adler's equation gives fL from the beat.
BEAT_BAND = 3
BEAT_CODE = 484
BEAT_OFFSET = 35e6
BEAT_CENTRE = 5.0e9
BEAT_SETTLE = 15e-9
BEAT_STOP = 135e-9


def beat_deck(corner, fref):
    period = 1 / fref
    band_nets = " ".join(f"band{k}" for k in (2, 1, 0))
    code_nets = " ".join(f"code{k}" for k in range(9, -1, -1))
    return "\n".join([
        "* oscillator pulled past its lock edge",
        ngrun.header(corner) + ngrun.SOA_LINES + ngrun.cells(osc.CELLS + ["tank_buffer", "output_buffer", "injector", "ref_buffer", "replica"]),
        f'.include "{ngrun.ROOT}/spice/coil_pi.sp"',
        f'.include "{ngrun.ROOT}/spice/oscillator.sp"',
        ".option method=trap",
        "vdd vdd 0 {vdd}",
        "vdd_logic vdd_logic 0 {vdd_logic}",
        "ven en 0 {vdd_logic}",
        osc.control_lines(BEAT_BAND, BEAT_CODE),
        "xbias vdd 0 en ib_osc ib_cml ib_inj vbase bias",
        f"xosc tank_p tank_n {band_nets} {code_nets} ib_osc vbase vdd vdd_logic 0 oscillator",
        osc.kick_source((osc.FULL_KICK,)),
        "* tank loads as in the oscillator bench",
        "xbuffer tank_n tank_p buffer_p buffer_n ib_cml vdd 0 tank_buffer",
        "cdivider_p buffer_p 0 15f",
        "cdivider_n buffer_n 0 15f",
        "xoutput buffer_p buffer_n clk_out ib_cml vdd vdd_logic 0 output_buffer",
        "cclk_out clk_out 0 50f",
        "* reference through 50 Ohm with 150 ps edges into the injector, enabled",
        f"vref ref_src 0 pulse(0 {{vdd_logic}} 0.2n 150p 150p {period / 2 - 150e-12:.6g} {period:.6g})",
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic 0 ref_buffer",
        "xinj ref_clk vdd_logic tank_p tank_n pulse_centre ib_inj vdd vdd_logic 0 injector",
        "xrep pulse_centre rep_out vdd_logic 0 0 0 ib_cml vdd vdd_logic 0 replica",
        f".tran {osc.STEP_PS}p {BEAT_STOP * 1e9:.6g}n 0 {osc.STEP_PS}p",
        ".control",
        "run",
        "wrdata beat.txt v(tank_p) v(tank_n)",
        ".endc",
        ".end",
    ]) + "\n"


def lock_range():
    corner = ngrun.corner_from_env()
    if corner.name != "tt":
        raise SystemExit("the lock-range run is set up at tt only")
    folder = ngrun.work_dir("lock_range")
    fref = (BEAT_CENTRE - BEAT_OFFSET) / 16
    log = ngrun.run(beat_deck(corner, fref), folder, "beat")
    data = ngrun.read_columns(folder / "beat.txt", ["tank_p", "tank_n"])
    rises = crossings(data["time"], data["tank_p"] - data["tank_n"], 0.0, "rise")
    try:
        fl, detuning = adler_lock_range(rises, fref, 16, settle=BEAT_SETTLE)
    except ValueError as error:
        raise SystemExit(f"no beat to measure: {error}")
    print(f"fl_mhz = {fl / 1e6:.2f}")
    print(f"detuning_mhz = {detuning / 1e6:.2f}")
    print(f"injection_ghz = {16 * fref / 1e9:.4f}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    return 0


def main(leak=True):
    if not COIL.exists():
        raise SystemExit(f"{COIL} is missing")
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("injector")
    period = 1 / corner.fref
    f16 = 16 * corner.fref
    try:
        mos, hbt, nodes = terminals.cell_nodes(ngrun.cell_netlist("injector"), "injector", PORT_NETS, "xinj")
    except ValueError as error:
        raise SystemExit(str(error))

    violations = set()
    on, soa = simulate(corner, folder, "on", True, nodes=nodes)
    violations.update(soa)
    off, soa = simulate(corner, folder, "off", False)
    violations.update(soa)
    if leak:
        quiet, soa = simulate(corner, folder, "quiet", False, reference=False)
        violations.update(soa)
    time = on["time"]
    stop = time[-1]
    start = stop - period
    late = time >= stop - 2 * period

    # injected current: enabled minus disabled, so the tank's own current through the pair drops out
    sink_p = on["ip"] - np.interp(time, off["time"], off["ip"])
    sink_n = on["in"] - np.interp(time, off["time"], off["in"])
    differential = (sink_p - sink_n) / 2
    i16 = abs(harmonic.harmonic(time, differential, corner.fref, 16, periods=2))

    # with injection off only the reference edges may reach the tank
    if leak:
        edges = ((off["ip"] - off["in"]) - np.interp(off["time"], quiet["time"], quiet["ip"] - quiet["in"])) / 2
        i16_off = abs(harmonic.harmonic(off["time"], edges, corner.fref, 16, periods=2))

    rises = [t for t in crossings(time, on["centre"], corner.vdd_logic / 2, "rise") if start <= t < stop]
    if not rises:
        raise SystemExit("no pulse_centre edge in the last reference cycle")
    edge = rises[0]
    centroid_p = harmonic.centroid(time, sink_p, start, stop)
    centroid_n = harmonic.centroid(time, sink_n, start, stop)
    centre = harmonic_centre(time, differential, corner.fref, 16, centroid_p, periods=2)
    trough = harmonic_centre(time, -on["vp"], corner.fref, 16, centre, periods=2)
    window = (time >= start) & (time <= stop)
    peak = sink_p[window].max()
    width = harmonic.width(time, sink_p, peak / 2, start, stop)
    swing = abs(harmonic.harmonic(time, on["vp"] - on["vn"], corner.fref, 16, periods=2)) / 2

    iosc = 2 * SWING[corner_key(corner)] / RP_DIFF
    fl = f16 / (2 * Q_TANK) * i16 / iosc

    # pair margins over the last two cycles; every device is checked from its recorded terminals
    voltages = {node: on[node] for node in nodes}
    voltages["gnd"] = np.zeros_like(time)
    pair = {name: hbt[name] for name in ("XQP", "XQN")}
    vbc = max((voltages[b][late] - voltages[c][late]).max() for c, b, *_ in pair.values())
    vce = max((voltages[c][late] - voltages[e][late]).max() for c, b, e, _ in pair.values())
    mos_peak = peak_across(mos, voltages)[1]
    hbt_peak = peak_hbt(hbt, voltages)[1]
    violations.update((name, "terminal voltage") for name in mos if peak_across({name: mos[name]}, voltages)[1] > LIMIT)
    violations.update((name, "vce or vbe") for name in hbt if peak_hbt({name: hbt[name]}, voltages)[1] > LIMIT)

    vdd_ma = (-harmonic.mean(time, on["ivdd"], corner.fref, 2) + harmonic.mean(time, on["ip"] + on["in"], corner.fref, 2)) * 1e3
    logic_ma = -harmonic.mean(time, on["ivdd_logic"], corner.fref, 2) * 1e3
    ref_ma = -harmonic.mean(time, on["ivref"], corner.fref, 2) * 1e3
    power = corner.vdd * vdd_ma + corner.vdd_logic * (logic_ma + ref_ma)

    print(f"i16_ma = {i16 * 1e3:.4f}")
    print(f"fl_mhz_estimate = {fl / 1e6:.2f}")
    if leak:
        print(f"i16_off_ma = {i16_off * 1e3:.5f}")
    print(f"pulse_width_ps = {width * 1e12:.2f}")
    print(f"peak_ma = {peak * 1e3:.3f}")
    print(f"centre_to_current_ps = {(centre - edge) * 1e12:.2f}")
    print(f"centroid_p_ps = {(centroid_p - edge) * 1e12:.2f}")
    print(f"centroid_n_ps = {(centroid_n - edge) * 1e12:.2f}")
    print(f"trough_offset_ps = {(centre - trough) * 1e12:.2f}")
    print(f"swing_v = {swing:.4f}")
    print(f"pair_vbc_peak_v = {vbc:.4f}")
    print(f"pair_vce_peak_v = {vce:.4f}")
    print(f"average_vdd_ma = {vdd_ma:.4f}")
    print(f"average_vdd_logic_ma = {logic_ma:.4f}")
    print(f"ref_buffer_ma = {ref_ma:.4f}")
    print(f"power_mw = {power:.3f}")
    print(f"mos_peak_v = {mos_peak:.4f}")
    print(f"hbt_peak_v = {hbt_peak:.4f}")
    print(f"soa_violations = {len(violations)}")
    print(f"# constants: Q {Q_TANK}, Iosc {iosc * 1e3:.3f} mA (swing {SWING[corner_key(corner)]} V a side over Rp {RP_DIFF} Ohm)")
    for device, quantity in sorted(violations):
        print(f"# soa {device} {quantity}", file=sys.stderr)


if __name__ == "__main__":
    if sys.argv[1:] == ["lock_range"]:
        sys.exit(lock_range())
    if sys.argv[1:] not in ([], ["--no-leak"]):
        raise SystemExit("usage: injector.py [lock_range | --no-leak]")
    main(leak=not sys.argv[1:])
