"""Reference phase step on the whole transistor deck, against the model's plant."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import calibration, locked, ngrun  # noqa: E402
from benches.locked import EDGE_S, reference_source  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402
from measure.phase_step import cycle_delays, edge_delays, paired_response, step_error_pct  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.plant import Plant, stationary_angle  # noqa: E402

# Run plan in reference cycles: the reference is delayed by STEP_S from UP and returns at DOWN,
# and the run ends SPAN cycles later. The chain starts as in bench locked, so it is in lock
# well before UP.
UP = 7
SPAN = 7
DOWN = UP + SPAN
STEP_S = 25e-12
WINDOW = (0.3, 0.95)

SIGNALS = ["clk_out", "ref_in", "tank_p", "tank_n"]


def preset_key(corner):
    return calibration.corner_key(corner)


def reference_edges(corner, cycles, start):
    """Start of each undelayed rising edge, the first at start."""
    return start + np.arange(cycles) / corner.fref


def deck(corner, straps, start, record):
    code_nets, code_ties = ngrun.ties("code", straps["code"], 10)
    stop = reference_edges(corner, DOWN + SPAN + 1, start)[-1]
    steps = reference_source(corner, ((UP, STEP_S), (DOWN, -STEP_S)), start)
    # No holds: only clk_out is read, and a second stored hold would still be switching inside the response.
    unheld = dict(straps, holds=0)
    return (f"* ilcm reference phase step at {corner.name}, delayed from cycle {UP} and back from cycle {DOWN}\n"
            + locked.chain(corner, unheld, code_ties, code_nets, steps, start)
            + locked.control(stop * 1e9, [f"v({name})" for name in SIGNALS], record))


def simulate(corner, folder, straps, name="agree"):
    start = locked.start_of(corner, straps, folder)
    log = ngrun.run_guided(deck(corner, straps, start, f"{name}.txt"), folder, name)
    locked.transient_log(log)
    wave = ngrun.read_columns(Path(folder) / f"{name}.txt", SIGNALS)
    return log, wave, start


def measured_response(corner, wave, start):
    """Output delay per reference cycle against the grid of the undelayed reference, from the cycle
    before the first step, and the paired response. Earlier cycles are not read: the chain is
    still settling from its start."""
    period = 1 / corner.fref
    middle = reference_edges(corner, DOWN + SPAN + 1, start) + EDGE_S / 2
    out = crossings(wave["time"], wave["clk_out"], corner.vdd_logic / 2)
    out = out[out > middle[UP - 1]]
    delays = edge_delays(out, middle[0], period / 16)
    values = cycle_delays(out, delays, middle[UP - 1:], WINDOW)
    return values, paired_response(values, 1, 1 + SPAN, STEP_S)


def model_response(figures, corner, trim):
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
        plant.advance(0, 512, 1, 0, trim)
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
    straps = locked.setting(corner)
    band, code = straps["band"], straps["code"]
    characterised = characterise(corner, folder, parts=("tank", "injector"), points=((band, code),), workers=1)
    figures = figures_from(characterised, corner, band, code)

    log, wave, start = simulate(corner, folder, straps)
    values, measured = measured_response(corner, wave, start)
    model = model_response(figures, corner, straps["trim"])
    error = step_error_pct(measured, model)

    print(f"# reference delayed {STEP_S * 1e12:.0f} ps from cycle {UP} and back from cycle {DOWN}, "
          f"band {band}, code {code}, trim {straps['trim']} (stored calibration, schematic); mean of both responses")
    print("# cycle, measured, model: " + " ".join(f"{k}:{m:.3f}/{n:.3f}" for k, (m, n) in enumerate(zip(measured, model))))
    print(f"step_error_pct = {error:.2f}")
    print(f"fl_mhz = {figures['fl_hz'] / 1e6:.3f}")
    print(f"offset_mhz = {figures['offset_hz'] / 1e6:.3f}")
    print(f"step_ps = {STEP_S * 1e12:.1f}")
    print(f"settled_share = {measured[-1]:.4f}")
    print(f"drift_ps = {(values[-1] - values[0]) * 1e12:.3f}")
    print(f"soa_violations = {len(ngrun.soa_violations(locked.transient_log(log)))}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def hand_run():
    """The deck alone at the stored calibration, without the model's side."""
    argparse.ArgumentParser(description=hand_run.__doc__).parse_args()
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("agree")
    log, wave, start = simulate(corner, folder, locked.setting(corner))
    try:
        values, measured = measured_response(corner, wave, start)
    except MeasureError as error:
        raise SystemExit(f"no response: {error}")
    print("# output delay a cycle, ps: " + " ".join(f"{v * 1e12:.2f}" for v in values))
    print("# normalised from the cycle before the step: " + " ".join(f"{m:.3f}" for m in measured))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    hand_run()
