import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import calibration as generator  # noqa: E402

COMMIT = "a" * 40
STEP_PS = 1.5
DROP = object()

# the slow corner's chain on the provisional calibration: div_i one slot late, the zero below the low side
SLOW = {"band": 0, "code": 386, "trim": 13, "holds": 2, "slot_error": -1, "lead_ps": -5.79, "low_ps": -2.51,
        "high_ps": -6.28, "replica_trim": 12}
CORNERS = {
    "tt": {"band": 3, "code": 479, "trim": 2, "holds": 1, "slot_error": 0, "lead_ps": 1.72, "low_ps": 5.0,
           "high_ps": -1.0, "replica_trim": 2},
    "slow": SLOW,
    "fast": {"band": 7, "code": 575, "trim": 9, "holds": 15, "slot_error": 1, "lead_ps": 2.88, "low_ps": 4.1,
             "high_ps": 1.6, "replica_trim": 9},
}


def record(bench, corner, **changes):
    return dict({"bench": bench, "corner": corner, "commit": COMMIT, "modified": False,
                 "date": "2026-12-22 18:00 UTC"}, **changes)


def write_runs(run, signoff=True, corners=CORNERS, **changes):
    """run.json of locked, cycles and model at each corner, in signoff's layout or the hand runs' one.

    changes maps "bench.corner" to fields that replace the written ones."""
    for corner, case in corners.items():
        stored = {field: case[field] for field in ("band", "code", "trim", "holds")}
        common = dict(stored, calibration="benches/calibration_provisional.json", slot_error=case["slot_error"])
        records = {
            # the chain's flop zero where the replica's 1.5 ps steps put it at replica_trim
            "locked": record("locked", corner, **common, lead_ps=case["lead_ps"], static_offset_ps=4.34,
                             static_offset_signed_ps=STEP_PS * (case["replica_trim"] - case["trim"]),
                             leads_ps=[case["lead_ps"] - 200.0] * 16),
            "cycles": record("cycles", corner, **common, sides={
                "low": {"code": case["code"] - 15, "lead_ps": case["low_ps"], "angle_ps": -8.0},
                "high": {"code": case["code"] + 15, "lead_ps": case["high_ps"], "angle_ps": -12.0}}),
            "model": record("model", corner, replica_trim=case["replica_trim"], replica_error_ps=-0.49,
                            replica_error_by_trim_ps=[STEP_PS * (code - case["replica_trim"]) for code in range(16)]),
        }
        for bench, values in records.items():
            values.update(changes.get(f"{bench}.{corner}", {}))
            values = {field: value for field, value in values.items() if value is not DROP}
            folder = run / ("spec" if signoff else "") / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.json").write_text(json.dumps(values))
    return run


def table(run):
    return generator.table(run, "test run", COMMIT)


def test_secant_between_the_leads_that_bracket_zero():
    zero, extrapolated = generator.secant([(494, -1.0), (464, 5.0), (479, 1.72)])
    assert zero == pytest.approx(479 + 15 * 1.72 / 2.72)
    assert not extrapolated


def test_secant_extrapolates_from_the_pair_nearest_zero():
    zero, extrapolated = generator.secant([(371, -2.51), (386, -5.79), (401, -6.28)])
    assert zero == pytest.approx(371 - 2.51 * 15 / 3.28)
    assert extrapolated


def test_secant_takes_a_lead_of_zero_at_its_code():
    assert generator.secant([(371, 2.0), (386, 0.0), (401, -3.0)])[0] == pytest.approx(386)


@pytest.mark.parametrize("points", [
    [(371, -2.0), (386, -5.0), (401, -3.0)],
    [(371, 2.0), (386, -5.0), (401, 3.0)],
    [(371, 1.0), (386, 1.0), (401, -3.0)],
    [(371, 1.0), (371, 2.0), (401, -3.0)],
])
def test_secant_refuses_a_lead_that_turns_or_repeats_a_code(points):
    with pytest.raises(generator.CalibrationError):
        generator.secant(points)


