"""Whole ilcm loop: preset band and code, lock, slot alignment by holds, tracking, then 64 cycles."""

import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic_cosim, ngrun  # noqa: E402
from measure.edges import crossings, frequency_error_ppm, phase_error  # noqa: E402
from measure.power import average_power_mw  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp", "logic.sp"]
BAND = 3
# the tracking filter's preset, a few LSB above band 3's centre at tt
PRESET = 512
MOST_OFFSET = 8
STEP = 4e-12
# the bias cell takes about 20 ns to come up after the supplies
START = 25e-9
KICK_NS = 26
INJ_ON_NS = 28
FIRST_HOLD_NS = 78
HOLD_SPACING_NS = 6
TRACK_NS = 300
FREE_NS = 55
SETTLED_PS = 3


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
    """A bench control signal reaching the IP through a kit buffer, as the logic's outputs do."""
    return (f"vsrc_{net} src_{net} 0 pwl({pwl})\n"
            f"rsrc_{net} src_{net} drv_{net} 1k\n"
            f"xbuf_{net} {net} drv_{net} vdd_logic gnd sg13g2_buf_1\n")


def deck(corner, behavioural, code, stop, inj_on_ns, holds_at_ns, track_on_ns, record):
    band_nets, band_ties = ties("band", BAND, 3)
    preset_nets = " ".join(f"preset{k}" for k in reversed(range(10)))
    # the preset stands for a register value: static levels into the logic's bridges
    preset_ties = "\n".join(f"vpreset{k} preset{k} 0 {1.2 * ((code >> k) & 1)}" for k in reversed(range(10)))
    period = 1 / corner.fref
    hold_pwl = "0 0"
    for at in holds_at_ns:
        hold_pwl += f" {at}n 0 {at + 0.05}n 1.2 {at + HOLD_SPACING_NS / 2}n 1.2 {at + HOLD_SPACING_NS / 2 + 0.05}n 0"
    return f"""* ilcm loop at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{models(behavioural)}
* supplies ramp in 2 ns and the run starts with uic: the whole loop's operating point does not converge
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})

* reference: 50 Ohm source, 150 ps edges, started with a phase error of a quarter cycle
vref ref_src 0 pulse(0 {{vdd_logic}} {START + period / 4:.6e} 150p 150p {period / 2 - 150e-12:.6e} {period:.6e})
rref ref_src ref_in 50

* presets and controls
{band_ties}
{preset_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi
{driven("rst", f"0 1.2 {START:.6e} 1.2 {START + 50e-12:.6e} 0")}
{driven("inj_en", f"0 0 {inj_on_ns}n 0 {inj_on_ns + 0.05}n 1.2")}
{driven("hold", hold_pwl)}
{driven("track", f"0 0 {track_on_ns}n 0 {track_on_ns + 0.05}n 1.2")}
{driven("rst_n", f"0 0 {START:.6e} 0 {START + 50e-12:.6e} 1.2")}
xcore ref_in en rst {band_nets} {" ".join(f"code{k}" for k in reversed(range(10)))}
+ inj_en hold clk_out clk_logic div_i early tank_p tank_n vdd vdd_logic gnd core
xlogic clk_logic early rst_n track {preset_nets} {" ".join(f"code{k}" for k in reversed(range(10)))} vdd_logic gnd logic
cload clk_out gnd 50f

* start-up kick: a transient has no device noise to start the oscillator
ikick tank_n tank_p pulse(0 100u {KICK_NS}n 100p 100p 200p 1)
.control
tran {STEP} {stop}n 0 {STEP} uic
wrdata {record} v(clk_out) v(ref_in) v(div_i) v(xcore.replica_clk) v(early) i(vdd) i(vddl) {" ".join(f"v(code{k})" for k in reversed(range(10)))}
.endc
.end
"""


SIGNALS = ["clk_out", "ref_in", "div_i", "replica_clk", "early", "i_vdd", "i_vddl"] + [f"code{k}" for k in reversed(range(10))]
FREE_CODES = (384, 640)


def slot_lead(wave, period):
    """The flop clock's lead on the nearest divided edge, at the last flop clock of a slot run."""
    div_edges = crossings(wave["time"], wave["div_i"], 0.6)
    clock_edges = crossings(wave["time"], wave["replica_clk"], 0.6)
    if clock_edges.size == 0 or div_edges.size == 0 or clock_edges[-1] < wave["time"][-1] - 30e-9:
        raise SystemExit("the slot run gave no divided edge or no flop clock edge in its last 30 ns")
    return float(phase_error(div_edges, clock_edges[-1:], period)[0])


def simulate(corner, behavioural, folder, name, **settings):
    record = f"{name}.txt"
    log = ngrun.run(deck(corner, behavioural, record=record, **settings), folder, name)
    return ngrun.read_columns(folder / record, SIGNALS), log


