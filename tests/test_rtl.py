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


# ilcm_logic and its blocks
RTL = ROOT / "rtl"
LOGIC_SOURCES = [RTL / name for name in ("track_filter.sv", "freq_counter.sv", "band_search.sv", "lock_detect.sv",
                                         "ref_monitor.sv", "registers.sv", "sequencer.sv", "ilcm_logic.sv")]
CLOCK_NS = 12.8
WINDOW_NS = 64 * CLOCK_NS


def build(folder, top, sources):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    program = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return program


def figures(program, *plusargs):
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    return build(tmp_path_factory.mktemp("freq_counter"), "freq_counter_tb",
                 [ROOT / "tests/rtl/freq_counter_tb.sv", RTL / "freq_counter.sv"])


def counts(program, period_ps, offset_ps, *extra):
    out = figures(program, f"+period_ps={period_ps}", f"+offset_ps={offset_ps}", *extra)
    found = [int(value) for value in re.findall(r"(?m)^count = (\d+)$", out)]
    assert found, out
    return found


@pytest.mark.parametrize("cycles", [1024, 1030, 1017])
def test_counter_known_frequency(counter, cycles):
    """A divided output of known period gives 4 x (window / period) 1.25 GHz cycles, within the fraction."""
    period_ps = 4 * WINDOW_NS * 1000 / cycles
    found = counts(counter, f"{period_ps:.4f}", "0.3")
    assert all(abs(value - cycles) <= 1 for value in found), found
    if cycles == 1024:
        assert found == [1024] * len(found)


def test_counter_long_window(counter):
    assert counts(counter, "3200", "0.5", "+long", "+counts=1") == [16384]


def test_counter_refine_window(counter):
    assert counts(counter, "3200", "0.5", "+refine", "+counts=2") == [2048, 2048]


# div_i's rising edge, then div_q's, a picosecond either side of the sampling edge
@pytest.mark.parametrize("offset_ps", ["-0.001", "0.001", "-800.001", "-799.999"],
                         ids=["i-before", "i-after", "q-before", "q-after"])
def test_counter_fraction_boundary(counter, offset_ps):
    assert counts(counter, "3200", offset_ps, "+counts=2") == [1024, 1024]


def test_counter_needs_its_inputs(counter):
    done = subprocess.run(["vvp", "-n", str(counter)], capture_output=True, text=True, timeout=60)
    assert "FAIL" in done.stdout and "count =" not in done.stdout


@pytest.fixture(scope="module")
def monitor(tmp_path_factory):
    return build(tmp_path_factory.mktemp("monitor"), "monitor_tb",
                 [ROOT / "tests/rtl/monitor_tb.sv", ROOT / "tests/rtl/plant.sv", *LOGIC_SOURCES])


def parsed(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-\d.]+)$", out)}


def test_reference_stop_clears_locked(monitor):
    found = parsed(figures(monitor, "+stop"))
    assert found["cycles_to_unlock"] <= 16, found
    assert found["locked_after"] == 0 and found["inj_en_after"] == 0 and found["lock_lost_after"] == 1, found
    # reference back: the sequencer goes to fine acquisition (state 3)
    assert found["state_after_return"] == 3, found


def test_reference_running_keeps_lock(monitor):
    found = parsed(figures(monitor))
    assert found["locked_after"] == 1 and found["lock_lost_after"] == 0, found


def test_logic_synthesises_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    script = (f"read_slang {' '.join(map(str, LOGIC_SOURCES))} --top ilcm_logic; synth -top ilcm_logic; "
              "select -assert-none t:$dlatch t:$_DLATCH_* t:$_SR_*; stat")
    done = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    assert re.search(r"Build succeeded: 0 errors", done.stdout), done.stdout[-3000:]


def test_illegal_state_returns_to_reset(monitor):
    found = parsed(figures(monitor, "+illegal"))
    assert found["state_after_illegal"] == 0 and found["inj_en_after"] == 0, found
