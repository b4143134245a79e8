"""Reference phase step on the whole transistor deck, against the model's response."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.phase_step import cycle_delays, edge_delays, paired_response, step_error_pct  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.plant import Plant, stationary_angle  # noqa: E402

CELLS = ["bias", "colpitts", "capbank", "varactor_dac", "ref_buffer", "injector", "tank_buffer", "cml_div23",
         "cml_div2", "cml_to_cmos", "tspc_div4", "replica", "bb_flop", "output_buffer"]
LEVELS = ["coil_pi.sp", "oscillator.sp", "divider.sp", "core.sp"]

# Frozen codes near the centre of the lock range, from hand runs of this deck at each corner
# (python3 benches/agree.py --band B --code C) and the osc bench's band tables.
PRESETS = {
    "tt": {"band": 3, "code": 488},
    "slow": {"band": 0, "code": 388},
    "fast": {"band": 7, "code": 618},
}
TRIM = 8

# Run plan in reference cycles: the reference is delayed by STEP_S from UP and returns at DOWN,
# and the run ends SPAN cycles later.
RESET_NS = 10.0
UP = 21
SPAN = 7
DOWN = UP + SPAN
STEP_S = 25e-12
EDGE_S = 150e-12
TIME_STEP = 4e-12
WINDOW = (0.3, 0.95)

SIGNALS = ["clk_out", "ref_in", "tank_p", "tank_n"]


def preset_key(corner):
    return corner.name if corner.name in PRESETS else {"tt": "tt", "ss": "slow", "ff": "fast"}[corner.process]


def preset(corner):
    return PRESETS[preset_key(corner)]


def reference_edges(corner, cycles):
    """Start of each undelayed rising edge, the first a quarter period in."""
    period = 1 / corner.fref
    return period / 4 + np.arange(cycles) * period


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


def dac_levels(code, vdd_logic):
    """Settled ctrl levels of the varactor DAC: segments at the rails, segment 15 on the string tap."""
    levels = [0.0] * 16
    groups = {6: [14], 7: [13, 12], 8: [11, 10, 9, 8], 9: [7, 6, 5, 4, 3, 2, 1, 0]}
    for bit, lines in groups.items():
        if (code >> bit) & 1:
            for line in lines:
                levels[line] = vdd_logic
    levels[15] = vdd_logic * ((code & 63) + 0.5) / 64
    return levels


def slow_nodes(corner, band, code):
    """Initial levels of the nodes behind large resistors: varactor gates and channel, bank plates."""
    bank = "xcore.xosc.xbank"
    levels = dac_levels(code, corner.vdd_logic)
    lines = [f".ic v({bank}.channel)={corner.vdd_logic}"]
    for line, level in enumerate(levels):
        lines.append(f".ic v({bank}.gate_p{line})={level:.4f} v({bank}.gate_n{line})={level:.4f}")
    # bank units 0 to 6 switch with band bits 0, 1, 1, 2, 2, 2, 2
    for unit, bit in enumerate([0, 1, 1, 2, 2, 2, 2]):
        plate = 0.0 if (band >> bit) & 1 else corner.vdd_logic
        lines.append(f".ic v({bank}.plate_p{unit})={plate} v({bank}.plate_n{unit})={plate}")
    return "\n".join(lines)


def deck(corner, band, code, record):
    band_nets, band_ties = ngrun.ties("band", band, 3)
    code_nets, code_ties = ngrun.ties("code", code, 10)
    trim_nets, trim_ties = ngrun.ties("trim", TRIM, 4)
    spice = ngrun.ROOT / "spice"
    stop = reference_edges(corner, DOWN + SPAN + 1)[-1]
    levels = "".join(f'.include "{spice}/{name}"\n' for name in LEVELS)
    return f"""* ilcm reference phase step at {corner.name}
{ngrun.header(corner)}{ngrun.SOA_LINES}{ngrun.cells(CELLS)}{levels}.include "{ngrun.STDCELLS}"
* KLU runs this deck about 1.4 times faster than the default solver
.options itl4=50 klu

* supplies ramp in 2 ns and the run starts with uic: the deck's operating point does not converge
vdd vdd 0 pwl(0 0 2n {{vdd}})
vddl vdd_logic 0 pwl(0 0 2n {{vdd_logic}})

* reference, delayed from cycle {UP} and back from cycle {DOWN}
{reference_source(corner, ((UP, STEP_S), (DOWN, -STEP_S)))}

* frozen codes, injection on
{band_ties}
{code_ties}
{trim_ties}
xtie_en en vdd_logic gnd sg13g2_tiehi
xtie_inj_en inj_en vdd_logic gnd sg13g2_tiehi
xtie_hold hold vdd_logic gnd sg13g2_tielo
{ngrun.driven("rst", f"0 1.2 {RESET_NS}n 1.2 {RESET_NS + 0.05}n 0")}
xcore ref_in en rst {band_nets} {code_nets} {trim_nets}
+ inj_en hold clk_out clk_logic div_i div_q early tank_p tank_n vdd vdd_logic gnd core

* loads: the logic's input buffers and the output pad
xload_clk_logic load_clk_logic clk_logic vdd_logic gnd sg13g2_buf_1
xload_early load_early early vdd_logic gnd sg13g2_buf_1
xload_div_i load_div_i div_i vdd_logic gnd sg13g2_buf_1
xload_div_q load_div_q div_q vdd_logic gnd sg13g2_buf_1
cload clk_out gnd 50f

