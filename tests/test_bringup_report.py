"""The failure count that the bring-up and logic benches print from their case records."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches/logic"))
import simulate  # noqa: E402


def case(name, *checks, done=True):
    records = [{"case": name, "begin": True}]
    for check, passed, *listed in checks:
        record = {"case": name, "check": check, "passed": passed, "detail": ""}
        if listed:
            record["listed"] = listed[0]
        records.append(record)
    if done:
        records.append({"case": name, "done": True})
    return records


def test_failures_leave_out_listed_misses():
    records = case("a", ("locks", True), ("centred", False)) + \
        case("b", ("locks", False, "known reason"), ("centred", False, "known reason"))
    failures, listed, cases = simulate.summarise(records)
    assert [(record["case"], record["check"]) for record in failures] == [("a", "centred")]
    assert len(listed) == 2
    assert cases == ["a", "b"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_case_that_stops_early_fails_even_without_a_check(order):
    parts = {"a": case("a", ("locks", True)), "b": case("b", done=False)}
    failures, listed, cases = simulate.summarise(parts[order[0]] + parts[order[1]])
    assert [(record["case"], record["check"]) for record in failures] == [("b", "case ran to its end")]
    assert listed == [] and sorted(cases) == ["a", "b"]


def test_report_prints_the_three_figures(capsys):
    simulate.report(case("a", ("locks", False), ("centred", False, "known")), 0.5)
    figures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert figures == ["failures = 1", "listed_misses = 1", "cases = 1"]


def test_garbled_records_raise():
    with pytest.raises(KeyError):
        simulate.summarise([{"check": "locks", "passed": True}])
