"""Replica delay against the injector delay plus the divider delay, from one run of the whole reference path."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import ngrun  # noqa: E402

CELLS = divider.CELLS + ["replica", "ref_buffer", "injector"]
TANK_OHMS = 5.0
N = 8
NAMES = ["tank_p", "tank_n", "pulse_centre", "replica_clk", "div_i", "i(vsense_p)", "i(vsense_n)",
         "buf_p", "buf_n", "xdiv.xd23.ck_p", "xdiv.xd23.ck_n", "xdiv.d23_p", "xdiv.d23_n",
         "xdiv.d2_p", "xdiv.d2_n", "xdiv.clk4", "i(vrep)"]


def deck(corner, tstop):
    fin = 16 * corner.fref
    period = 1 / corner.fref
    step = 1.0 / fin / 50
    bias_include, bias_inst = divider.bias_lines()
    return "\n".join([
        "* replica against injector and divider",
        ngrun.header(corner),
        ngrun.SOA_LINES,
        ngrun.cells(CELLS),
        bias_include,
        f'.include "{ngrun.ROOT}/spice/divider.sp"',
        "* supplies ramp up in 2 ns and the run starts with uic",
        "vdd vdd 0 pwl(0 0 2n {vdd})",
        "vddl vdd_logic 0 pwl(0 0 2n {vdd_logic})",
        "vrep vdd vdd_rep 0",
        bias_inst,
        "* reference through 50 Ohm with 120 ps edges",
        f"vref ref_src 0 pulse(0 {{vdd_logic}} {divider.START:.4g} 120p 120p {period / 2 - 120e-12:.6g} {period:.6g})",
        "rref ref_src ref_in 50",
        "xref ref_in ref_clk vdd_logic 0 ref_buffer",
        "* clk_logic divider on ref_clk, as in the core",
        "xlogicdiv ref_clk 0 clk_logic clk_logic_q vdd_logic 0 tspc_div4",
        "xinj ref_clk vdd_logic inj_p inj_n pulse_centre ib_inj vdd vdd_logic 0 injector",
        "vsense_p tank_p inj_p 0",
        "vsense_n tank_n inj_n 0",
        f"* tank at 16 fref, 0.5 V peak a side, held through {TANK_OHMS} Ohm a side",
        "vtc src_c 0 pwl(0 0 2n {vdd})",
        f"vtp src_p src_c sin(0 0.5 {fin} {divider.START:.4g} 0 0)",
        f"vtn src_n src_c sin(0 0.5 {fin} {divider.START:.4g} 0 180)",
        f"rtp src_p tank_p {TANK_OHMS}",
        f"rtn src_n tank_n {TANK_OHMS}",
        "xdiv tank_p tank_n 0 0 buf_p buf_n div_i div_q ib_cml vdd vdd_logic 0 divider",
        "* output_buffer input pair, about 20 fF a side, and the sampling flop and logic on div_i",
        "cob_p buf_p 0 20f",
        "cob_n buf_n 0 20f",
        "cdi div_i 0 6f",
        "cdq div_q 0 6f",
        "xrep pulse_centre replica_clk ib_cml vdd_rep vdd_logic 0 replica",
        "* sampling flop clock input",
        "crep replica_clk 0 3f",
        ".option method=trap",
        f".tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic",
        ".control",
        "run",
        f"wrdata wave.txt {' '.join(NAMES)}",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    corner = ngrun.corner_from_env()
    fin = 16 * corner.fref
    period = 1 / corner.fref
    slot = 1 / fin
    tstop = divider.START + 10e-9 + 2 * N * period
    folder = ngrun.work_dir("replica")
    log = ngrun.run(deck(corner, tstop), folder, "replica")
    wave = ngrun.read_columns(folder / "wave.txt", NAMES)
    t = wave["time"]
    half = corner.vdd_logic / 2

    # replica: last out edge, tied to the pulse_centre edge before it
    outs = divider.crossings(t, wave["replica_clk"], half)
    centres = divider.crossings(t, wave["pulse_centre"], half)
    out = outs[-1]
    cause = centres[centres < out][-1]
    replica = out - cause
    spacing = np.round(np.diff(outs[outs > divider.START + 10e-9]) / period)

    # injector: centroid of the current pulse that follows that pulse_centre edge
    current = (wave["i(vsense_p)"] - wave["i(vsense_n)"]) / 2
    window = (t > cause - 0.4 * period) & (t < cause + 0.6 * period)
    pulse = current[window] - np.median(current[window])
    pulse = np.where(pulse > 0.1 * pulse.max(), pulse, 0.0)
    weight = np.trapezoid(pulse, t[window])
    injector = np.trapezoid(pulse * t[window], t[window]) / weight - cause

    # divider: tank peak to div_i, stage by stage
    div_delay, parts = divider.chain_delay(wave, corner, tstop - 0.1e-9)

    error = replica - (injector + div_delay)
    wrapped = (error + slot / 2) % slot - slot / 2
    soa = divider.soa_count(log)
    print(f"corner = {corner.name}")
    print(f"replica_edges_per_reference = 1/{int(spacing[-1]) if len(spacing) else 0}")
    print(f"replica_delay_ps = {replica * 1e12:.2f}")
    print(f"injector_delay_ps = {injector * 1e12:.2f}")
    print(f"divider_delay_ps = {div_delay * 1e12:.2f}")
    print(f"replica_error_ps = {error * 1e12:.2f}")
    print(f"replica_error_mod_slot_ps = {wrapped * 1e12:.2f}")
    print(f"replica_vdd_ma = {np.mean(wave['i(vrep)'][t > tstop - N * period]) * 1e3:.3f}")
    print(f"soa_violations = {len(soa)}")
    ok = len(spacing) and spacing[-1] == N and abs(wrapped) <= 2e-12 and not soa
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
