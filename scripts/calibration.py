"""Write benches/calibration.json from a named run of benches locked, cycles and model at tt, slow and fast."""

import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from run_records import CORNERS, generate, one_a_corner  # noqa: E402

sys.path.insert(0, str(ROOT))
from benches.ngrun import CORNERS as BENCH_CORNERS  # noqa: E402

OUTPUT = ROOT / "benches/calibration.json"
FIELDS = ("band", "code", "trim", "holds")
BENCHES = ("locked", "cycles", "model")
RECORD = ("bench", "corner", "commit", "modified", "date")
SIDES = ("low", "high")
SLOTS = 16
TRIMS = 16
CODES = 1024

SLOT = ("holds counts the holds from the defined start of the whole-chain benches: div_i rises the divider delay "
        "after the tank_p trough one output period before the trough nearest the injected pulse centre (slot -1), "
        "and each hold moves div_i one output period later")


class CalibrationError(RuntimeError):
    pass


def records(run):
    """Each bench's run.json at each corner, one a bench and corner.

    A signoff run keeps them in spec/BENCH/CORNER, the hand runs in BENCH/CORNER."""
    found = {}
    for bench in BENCHES:
        folders = [folder for folder in (Path(run) / "spec" / bench, Path(run) / bench) if folder.is_dir()]
        if not folders:
            raise CalibrationError(f"{run} has no runs of bench {bench}")
        corner_of = (lambda record, bench=bench: record.get("corner") if record.get("bench") == bench else None)
        found[bench] = one_a_corner(folders[0], "run.json", corner_of, CalibrationError)
    return found


def head():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise CalibrationError("git cannot name HEAD")
    return done.stdout.strip()


def same_tree(found, commit):
    """Every record from one commit, HEAD, on an unmodified tree."""
    for corners in found.values():
        for path, record in corners.values():
            missing = [field for field in RECORD if field not in record]
            if missing:
                raise CalibrationError(f"{path}: no {', '.join(missing)}")
            if record["modified"] is not False:
                raise CalibrationError(f"{path}: the run was made on a modified tree")
    commits = {record["commit"] for corners in found.values() for _, record in corners.values()}
    if len(commits) > 1:
        raise CalibrationError(f"the records come from several commits: {', '.join(sorted(map(str, commits)))}")
    if commits != {commit}:
        raise CalibrationError(f"the records come from commit {commits.pop()}, not HEAD ({commit})")


def whole(path, record, field, low=None, high=None):
    value = record.get(field)
    if not isinstance(value, int) or isinstance(value, bool):
        raise CalibrationError(f"{path}: {field} is not a whole number")
    if (low is not None and value < low) or (high is not None and value > high):
        raise CalibrationError(f"{path}: {field} {value} is outside {low} to {high}")
    return value


def number(path, record, field):
    value = record.get(field)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise CalibrationError(f"{path}: {field} is not a finite number")
    return float(value)


def secant(points):
    """Code at which the folded lead crosses zero, and whether the line had to be extrapolated.

    points are (code, lead). The line runs through the neighbouring pair whose leads bracket zero,
    or else through the pair nearest zero. A lead that turns back between the points is refused,
    because a line through it would not say where the zero lies."""
    points = sorted(points)
    codes = [code for code, _ in points]
    if len(set(codes)) != len(codes):
        raise CalibrationError(f"the leads are not at distinct codes: {codes}")
    slopes = [(right[1] - left[1]) / (right[0] - left[0]) for left, right in zip(points, points[1:])]
    if any(slope == 0 for slope in slopes) or len({slope > 0 for slope in slopes}) > 1:
        raise CalibrationError(f"the lead is not monotonic in code: {points}")

    pairs = list(zip(points, points[1:]))
    bracketing = [pair for pair in pairs if pair[0][1] * pair[1][1] <= 0]
    pair = bracketing[0] if bracketing else min(pairs, key=lambda pair: abs(pair[0][1]) + abs(pair[1][1]))
    (left, left_lead), (right, right_lead) = pair
    return left - left_lead * (right - left) / (right_lead - left_lead), not bracketing


def model_errors(path, record):
    """bench model's replica error at every trim code, ps."""
    errors = record.get("replica_error_by_trim_ps")
    if not isinstance(errors, list) or len(errors) != TRIMS:
        raise CalibrationError(f"{path}: replica_error_by_trim_ps is not {TRIMS} numbers")
    return [number(path, {"error": error}, "error") for error in errors]