def test_every_corner_from_signoff_layout(tmp_path):
    result = table(write_runs(tmp_path / "build/signoff/ilcm"))
    # slow's leads move by the 1.5 ps of trim 13 to 12 before the secant
    assert result["corners"]["slow"] == {"band": 0, "code": 353, "trim": 12, "holds": 1}
    assert result["corners"]["tt"] == {"band": 3, "code": 488, "trim": 2, "holds": 1}
    inputs = result["inputs"]["slow"]
    assert inputs["stored"] == {"band": 0, "code": 386, "trim": 13, "holds": 2,
                                "file": "benches/calibration_provisional.json"}
    assert inputs["leads_ps"] == {"371": -2.51, "386": -5.79, "401": -6.28}
    assert inputs["leads_at_trim_ps"] == {"371": -4.01, "386": -7.29, "401": -7.78}
    assert inputs["extrapolated"] and inputs["slot_error"] == -1
    assert inputs["runs"]["locked"] == {"commit": COMMIT, "date": "2026-12-22 18:00 UTC", "folder": "spec/locked/slow"}
    assert "test run" in result["source"] and COMMIT in result["source"]
    assert "each hold moves div_i one output period later" in result["slot"]


def test_holds_wrap_over_sixteen_slots(tmp_path):
    result = table(write_runs(tmp_path / "run", signoff=False, **{"locked.tt": {"holds": 0, "slot_error": -1},
                                                                  "cycles.tt": {"holds": 0, "slot_error": -1}}))
    assert result["corners"]["tt"]["holds"] == 15
    assert result["corners"]["fast"]["holds"] == 0


def test_main_writes_the_file_and_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "head", lambda: COMMIT)
    run = write_runs(tmp_path / "build/runs", signoff=False)
    output = tmp_path / "calibration.json"
    assert generator.main([str(run), "--name", "build/runs", "--output", str(output)]) == 0
    written = json.loads(output.read_text())
    assert written["corners"]["fast"] == {"band": 7, "code": 609, "trim": 9, "holds": 0}
    assert "build/runs" in written["source"]


