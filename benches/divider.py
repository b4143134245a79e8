"""Divider chain from the tank to div_i: toggling, delay from the tank_p trough, HBT headroom and supply current."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.timing import chain_delay as linked_delay, troughs  # noqa: E402

CELLS = ["tank_buffer", "cml_div23", "cml_div2", "cml_to_cmos", "tspc_div4"]
# the bias cell starts up in about 20 ns; the tank starts after it, as the oscillator would
START = 25e-9
RUNS = {"slow": 5.1e9, "slow_cold": 5.1e9, "fast": 4.9e9, "fast_hot_low": 4.9e9, "tt": 5.0e9}
# oscillator swing, a side
TANK_AMPLITUDE = 0.27
# cml_div23 couples its clock through capacitors, so its ck nodes lead buf by a picosecond and are no stage
CHAIN = ["tank", "buf_p", "xdiv.d23_p", "xdiv.d2_p", "xdiv.clk4", "div_i"]
TOP = {"xdiv": "divider"}


def subckts():
    """Ports and lines of every subcircuit the divider level uses."""
    found = {}
    texts = [(ngrun.ROOT / f"build/netlist/{name}.spice").read_text() for name in CELLS + ["replica"]
             if (ngrun.ROOT / f"build/netlist/{name}.spice").exists()]
    texts.append((ngrun.ROOT / "spice/divider.sp").read_text())
    for text in texts:
        for hit in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
            found[hit.group(1).lower()] = (hit.group(2).lower().split(), hit.group(3).lower().splitlines())
    return found


def hbt_nodes(top=TOP):
    """Hierarchical collector, base and emitter nodes of every npn13G2 below the given top instances."""
    table = subckts()
    devices = []

    def walk(path, cell, binding):
        ports, lines = table[cell]
        local = dict(zip(ports, binding))

        def node(name):
            if name in local:
                return local[name]
            return "0" if name == "gnd" else f"{path}.{name}"

        for line in lines:
            words = line.split()
            if not words or not words[0].startswith("x"):
                continue
            if "npn13g2" in words:
                devices.append((f"{path}.{words[0]}", node(words[1]), node(words[2]), node(words[3])))
                continue
            child = next((w for w in words[1:] if w in table), None)
            if child:
                count = len(table[child][0])
                walk(f"{path}.{words[0]}", child, [node(w) for w in words[1:1 + count]])

    for instance, cell in top.items():
        walk(instance, cell, list(table[cell][0]))
    return devices


def bias_lines():
    """The bias cell when it exists; else unit references for ib_cml and ib_inj."""
    instance = "xbias vdd 0 vdd_logic ib_osc ib_cml ib_inj vbase bias\n"
    if "SIGNOFF_NETLIST" in os.environ:
        return "", instance
    if (ngrun.ROOT / "build/netlist/bias.spice").exists():
        return ngrun.cells(["bias"]), instance
    # stand-in for the bias cell: 100 uA into a unit npn13G2 over 2 kOhm, one per line
    lines = []
    for line in ("ib_cml", "ib_inj"):
        lines += [f"i{line} vdd {line} dc 100u",
                  f"xq{line} {line} {line} {line}_e 0 npn13G2 Nx=1",
                  f"xr{line} {line}_e 0 0 rppd w=1.0e-6 l=7.47e-6 m=1 b=0"]
    return "", "\n".join(lines) + "\n"


def supplies(corner):
    return "\n".join([
        "* supplies ramp up in 2 ns and the run starts with uic, because the operating point of the",
        "* latches and the bias reference does not converge reliably",
        "vdd vdd 0 pwl(0 0 2n {vdd})",
        "vddl vdd_logic 0 pwl(0 0 2n {vdd_logic})",
        "vmeas vdd vdd_div 0",
        "vmeasl vdd_logic vdd_logic_div 0",
    ]) + "\n"


def tank_source(fin, amplitude=TANK_AMPLITUDE):
    # 50 Ohm a side from the oscillator's tank, around vdd, starting once the bias has settled
    return "\n".join([
        "vtc src_c 0 pwl(0 0 2n {vdd})",
        f"vtp src_p src_c sin(0 {amplitude} {fin} {START:.4g} 0 0)",
        f"vtn src_n src_c sin(0 {amplitude} {fin} {START:.4g} 0 180)",
        "rtp src_p tank_p 50",
        "rtn src_n tank_n 50",
    ]) + "\n"


def divider_deck(corner, fin, tstop, hold_pwl="0 0", vectors=(), extra="", amplitude=TANK_AMPLITUDE):
    cells_include = ngrun.cells(CELLS)
    bias_include, bias_inst = bias_lines()
    step = 1.0 / fin / 50
    lines = [
        "* divider chain",
        ngrun.header(corner),
        ngrun.SOA_LINES,
        cells_include,
        bias_include,
        f'.include "{ngrun.ROOT}/spice/divider.sp"',
        supplies(corner),
        bias_inst,
        tank_source(fin, amplitude),
        f"vhold hold 0 pwl({hold_pwl})",
        "vrst rst 0 pwl(0 {vdd_logic} 1n {vdd_logic} 1.1n 0)",
        "xdiv tank_p tank_n hold rst buf_p buf_n div_i div_q ib_cml vdd_div vdd_logic_div 0 divider",
        "* output_buffer input pair, about 20 fF a side",
        "cob_p buf_p 0 20f",
        "cob_n buf_n 0 20f",
        "* sampling flop and logic on div_i and div_q",
        "cdi div_i 0 6f",
        "cdq div_q 0 6f",
        extra,
        ".option method=trap",
        f".tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic",
        ".control",
        "run",
        f"wrdata wave.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def events(wave, name, corner, fin):
    """Edges of one chain node that clock the next stage; the tank's are the troughs of tank_p."""
    t = wave["time"]
    if name == "tank":
        return troughs(t, wave["tank_p"] - wave["tank_n"], fin, START + 5e-9, t[-1])
    if name in ("xdiv.clk4", "div_i"):
        return crossings(t, wave[name], corner.vdd_logic / 2)
    base = name[:-2]
    return crossings(t, wave[f"{base}_p"] - wave[f"{base}_n"], 0.0)


