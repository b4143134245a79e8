import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/track_filter.sv", ROOT / "tests/rtl/track_filter_tb.sv"]

# the filter's default L and the loop latencies it is run at
FILTER_LATENCY = 5
LOOP_LATENCIES = [3, FILTER_LATENCY, FILTER_LATENCY + 1]

CASES = [
    ("reset", None),
    ("approach", -6),
    ("approach", -3),
    ("approach", 3),
    ("approach", 6),
    ("far", None),
    ("slow", None),
    ("runs", None),
    ("beat", None),
]

# Listed miss. A loop one cycle slower than L overshoots by a step each way and
# dithers in runs of about 3L equal decisions, as a beat near 40 MHz does, so the
# gear rule cannot pass it without passing the beat. The fix is an L no smaller
# than the loop's latency.
SLOW_LOOP = "loop latency L + 1: runs of 3L decisions, under 64 / (2L) sign changes, so no gear change"
SLOW_LOOP_CHECKS = ("gear change within 2 us", "slow gear holds the target")


class ListedMiss(Exception):
    pass


def compile_bench(folder, loop_latency):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    program = folder / f"track_filter_tb_{loop_latency}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptrack_filter_tb.LOOP_LATENCY={loop_latency}",
                            f"-Ptrack_filter_tb.FILTER_LATENCY={FILTER_LATENCY}",
                            "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return program


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("track_filter")
    return {latency: compile_bench(folder, latency) for latency in LOOP_LATENCIES}


def run_bench(program, *plusargs):
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, timeout=600)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    return done, summary


def cases():
    listed = pytest.mark.xfail(reason=SLOW_LOOP, raises=ListedMiss, strict=True)
    params = []
    for latency in LOOP_LATENCIES:
        for name, start in CASES:
            label = f"latency{latency}-{name}" + ("" if start is None else f"{start:+d}")
            marks = [listed] if latency > FILTER_LATENCY and name == "approach" else []
            params.append(pytest.param(latency, name, start, marks=marks, id=label))
    return params


@pytest.mark.parametrize("latency, name, start", cases())
def test_track_filter(benches, latency, name, start):
    plusargs = [f"+case={name}"] + ([] if start is None else [f"+start={start}"])
    done, summary = run_bench(benches[latency], *plusargs)
    assert summary, done.stdout + done.stderr

    # only the listed checks may fail in a listed case
    failures = re.findall(r"(?m)^FAIL: (.*)$", done.stdout)
    if latency > FILTER_LATENCY and failures and all(f.startswith(SLOW_LOOP_CHECKS) for f in failures):
        raise ListedMiss("\n".join(failures))

    assert done.returncode == 0 and int(summary.group(2)) == 0, done.stdout + done.stderr
    assert int(summary.group(1)) > 0


@pytest.mark.parametrize("plusargs", [[], ["+case=nokit"]], ids=["missing", "unknown"])
def test_track_filter_needs_a_known_case(benches, plusargs):
    done, summary = run_bench(benches[FILTER_LATENCY], *plusargs)
    assert done.returncode != 0
    assert summary and int(summary.group(2)) > 0, done.stdout + done.stderr