def corner_calibration(run, locked, cycles, model):
    """One corner's band, code, trim and holds, and the inputs they came from.

    Each bench's argument is (path, record) of its run.json at the corner."""
    (locked_path, centre), (cycles_path, sides), (model_path, replica) = locked, cycles, model
    stored = {field: whole(locked_path, centre, field) for field in FIELDS}
    whole(locked_path, centre, "holds", 0, SLOTS - 1)
    for field in FIELDS:
        if whole(cycles_path, sides, field) != stored[field]:
            raise CalibrationError(f"{cycles_path}: {field} {sides[field]} is not the {stored[field]} "
                                   "that bench locked ran on")
    slot = whole(locked_path, centre, "slot_error")

    # Each side of bench cycles starts at its own code, so its divider can settle a slot away from
    # bench locked's. Its lead is taken in the slot nearest the flop's zero; the holds come from
    # bench locked alone, and a side more than one slot away is refused.
    if centre.get("corner") not in BENCH_CORNERS:
        raise CalibrationError(f"{locked_path}: corner {centre.get('corner')!r} is not one of the benches' corners")
    period_ps = 1e12 / (16 * BENCH_CORNERS[centre["corner"]].fref)
    common = whole(cycles_path, sides, "slot_error")
    points = [(stored["code"], number(locked_path, centre, "lead_ps"))]
    side_slots = {}
    for side in SIDES:
        entry = sides.get("sides", {}).get(side) if isinstance(sides.get("sides"), dict) else None
        if not isinstance(entry, dict):
            raise CalibrationError(f"{cycles_path}: no {side} side")
        unfolded = number(cycles_path, entry, "lead_ps") + common * period_ps
        own = math.floor(unfolded / period_ps + 0.5)
        if abs(own - slot) > 1:
            raise CalibrationError(f"{cycles_path}: the {side} side's div_i lies {own} slots off, "
                                   f"bench locked's {slot}")
        side_slots[side] = own
        points.append((whole(cycles_path, entry, "code"), round(unfolded - own * period_ps, 3)))
    # The trim puts the chain's flop zero nearest zero angle, as a cold start's centring does, and
    # every lead moves by the replica's change from the trim the runs were made at.
    errors = model_errors(model_path, replica)
    zero_angle = number(locked_path, centre, "static_offset_signed_ps")
    moved = [zero_angle - (error - errors[stored["trim"]]) for error in errors]
    trim = min(range(TRIMS), key=lambda code: abs(moved[code]))
    shift = errors[trim] - errors[stored["trim"]]
    measured = list(points)
    points = [(at, round(lead + shift, 3)) for at, lead in measured]

    # where the DAC barely tunes the lead can turn back by a fraction of a ps between the codes; the
    # stored code is then kept and marked, and the corner's lead row judges it
    try:
        zero, extrapolated = secant(points)
        kept = None
    except CalibrationError as error:
        if "not monotonic" not in str(error):
            raise
        zero, extrapolated, kept = float(stored["code"]), False, str(error)
    code = int(math.floor(zero + 0.5))
    if not 0 <= code < CODES:
        raise CalibrationError(f"{locked_path.parent}: the lead's zero lies at code {zero:.1f}, outside the band's "
                               f"codes 0 to {CODES - 1}")

    replica_trim = whole(model_path, replica, "replica_trim", 0, TRIMS - 1)
    entry = {"band": stored["band"], "code": code, "trim": trim, "holds": (stored["holds"] + slot) % SLOTS}
    inputs = {
        "stored": dict(stored, file=centre.get("calibration")),
        "slot_error": slot,
        "side_slot_errors": side_slots,
        "leads_ps": {str(at): lead for at, lead in sorted(measured)},
        "leads_at_trim_ps": {str(at): lead for at, lead in sorted(points)},
        "zero_angle_ps": zero_angle,
        "zero_angle_at_trim_ps": round(moved[trim], 3),
        "replica_trim": replica_trim,
        "zero_code": round(zero, 2),
        "extrapolated": extrapolated,
        "code_kept": kept,
        "static_offset_ps": number(locked_path, centre, "static_offset_ps"),
        "replica_error_ps": number(model_path, replica, "replica_error_ps"),
        "runs": {bench: {"commit": record["commit"], "date": record["date"],
                         "folder": str(path.parent.relative_to(run))}
                 for bench, (path, record) in zip(BENCHES, (locked, cycles, model))},
    }
    return entry, inputs


def settling_codes(run, corners):
    """Print bench settle's codes against the chain's, where its runs share the folder; they are not used."""
    for path in sorted(Path(run).rglob("settle.json")):
        try:
            summary = json.loads(path.read_text())
            corner, code = summary["corner"], summary["code"]
        except (OSError, ValueError, TypeError, KeyError) as error:
            print(f"# {path}: unreadable settling run ({error}), left aside")
            continue
        if corner in corners and isinstance(code, int):
            chain = corners[corner]["code"]
            print(f"# {corner}: settling run's code {code}, the chain's {chain}, difference {code - chain:+d}")


def table(run, name, commit=None):
    """The calibration file's contents from the run folder; any refusal writes nothing."""
    found = records(run)
    commit = commit or head()
    same_tree(found, commit)
    corners, inputs = {}, {}
    for corner in CORNERS:
        corners[corner], inputs[corner] = corner_calibration(run, *(found[bench][corner] for bench in BENCHES))
        if inputs[corner]["extrapolated"]:
            print(f"# {corner}: the leads do not bracket zero, so code {corners[corner]['code']} is extrapolated; "
                  "run the chain again at it before the file is committed")
        if inputs[corner]["code_kept"]:
            print(f"# {corner}: {inputs[corner]['code_kept']}, so the stored code {corners[corner]['code']} is kept")
        if inputs[corner]["stored"]["trim"] != corners[corner]["trim"]:
            print(f"# {corner}: trim {corners[corner]['trim']}, the leads were taken at trim "
                  f"{inputs[corner]['stored']['trim']} and moved by bench model's replica errors")
    settling_codes(run, corners)
    return {
        "source": f"generated by scripts/calibration.py from the runs of benches locked, cycles and model in {name}, "
                  f"commit {commit}; do not edit",
        "slot": SLOT,
        "corners": corners,
        "inputs": inputs,
    }


def main(argv=None):
    return generate(argv, __doc__, ROOT / "build/runs", OUTPUT, table, CalibrationError)


if __name__ == "__main__":
    sys.exit(main())