def test_refusal_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(generator, "head", lambda: "b" * 40)
    run = write_runs(tmp_path / "run")
    output = tmp_path / "calibration.json"
    assert generator.main([str(run), "--output", str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("changes", [
    {"locked.slow": {"modified": True}},
    {"model.fast": {"modified": None}},
    {"cycles.tt": {"commit": "c" * 40}},
    {"locked.tt": {"date": DROP}},
    {"locked.slow": {"lead_ps": None}},
    {"locked.slow": {"lead_ps": DROP}},
    {"model.tt": {"replica_trim": DROP}},
    {"locked.slow": {"lead_ps": float("nan")}},
    {"locked.slow": {"slot_error": -1.0}},
    {"locked.slow": {"holds": 16}},
    {"cycles.slow": {"slot_error": 1}},
    {"cycles.slow": {"slot_error": -3}},
    {"cycles.slow": {"code": 390}},
    {"cycles.slow": {"sides": {"low": {"code": 371, "lead_ps": -2.51}}}},
    {"cycles.slow": {"sides": None}},
    {"model.slow": {"replica_trim": None}},
    {"model.slow": {"replica_trim": 16}},
    {"model.slow": {"replica_error_ps": "small"}},
    {"model.slow": {"replica_error_by_trim_ps": DROP}},
    {"model.slow": {"replica_error_by_trim_ps": [0.0] * 15}},
    {"model.slow": {"replica_error_by_trim_ps": [0.0] * 15 + [float("nan")]}},
    {"locked.slow": {"static_offset_signed_ps": DROP}},
])
def test_refuses_mixed_modified_or_garbled_records(tmp_path, changes):
    run = write_runs(tmp_path / "run", **changes)
    with pytest.raises(generator.CalibrationError):
        table(run)


def test_refuses_a_run_of_another_commit(tmp_path):
    run = write_runs(tmp_path / "run")
    with pytest.raises(generator.CalibrationError, match="not HEAD"):
        generator.table(run, "run", "b" * 40)


def test_refuses_a_missing_corner_or_a_garbled_file(tmp_path):
    run = write_runs(tmp_path / "missing", corners={"tt": CORNERS["tt"], "slow": SLOW})
    with pytest.raises(generator.CalibrationError, match="fast"):
        table(run)

    run = write_runs(tmp_path / "garbled")
    (run / "spec/cycles/fast/run.json").write_text("{")
    with pytest.raises(generator.CalibrationError):
        table(run)


def test_refuses_a_zero_outside_the_codes(tmp_path):
    run = write_runs(tmp_path / "run", **{"locked.tt": {"code": 10, "lead_ps": -35.0}, "cycles.tt": {"code": 10, "sides": {
        "low": {"code": 0, "lead_ps": -30.0}, "high": {"code": 20, "lead_ps": -40.0}}}})
    with pytest.raises(generator.CalibrationError, match="outside"):
        table(run)


def test_settling_run_is_printed_and_never_used(tmp_path, capsys):
    run = write_runs(tmp_path / "run")
    (run / "spec/settle/slow").mkdir(parents=True)
    (run / "spec/settle/slow/settle.json").write_text(json.dumps({"corner": "slow", "code": 366, "holds": 1}))
    (run / "spec/settle/tt").mkdir(parents=True)
    (run / "spec/settle/tt/settle.json").write_text("{")
    result = table(run)
    assert result["corners"]["slow"]["code"] == 353
    printed = capsys.readouterr().out
    assert "slow: settling run's code 366, the chain's 353, difference +13" in printed
    assert "unreadable settling run" in printed
    assert "settle" not in json.dumps(result)


def test_other_benches_in_the_folder_are_not_read(tmp_path):
    run = write_runs(tmp_path / "build/runs", signoff=False)
    (run / "crossings/divider_slow_cold").mkdir(parents=True)
    (run / "crossings/divider_slow_cold/run.json").write_text("{")
    assert table(run)["corners"]["slow"]["code"] == 353


def test_an_extrapolated_code_is_flagged(tmp_path, capsys):
    result = table(write_runs(tmp_path / "run"))
    printed = capsys.readouterr().out
    assert "slow: the leads do not bracket zero, so code 353 is extrapolated" in printed
    assert "tt: the leads do not bracket zero" not in printed
    assert result["inputs"]["slow"]["extrapolated"] and not result["inputs"]["tt"]["extrapolated"]


def test_a_lead_that_turns_back_keeps_the_stored_code(tmp_path, capsys):
    run = write_runs(tmp_path / "run", **{"cycles.fast": {"sides": {
        "low": {"code": 560, "lead_ps": 4.21}, "high": {"code": 590, "lead_ps": 3.14}}}})
    result = table(run)
    assert result["corners"]["fast"]["code"] == 575
    assert result["corners"]["fast"]["holds"] == 0
    assert "not monotonic" in result["inputs"]["fast"]["code_kept"]
    assert result["inputs"]["slow"]["code_kept"] is None
    assert "fast: the lead is not monotonic" in capsys.readouterr().out


def test_each_side_is_folded_into_its_own_slot(tmp_path):
    # fast: bench cycles folds both sides with one slot, and its upper side's div_i sits one slot late
    period = 1e12 / (16 * 306.25e6)
    run = write_runs(tmp_path / "run", **{
        "locked.fast": {"slot_error": 0, "holds": 1, "lead_ps": 4.33},
        "cycles.fast": {"slot_error": 1, "holds": 1, "sides": {
            "low": {"code": 560, "lead_ps": round(10.88 - period, 3)},
            "high": {"code": 590, "lead_ps": -1.84}}}})
    result = table(run)
    inputs = result["inputs"]["fast"]
    assert inputs["side_slot_errors"] == {"low": 0, "high": 1}
    assert inputs["leads_ps"]["560"] == pytest.approx(10.88, abs=1e-3)
    assert inputs["leads_ps"]["590"] == pytest.approx(-1.84, abs=1e-3)
    assert result["corners"]["fast"]["holds"] == 1
    # between 4.33 at 575 and -1.84 at 590
    assert result["corners"]["fast"]["code"] == 586


@pytest.mark.parametrize("zero_angle, trim, shift", [(-4.5, 0, -3.0), (-1.0, 1, -1.5), (4.6, 5, 4.5), (40.0, 15, 19.5)])
def test_trim_puts_the_chain_zero_nearest_zero_angle(tmp_path, zero_angle, trim, shift):
    # tt stored at trim 2, replica steps of 1.5 ps, leads 5.0 / 1.72 / -1.0 at 464 / 479 / 494
    run = write_runs(tmp_path / "run", **{"locked.tt": {"static_offset_signed_ps": zero_angle}})
    result = table(run)
    assert result["corners"]["tt"]["trim"] == trim
    inputs = result["inputs"]["tt"]
    assert inputs["leads_at_trim_ps"]["479"] == pytest.approx(1.72 + shift)
    assert inputs["zero_angle_at_trim_ps"] == pytest.approx(zero_angle - shift)
    assert inputs["replica_trim"] == 2