def chain_delay(wave, corner, fin, t_last):
    """Delay from a tank_p trough to the last div_i rise before t_last, with the stage parts."""
    stages = [events(wave, name, corner, fin) for name in CHAIN]
    edge = stages[-1][stages[-1] <= t_last][-1]
    return linked_delay(stages, edge)


def vector_names():
    names = ["tank_p", "tank_n", "src_p", "div_i", "div_q", "xdiv.clk4", "i(vmeas)", "i(vmeasl)"]
    for base in ["buf", "xdiv.xd23.ck", "xdiv.d23", "xdiv.d2"]:
        names += [f"{base}_p", f"{base}_n"]
    return names


def soa_count(log):
    """SOA warnings of the whole run; it starts with uic, so no operating-point iterations add to them."""
    if "Initial Transient Solution" in log:
        raise ngrun.SimulationError("the run computed an operating point")
    return ngrun.soa_violations(log)


def hbt_report(wave, devices, t_from):
    keep = wave["time"] >= t_from
    vce_min, vce_max, vbc_max = {}, {}, {}
    for name, c, b, e in devices:
        vc = wave[c][keep] if c != "0" else 0.0
        vb = wave[b][keep] if b != "0" else 0.0
        ve = wave[e][keep] if e != "0" else 0.0
        vce = vc - ve
        vbc = vb - vc
        vce_min[name], vce_max[name], vbc_max[name] = np.min(vce), np.max(vce), np.max(vbc)
    return vce_min, vce_max, vbc_max


