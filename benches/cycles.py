"""Ten reference cycles on transistors alone, started in lock, at a code on each side of the stored centre."""

import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import locked, ngrun  # noqa: E402
from measure.edges import crossings, phase_error  # noqa: E402
from measure.injection import angle_drift, fold_lead, trough_offsets, wrong_decisions  # noqa: E402

CYCLES = 10
RATIO = 16

# codes 15 LSB (about 4.5 MHz) either side of the stored code
SIDE_LSB = 15


def deck(corner, straps, start, code, stop_ns, start_ns, record, saved):
    code_nets, code_ties = ngrun.ties("code", code, 10)
    return (f"* ilcm chain at {corner.name}, code {code}, no logic\n"
            + locked.chain(corner, straps, code_ties, code_nets, start=start)
            + locked.control(stop_ns, saved, record, start_ns))


def run(corner, folder, straps, start, code, name):
    """One run at a fixed code: output count, injection angles and flop decisions over the ten cycles."""
    period = 1 / corner.fref
    sinks = locked.sink_vectors(locked.injector_sinks())
    names = ["clk_out", "ref_in", "tank_p", "div_i", "replica_clk", "early"]
    saved = ["v(clk_out)", "v(ref_in)", "v(tank_p)", "v(div_i)", "v(xcore.replica_clk)", "v(early)"]
    for side in ("tank_p", "tank_n"):
        for k, vector in enumerate(sinks[side]):
            names.append(f"sink_{side}_{k}")
            saved.append(vector)
    window = locked.timeline(corner, straps["holds"], start)[-1]
    stop_ns = (window + (CYCLES + 0.6) * period) * 1e9
    start_ns = (window - 0.5 * period) * 1e9
    log = ngrun.run_guided(deck(corner, straps, start, code, stop_ns, start_ns, f"{name}.txt", saved), folder, name)
    wave = ngrun.read_columns(Path(folder) / f"{name}.txt", names)
    return dict(analyse(corner, wave, names, name), soa=ngrun.soa_violations(locked.transient_log(log)))


def analyse(corner, wave, names, name):
    period = 1 / corner.fref
    time = wave["time"]
    half = corner.vdd_logic / 2

    # the last ten whole reference cycles
    ref_edges = crossings(time, wave["ref_in"], half)
    if ref_edges.size < CYCLES + 1:
        raise SystemExit(f"{name}: {ref_edges.size} reference edges, {CYCLES + 1} needed")
    edges = ref_edges[-CYCLES - 1:]
    out_edges = crossings(time, wave["clk_out"], half)
    count = int(np.count_nonzero((out_edges >= edges[0]) & (out_edges < edges[-1])))

    sink_p = sum(wave[key] for key in names if key.startswith("sink_tank_p"))
    sink_n = sum(wave[key] for key in names if key.startswith("sink_tank_n"))
    offsets = trough_offsets(time, sink_p, sink_n, wave["tank_p"], corner.fref, edges[1:], RATIO)

    # each flop decision read half a reference period after its clock, against the angle of its cycle
    clocks = crossings(time, wave["replica_clk"], half)
    clocks = clocks[(clocks >= edges[0]) & (clocks < edges[-1])]
    if clocks.size == 0:
        raise SystemExit(f"{name}: no flop clock edge in the ten cycles")
    decisions = []
    for clock in clocks:
        level = float(np.interp(clock + period / 2, time, wave["early"]))
        if abs(level - half) < 0.4 * half:
            raise SystemExit(f"{name}: early sits at {level:.2f} V after the clock at {clock * 1e9:.2f} ns")
        cycle = int(np.searchsorted(edges, clock, side="right")) - 1
        decisions.append((int(level > half), float(offsets[min(cycle, CYCLES - 1)])))
    lead = phase_error(crossings(time, wave["div_i"], half), clocks, period)
    return {"count": count, "offsets": offsets, "decisions": decisions, "lead": lead, "drift": angle_drift(offsets)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="one run at this code instead of the two sides")
    args = parser.parse_args()
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("cycles")
    (folder / "run.json").unlink(missing_ok=True)
    record = ngrun.run_record("cycles", corner)
    straps = locked.setting(corner)

    centre = straps["code"]
    start = locked.start_of(corner, straps, folder)
    codes = {"probe": args.code} if args.code is not None else {"low": centre - SIDE_LSB, "high": centre + SIDE_LSB}
    results = {side: run(corner, folder, straps, start, code, f"code{code}") for side, code in codes.items()}

    # one slot for every side, so the sides' leads stay comparable
    output_period = 1 / (RATIO * corner.fref)
    slot = fold_lead(np.concatenate([result["lead"] for result in results.values()]), output_period)[1]

    worst_count, sign_errors, decisions, violations = 0, 0, 0, set()
    angles, drifts, leads = {}, [], {}
    for side, code in codes.items():
        result = results[side]
        lead = fold_lead(result["lead"], output_period, slot)[0]
        leads[side] = lead.mean() * 1e12
        error = result["count"] - CYCLES * RATIO
        if abs(error) > abs(worst_count):
            worst_count = error
        early, cycle_angles = zip(*result["decisions"])
        sign_errors += wrong_decisions(early, cycle_angles)
        decisions += len(early)
        violations.update(result["soa"])
        offsets = result["offsets"] * 1e12
        angles[side] = offsets.mean()
        drifts.append(result["drift"] * 1e12)
        print(f"# code {code}: {result['count']} output cycles, angle by cycle "
              f"{' '.join(f'{value:+.2f}' for value in offsets)} ps, decisions {list(early)}, "
              f"flop clock lead {np.round(result['lead'] * 1e12, 1).tolist()} ps")
        print(f"angle_{side}_ps = {offsets.mean():.2f}")
        print(f"angle_drift_{side}_ps = {result['drift'] * 1e12:.2f}")
        print(f"lead_{side}_ps = {lead.mean() * 1e12:.2f}")
        print(f"lead_{side}_unfolded_ps = {result['lead'].mean() * 1e12:.2f}")
        print(f"count_{side} = {result['count']}")

    print(f"# band {straps['band']}, trim {straps['trim']}, holds {straps['holds']}, centre code {centre} "
          "(stored calibration)")
    print(f"slot_error = {slot}")
    print(f"count_error = {abs(worst_count)}")
    print(f"count_error_signed = {worst_count}")
    print(f"sign_errors = {sign_errors}")
    print(f"decisions = {decisions}")
    print(f"angle_drift_ps = {max(abs(value) for value in drifts):.2f}")
    if "low" in angles:
        print(f"angle_per_code_ps = {(angles['high'] - angles['low']) / (2 * SIDE_LSB):.3f}")
    print(f"soa_violations = {len(violations)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")

    sides = {side: {"code": code, "lead_ps": round(leads[side], 3), "angle_ps": round(angles[side], 3),
                    "leads_ps": [round(value * 1e12, 3) for value in results[side]["lead"]]}
             for side, code in codes.items()}
    summary = locked.run_summary(corner, record, straps, {"slot_error": slot, "sides": sides})
    (folder / "run.json").write_text(json.dumps(summary, indent=1) + "\n")


if __name__ == "__main__":
    main()