* slow nodes start at their settled levels
{slow_nodes(corner, band, code)}

.control
tran {TIME_STEP} {stop:.6e} 0 {TIME_STEP} uic
wrdata {record} v(clk_out) v(ref_in) v(tank_p) v(tank_n)
.endc
.end
"""


def simulate(corner, folder, band, code, name="agree"):
    log = ngrun.run(deck(corner, band, code, f"{name}.txt"), folder, name)
    wave = ngrun.read_columns(Path(folder) / f"{name}.txt", SIGNALS)
    return log, wave


def measured_response(corner, wave):
    """Output delay per reference cycle against the grid of the undelayed reference, from the cycle
    before the first step, and the paired response. Earlier cycles are not read: the oscillator
    is still starting."""
    period = 1 / corner.fref
    middle = reference_edges(corner, DOWN + SPAN + 1) + EDGE_S / 2
    out = crossings(wave["time"], wave["clk_out"], corner.vdd_logic / 2)
    out = out[out > middle[UP - 1]]
    delays = edge_delays(out, middle[0], period / 16)
    values = cycle_delays(out, delays, middle[UP - 1:], WINDOW)
    return values, paired_response(values, 1, 1 + SPAN, STEP_S)


def model_response(figures, corner):
    """The model's plant through the same two steps, at the characterised lock range and offset."""
    fout = 16 * corner.fref
    flat = [[0, fout + figures["offset_hz"]], [1023, fout + figures["offset_hz"]]]
    params = Parameters.corner_set(figures["model_corner"]).replace(
        fref_hz=corner.fref, i16_a=figures["i16_a"], v0_v=figures["v0_diff_v"], rp_ohm=figures["rp_ohm"],
        q=figures["q"], bands=[flat] * 8)
    plant = Plant(params, phase=stationary_angle(figures["offset_hz"], params.lock_range_hz))
    values = []
    for cycle in range(UP - 1, DOWN + SPAN):
        if cycle in (UP, DOWN):
            plant.shift_reference(STEP_S if cycle == UP else -STEP_S)
        plant.advance(0, 512, 1, 0, TRIM)
        reference = STEP_S if UP <= cycle < DOWN else 0.0
        values.append(reference - plant.theta / (2 * np.pi * fout))
    return paired_response(np.array(values), 1, 1 + SPAN, STEP_S)


def figures_from(characterised, corner, band, code):
    tank = characterised["tank"]
    injector = characterised["injector"]
    point = [p for p in characterised["points"] if p["band"] == band and p["code"] == code][0]
    rp = tank["rp_ohm"]
    i16 = injector["i16_ma"] * 1e-3
    v0_diff = 2 * tank["v0_v"]
    fout = 16 * corner.fref
    return {
        "fl_hz": fout / (2 * tank["q"]) * i16 / (v0_diff / rp),
        "offset_hz": point["f_hz"] - fout,
        "i16_a": i16, "v0_diff_v": v0_diff, "rp_ohm": rp, "q": tank["q"],
        "model_corner": preset_key(corner),
    }


def main(corner, folder, characterise):
    folder = Path(folder)
    chosen = preset(corner)
    band, code = chosen["band"], chosen["code"]
    characterised = characterise(corner, folder, parts=("tank", "injector"), points=((band, code),), workers=1)
    figures = figures_from(characterised, corner, band, code)

    log, wave = simulate(corner, folder, band, code)
    values, measured = measured_response(corner, wave)
    model = model_response(figures, corner)
    error = step_error_pct(measured, model)

    print(f"# reference delayed {STEP_S * 1e12:.0f} ps from cycle {UP} and back from cycle {DOWN}, "
          f"band {band}, code {code} (schematic); mean of both responses")
    print("# cycle, measured, model: " + " ".join(f"{k}:{m:.3f}/{n:.3f}" for k, (m, n) in enumerate(zip(measured, model))))
    print(f"step_error_pct = {error:.2f}")
    print(f"fl_mhz = {figures['fl_hz'] / 1e6:.3f}")
    print(f"offset_mhz = {figures['offset_hz'] / 1e6:.3f}")
    print(f"step_ps = {STEP_S * 1e12:.1f}")
    print(f"settled_share = {measured[-1]:.4f}")
    print(f"drift_ps = {(values[-1] - values[0]) * 1e12:.3f}")
    print(f"soa_violations = {len(ngrun.soa_violations(log))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def hand_run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int)
    parser.add_argument("--code", type=int)
    args = parser.parse_args()
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("agree")
    chosen = preset(corner)
    band = chosen["band"] if args.band is None else args.band
    code = chosen["code"] if args.code is None else args.code
    log, wave = simulate(corner, folder, band, code, name=f"deck_b{band}_c{code}")
    try:
        values, measured = measured_response(corner, wave)
    except MeasureError as error:
        raise SystemExit(f"no response: {error}")
    print("# output delay a cycle, ps: " + " ".join(f"{v * 1e12:.2f}" for v in values))
    print("# normalised from the cycle before the step: " + " ".join(f"{m:.3f}" for m in measured))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    hand_run()