def main():
    corner = ngrun.corner_from_env()
    fin = RUNS.get(corner.name, 16 * corner.fref)
    fref = fin / 16
    tstop = START + 12e-9 + 17 / fref
    devices = hbt_nodes()
    hbt_vectors = sorted({n for d in devices for n in d[1:] if n != "0"})
    names = vector_names()
    names += [n for n in hbt_vectors if n not in names]
    folder = ngrun.work_dir("divider")
    log = ngrun.run(divider_deck(corner, fin, tstop, vectors=names), folder, "divider")
    wave = ngrun.read_columns(folder / "wave.txt", names)

    t = wave["time"]
    t_start = tstop - 16 / fref
    rises = crossings(t, wave["div_i"], corner.vdd_logic / 2)
    window = rises[rises >= t_start - 0.25 / fref]
    periods = np.diff(window)
    # a missed or extra input cycle moves a period by 200 ps; the bias still settles by a few ps
    div_ok = int(len(periods) >= 15 and np.all(np.abs(periods - 16 / fin) < 20e-12))
    print(f"# corner {corner.name}")
    print(f"fin_ghz = {fin / 1e9:.3f}")
    print(f"tank_amplitude_v = {TANK_AMPLITUDE:.3f}")
    print(f"div_ok = {div_ok}")
    if len(periods):
        print(f"div_period_error_ps = {np.max(np.abs(periods - 16 / fin)) * 1e12:.3f}")
    try:
        delay, parts = chain_delay(wave, corner, fin, tstop - 0.1e-9)
        for name, part in zip(CHAIN[1:], parts):
            print(f"delay_{name.split('.')[-1]}_ps = {part * 1e12:.2f}")
        print(f"delay_ps = {delay * 1e12:.2f}")
    except (IndexError, MeasureError):
        print("delay_ps = nan")
        div_ok = 0

    vce_min, vce_max, vbc_max = hbt_report(wave, devices, t_start)
    keep = t >= t_start
    for name, _, _, _ in devices:
        label = name.removeprefix("xdiv.").replace(".", "_")
        print(f"{label}_vce_min = {vce_min[name]:.3f}")
        print(f"{label}_vce_max = {vce_max[name]:.3f}")
        print(f"{label}_vbc_max = {vbc_max[name]:.3f}")
    # the sense devices must conduct through the whole cycle, or the delay follows the swing
    for side in ("p", "n"):
        vbe = wave["xdiv.xbuf.vb"][keep] - wave[f"xdiv.xbuf.e_{side}"][keep]
        print(f"sense_{side}_vbe_min = {np.min(vbe):.3f}")
    print(f"hbt_vce_min = {min(vce_min.values()):.3f}")
    print(f"hbt_vce_max = {max(vce_max.values()):.3f}")
    print(f"hbt_vbc_max = {max(vbc_max.values()):.3f}")
    soa = soa_count(log)
    for device, quantity in soa:
        print(f"# soa {device} {quantity}")
    print(f"soa_violations = {len(soa)}")
    # tank_p load at fin from the current through the 50 Ohm source resistor
    phasor = np.exp(-2j * np.pi * fin * t[keep])
    volts = np.trapezoid((wave["tank_p"][keep] - corner.vdd) * phasor, t[keep])
    amps = np.trapezoid((wave["src_p"][keep] - wave["tank_p"][keep]) / 50 * phasor, t[keep])
    admittance = amps / volts
    print(f"tank_load_ff = {admittance.imag / (2 * np.pi * fin) * 1e15:.2f}")
    print(f"tank_load_kohm = {1 / admittance.real / 1e3:.2f}")
    print(f"i_vdd_ma = {np.mean(wave['i(vmeas)'][keep]) * 1e3:.3f}")
    print(f"i_vdd_logic_ma = {np.mean(wave['i(vmeasl)'][keep]) * 1e3:.3f}")
    return 0 if div_ok and not soa else 1


if __name__ == "__main__":
    sys.exit(main())
