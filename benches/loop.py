"""Whole ilcm loop at typical: preset band, code and divider slot, injection lock, then tracking."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic_cosim, ngrun  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import crossings, frequency_error_ppm, phase_error  # noqa: E402
from measure.power import average_power_mw  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp", "logic.sp"]

# register presets: band 3 and a code 4 LSB under its centre at tt
BAND = 3
PRESET = 484
# replica trim, mid-range until the replica has its trim
TRIM = 8

# Divider slot: a fixed count of holds after start-up puts div_i within one slot of the
# replica's clock. The count was found by hand runs of this deck at tt. A hold must stay
# high, and then low, for at least 8 ns, and none may come while the oscillator starts.
RESET_NS = 20.0
HOLDS = 7
HOLD_AT_NS = 40.0
HOLD_SPACING_NS = 18.0
TRACK_NS = 162.0

STOP_NS = 390.0
STEP = 4e-12
SETTLED_PS = 3.0
WINDOW = 64


def models(behavioural):
    spice = ngrun.ROOT / "spice"
    if behavioural:
        text = f'.include "{spice}/behavioural.sp"\n.include "{spice}/core.sp"\n.include "{spice}/logic.sp"\n'
    else:
        text = ngrun.cells(CELLS) + "".join(f'.include "{spice}/{name}"\n' for name in LEVELS)
    return text + f'.include "{ngrun.STDCELLS}"\n'


def ties(name, value, width):
    """Static logic levels through the kit's tie cells, most significant bit first."""
    nets = [f"{name}{k}" for k in reversed(range(width))]
    lines = [f"xtie_{net} {net} vdd_logic gnd {'sg13g2_tiehi' if (value >> k) & 1 else 'sg13g2_tielo'}"
             for net, k in zip(nets, reversed(range(width)))]
    return " ".join(nets), "\n".join(lines)


def driven(net, pwl):
    """A bench control reaching the IP through a kit buffer, as the logic's outputs do."""
    return (f"vsrc_{net} src_{net} 0 pwl({pwl})\n"
            f"rsrc_{net} src_{net} drv_{net} 1k\n"
            f"xbuf_{net} {net} drv_{net} vdd_logic gnd sg13g2_buf_1\n")


def step_pwl(at_ns, low, high):
    return f"0 {low} {at_ns}n {low} {at_ns + 0.05}n {high}"


def deck(corner, behavioural, record):
    band_nets, band_ties = ties("band", BAND, 3)
    trim_nets, trim_ties = ties("trim", TRIM, 4)
    code_nets = " ".join(f"code{k}" for k in reversed(range(10)))
    preset_nets = " ".join(f"preset{k}" for k in reversed(range(10)))
    # the preset stands for a register value: static levels into the logic's bridges
    preset_levels = "\n".join(f"vpreset{k} preset{k} 0 {1.2 * ((PRESET >> k) & 1)}" for k in reversed(range(10)))
    period = 1 / corner.fref
    hold_pwl = "0 0"
    for k in range(HOLDS):
        at = HOLD_AT_NS + k * HOLD_SPACING_NS
        hold_pwl += f" {at}n 0 {at + 0.05}n 1.2 {at + HOLD_SPACING_NS / 2}n 1.2 {at + HOLD_SPACING_NS / 2 + 0.05}n 0"
    return f"""* ilcm loop at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{models(behavioural)}
* supplies ramp in 2 ns and the run starts with uic: the whole loop's operating point does not converge
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})

* reference: 50 Ohm source, 150 ps edges, a quarter cycle of phase error
vref ref_src 0 pulse(0 {{vdd_logic}} {period / 4:.6e} 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rref ref_src ref_in 50

* presets and constant controls
{band_ties}
{trim_ties}
{preset_levels}
xtie_en en vdd_logic gnd sg13g2_tiehi
xtie_inj_en inj_en vdd_logic gnd sg13g2_tiehi
xtie_track track vdd_logic gnd sg13g2_tiehi
{driven("rst", step_pwl(RESET_NS, 1.2, 0))}
{driven("hold", hold_pwl)}
{driven("rst_n", step_pwl(TRACK_NS, 0, 1.2))}

xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic early rst_n track {preset_nets} {code_nets} vdd_logic gnd logic
cload clk_out gnd 50f
.control
tran {STEP} {STOP_NS}n 0 {STEP} uic
wrdata {record} v(clk_out) v(ref_in) v(div_i) v(xcore.replica_clk) v(early) i(vdd) i(vddl) {" ".join(f"v(code{k})" for k in reversed(range(10)))}
.endc
.end
"""


SIGNALS = ["clk_out", "ref_in", "div_i", "replica_clk", "early", "i_vdd", "i_vddl"] + [f"code{k}" for k in reversed(range(10))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    args = parser.parse_args()
    behavioural = args.behavioural or os.environ.get("ILCM_BEHAVIOURAL") == "1"
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("loop")
    logic_cosim.stage(folder)
    period = 1 / corner.fref

    log = ngrun.run(deck(corner, behavioural, "loop.txt"), folder, "loop")
    wave = ngrun.read_columns(folder / "loop.txt", SIGNALS)

    # last 64 reference cycles
    ref_edges = crossings(wave["time"], wave["ref_in"], corner.vdd_logic / 2)
    out_edges = crossings(wave["time"], wave["clk_out"], corner.vdd_logic / 2)
    div_edges = crossings(wave["time"], wave["div_i"], corner.vdd_logic / 2)
    clock_edges = crossings(wave["time"], wave["replica_clk"], corner.vdd_logic / 2)
    window = ref_edges[-WINDOW - 1], ref_edges[-1]
    error_ppm = frequency_error_ppm(out_edges, ref_edges, 16, WINDOW)

    # flop clock's lead on the divided edge, from tracking on
    clock_edges = clock_edges[clock_edges > TRACK_NS * 1e-9]
    lead = phase_error(div_edges, clock_edges, period)
    inside = clock_edges >= window[0]
    if inside.sum() < 2:
        raise SystemExit("fewer than two flop clock edges in the last 64 reference cycles")
    final = lead[inside].mean()
    outside = np.nonzero(np.abs(lead - final) > SETTLED_PS * 1e-12)[0]
    if outside.size == 0:
        settled_at = clock_edges[0]
    elif outside[-1] + 1 < clock_edges.size:
        settled_at = clock_edges[outside[-1] + 1]
    else:
        settled_at = float("inf")

    power = (average_power_mw(wave["time"], corner.vdd, -wave["i_vdd"], *window)
             + average_power_mw(wave["time"], corner.vdd_logic, -wave["i_vddl"], *window))
    bits = [wave[f"code{k}"] for k in reversed(range(10))]

    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"phase_error_ps = {final * 1e12:.2f}")
    print(f"phase_spread_ps = {np.ptp(lead[inside]) * 1e12:.2f}")
    print(f"settle_ns = {(settled_at - TRACK_NS * 1e-9) * 1e9:.1f}")
    print(f"settled_before_window = {int(settled_at <= window[0])}")
    print(f"power_mw = {power:.3f}")
    print(f"code_start = {PRESET}")
    print(f"code_end = {code_at(wave['time'], bits, window[1], corner.vdd_logic / 2)}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    main()