def output_frequency(wave, start):
    edges = crossings(wave["time"], wave["clk_out"], 0.6)
    edges = edges[edges > start]
    if edges.size < 20:
        raise RuntimeError(f"clk_out has {edges.size} edges after {start * 1e9:.0f} ns: the oscillator did not start")
    return (edges.size - 1) / (edges[-1] - edges[0])


def code_read(wave, at):
    index = np.searchsorted(wave["time"], at)
    return sum(int(wave[f"code{k}"][min(index, wave["time"].size - 1)] > 0.6) << k for k in range(10))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", action="store_true")
    args = parser.parse_args()
    behavioural = args.behavioural or os.environ.get("ILCM_BEHAVIOURAL") == "1"
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("loop")
    logic_cosim.stage(folder)
    period = 1 / corner.fref
    target = 16 * corner.fref

    # free-running frequency at two codes with injection off, and a locked run at the preset for the slot
    free = dict(stop=FREE_NS, inj_on_ns=1e3, holds_at_ns=[], track_on_ns=1e3)
    lock = dict(stop=FIRST_HOLD_NS, inj_on_ns=INJ_ON_NS, holds_at_ns=[], track_on_ns=1e3)
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(simulate, corner, behavioural, folder, f"free{code}", code=code, **free) for code in FREE_CODES]
        slot = pool.submit(simulate, corner, behavioural, folder, "slot", code=PRESET, **lock)
        waves = [run.result()[0] for run in runs]
        slot_wave = slot.result()[0]
    freqs = [output_frequency(wave, (FREE_NS - 15) * 1e-9) for wave in waves]
    for code, freq in zip(FREE_CODES, freqs):
        print(f"free_code{code}_ghz = {freq / 1e9:.5f}")
    slope = (freqs[1] - freqs[0]) / (FREE_CODES[1] - FREE_CODES[0])
    centre = FREE_CODES[0] + (target - freqs[0]) / slope
    print(f"centre_code = {centre:.1f}")
    print(f"dac_gain_mhz_per_lsb = {slope / 1e6:.4f}")
    print(f"preset_offset_lsb = {PRESET - centre:.1f}")
    if slope >= 0 or abs(PRESET - centre) > MOST_OFFSET:
        raise SystemExit(f"the preset {PRESET} is not within {MOST_OFFSET} LSB of band {BAND}'s centre on {target / 1e9:.4f} GHz")

    lead = slot_lead(slot_wave, period)
    holds = int(round(lead * target)) % 16
    residual = (lead - holds / target + period / 2) % period - period / 2
    print(f"slot_lead_ps = {lead * 1e12:.1f}")
    print(f"holds = {holds}")
    print(f"residual_lead_ps = {residual * 1e12:.1f}")

    # whole run: holds move the divider into the right slot, then tracking
    holds_at = [FIRST_HOLD_NS + HOLD_SPACING_NS * k for k in range(holds)]
    track_on = FIRST_HOLD_NS + HOLD_SPACING_NS * holds + 10
    stop = track_on + TRACK_NS + 64 * period * 1e9
    wave, log = simulate(corner, behavioural, folder, "loop", stop=stop, holds_at_ns=holds_at, track_on_ns=track_on,
                         code=PRESET, inj_on_ns=INJ_ON_NS)

    # figures over the last 64 reference cycles
    ref_edges = crossings(wave["time"], wave["ref_in"], 0.6)
    out_edges = crossings(wave["time"], wave["clk_out"], 0.6)
    div_edges = crossings(wave["time"], wave["div_i"], 0.6)
    clock_edges = crossings(wave["time"], wave["replica_clk"], 0.6)
    window = ref_edges[-65], ref_edges[-1]
    before = clock_edges[(clock_edges > (track_on - 30) * 1e-9) & (clock_edges < track_on * 1e-9)]
    if before.size:
        print(f"lead_after_holds_ps = {phase_error(div_edges, before[-1:], period)[0] * 1e12:.1f}")
    clock_edges = clock_edges[clock_edges > track_on * 1e-9]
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
    error_ppm = frequency_error_ppm(out_edges, ref_edges, 16)
    print(f"freq_error_ppm = {abs(error_ppm):.3f}")
    print(f"freq_error_signed_ppm = {error_ppm:.3f}")
    print(f"phase_error_ps = {final * 1e12:.2f}")
    print(f"phase_spread_ps = {np.ptp(lead[inside]) * 1e12:.2f}")
    print(f"settle_ns = {(settled_at - track_on * 1e-9) * 1e9:.1f}")
    print(f"settled_before_window = {int(settled_at <= window[0])}")
    power = (average_power_mw(wave["time"], corner.vdd, -wave["i_vdd"], *window)
             + average_power_mw(wave["time"], corner.vdd_logic, -wave["i_vddl"], *window))
    print(f"power_mw = {power:.3f}")
    print(f"code_start = {PRESET}")
    print(f"code_end = {code_read(wave, window[1])}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    main()
