"""Build the harness around rtl/ with Icarus and run a cocotb module of cases in it."""

import json
import os
import resource
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SEED = 1


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def simulate(test_module, folder, environment=None):
    """Run every case of test_module; returns the result records the cases wrote."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"{tool} is not on PATH")
    from cocotb_tools.runner import get_runner

    sources = [HERE / "harness.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    results = folder / f"{test_module}.jsonl"
    results.unlink(missing_ok=True)
    build = folder / "sim_build"
    log = folder / f"{test_module}.log"

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="logic_harness", build_dir=build, always=True,
                     build_args=["-Wall"], log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise SystemExit(f"Icarus could not build the harness around rtl/ ({error}); see {folder / 'build.log'}")

    # LOGIC_FILTER, a regular expression on test names, runs some cases while designing
    extra = {"LOGIC_RESULTS": str(results), **(environment or {})}
    try:
        runner.test(test_module=test_module, hdl_toplevel="logic_harness", build_dir=build, test_dir=HERE,
                    seed=SEED, extra_env=extra, test_filter=os.environ.get("LOGIC_FILTER"),
                    results_xml=str(folder / f"{test_module}.xml"), log_file=log)
    except (Exception, SystemExit) as error:
        raise SystemExit(f"the cocotb run of {test_module} stopped ({error}); see {log}")

    if not results.is_file():
        raise SystemExit(f"the cocotb run of {test_module} wrote no results; see {log}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if not records:
        raise SystemExit(f"the cocotb run of {test_module} made no checks; see {log}")
    return records


def summarise(records):
    """Failures outside the listed misses, the listed misses, cases, and the lines behind them."""
    cases = []
    done = set()
    failures, listed = [], []
    for record in records:
        if record["case"] not in cases:
            cases.append(record["case"])
        if record.get("done"):
            done.add(record["case"])
        elif record.get("begin"):
            continue
        elif not record["passed"]:
            (listed if "listed" in record else failures).append(record)
    for name in cases:
        if name not in done:
            failures.append({"case": name, "check": "case ran to its end", "passed": False,
                             "detail": "stopped by an error, see the log"})
    return failures, listed, cases


def report(records, cpu_minutes):
    failures, listed, cases = summarise(records)
    for record in failures:
        print(f"# FAIL {record['case']}: {record['check']} ({record['detail']})")
    for reason in dict.fromkeys(record["listed"] for record in listed):
        print(f"# listed misses: {reason}")
        for record in listed:
            if record["listed"] == reason:
                print(f"#   {record['case']}: {record['check']} ({record['detail']})")
    for record in records:
        if "listed_but_passed" in record:
            print(f"# listed miss passes now, take it off the list: {record['case']}: {record['check']}")
    checks = sum(1 for record in records if "check" in record)
    print(f"# {checks} checks in {len(cases)} cases, {cpu_minutes:.2f} CPU minutes")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {len(cases)}")
    sys.stdout.flush()
