"""Shortest bench of each block at the crossing corners, one run after another, and a table of the results."""

import argparse
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/runs/crossings"
CORNERS = ["slow_cold", "fast_hot_low", "passives_slow", "passives_fast"]


class Bench:
    def __init__(self, script, blocks, cells, shown, sources=()):
        self.script = script
        self.blocks = blocks
        self.shown = shown
        self.sources = [f"benches/{script}", "benches/ngrun.py", "measure", *sources]
        self.sources += [f"xschem/{cell}.sch" for cell in cells]


DIVIDER_CELLS = ["bias", "tank_buffer", "cml_div23", "cml_div2", "cml_to_cmos", "tspc_div4"]

# cheap benches first, osc and the two cells still being redesigned last
BENCHES = {
    "divider": Bench("divider.py", "divider chain", DIVIDER_CELLS,
                     ["fin_ghz", "div_ok", "div_period_error_ps", "delay_ps", "hbt_vce_min", "hbt_vce_max",
                      "hbt_vbc_max", "sense_p_vbe_min", "i_vdd_ma", "soa_violations"], ["spice/divider.sp"]),
    "hold": Bench("hold.py", "cml_div23 (hold)", ["bias", "tank_buffer", "cml_div23"],
                  [f"position{k}_{name}" for k in range(8) for name in ("shift_ps", "fall_shift_ps")]
                  + ["swallowed", "worst_error_ps", "hold_ok"], ["benches/divider.py"]),
    "dac": Bench("dac.py", "varactor_dac", ["varactor_dac", "capbank"],
                 ["dac_settle_ns", "dac_gate_settle_ns", "dac_lsb_mv_mean", "dac_lsb_mv_max", "dac_reversals",
                  "string_current_ua", "dac_mos_peak_v", "soa_violations"]),
    "output_buffer": Bench("output_buffer.py", "output_buffer", ["bias", "output_buffer"],
                           ["frequency_ghz", "swing_v", "high_v", "low_v", "duty_pct", "rise_ps", "fall_ps",
                            "power_mw", "mos_peak_v", "hbt_peak_v", "soa_violations"]),
    "flop": Bench("flop_local.py", "bb_flop", ["bb_flop"], ["offset_ps", "soa_violations"]),
    "osc": Bench("osc.py", "bias, colpitts, capbank, tank_buffer",
                 ["bias", "colpitts", "capbank", "varactor_dac", "tank_buffer", "output_buffer", "injector"],
                 ["low_ghz", "high_ghz", "overlap_pct", "span_step_ratio_min", "collector_dc_mv", "startup_ns",
                  "swing_v", "dac_gain_mhz_per_lsb", "osc_current_ma", "soa_violations"],
                 ["spice/oscillator.sp", "spice/coil_pi.sp"]),
    "injector": Bench("injector.py", "ref_buffer, injector", ["bias", "ref_buffer", "injector", "tspc_div4", "replica"],
                      ["i16_ma", "fl_mhz_estimate", "pulse_width_ps", "peak_ma", "centre_to_current_ps",
                       "trough_offset_ps", "pair_vbc_peak_v", "pair_vce_peak_v", "mos_peak_v", "hbt_peak_v",
                       "soa_violations"], ["benches/osc.py", "spice/coil_pi.sp", "spice/oscillator.sp"]),
    "replica": Bench("replica.py", "replica", DIVIDER_CELLS + ["replica", "ref_buffer", "injector"],
                     ["replica_delay_ps", "divider_delay_ps", "divider_copy_error_ps", "injector_delay_ps",
                      "pulse_to_trough_ps", "replica_error_untrimmed_ps", "trim_code", "trim_range_ps",
                      "replica_error_ps", "replica_vdd_ma", "soa_violations"],
                     ["benches/divider.py", "spice/divider.sp"]),
}


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(text):
    return {hit.group(1): hit.group(2) for hit in map(FIGURE.match, text.splitlines()) if hit}


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def netlist_dates():
    """Every leaf netlist's date, because a bench may take more cells than it names."""
    return {path.stem: datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M")
            for path in sorted((ROOT / "build/netlist").glob("*.spice"))}


def run(name, corner):
    bench = BENCHES[name]
    folder = RUNS / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)

    # by-hand corner only: nothing of a signoff run may leak into the deck
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.pop("SPICE_USERINIT_DIR", None)
    env.update(SIGNOFF_DIR=str(folder), ILCM_CORNER=corner)

    record = {
        "bench": name, "corner": corner, "blocks": bench.blocks,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "--short", "HEAD"),
        "local_changes": git("status", "--porcelain", "--", *bench.sources).splitlines(),
        "netlists": netlist_dates(),
        "bench_sha1": hashlib.sha1((ROOT / "benches" / bench.script).read_bytes()).hexdigest()[:10],
    }
    command = [sys.executable, str(ROOT / "benches" / bench.script)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "bench.out").write_text(done.stdout)
    (folder / "bench.err").write_text(done.stderr)

    errors = [line for line in done.stderr.splitlines() if line.strip()]
    record.update(
        exit=done.returncode,
        cpu_minutes=round((after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60, 2),
        wall_minutes=round((time.monotonic() - start) / 60, 2),
        figures=figures(done.stdout),
        last_error=errors[-1] if errors else "",
    )
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def table():
    """Markdown table of every recorded run, in bench and corner order."""
    records = []
    for path in RUNS.glob("*/run.json"):
        record = json.loads(path.read_text())
        if record["bench"] in BENCHES and record["corner"] in CORNERS:
            records.append(record)
    records.sort(key=lambda r: (list(BENCHES).index(r["bench"]), CORNERS.index(r["corner"])))

    lines = ["| Bench | Corner | Exit | Figures | CPU min | Date | Commit |", "|---|---|---|---|---|---|---|"]
    for record in records:
        shown = BENCHES[record["bench"]].shown
        values = ", ".join(f"{key} {record['figures'][key]}" for key in shown if key in record["figures"])
        status = str(record["exit"])
        if record["exit"] and record["last_error"]:
            status += f": {record['last_error'][:120]}"
        commit = record["commit"] + (" with local changes" if record["local_changes"] else "")
        lines.append(f"| {record['bench']} | {record['corner']} | {status} | {values} | {record['cpu_minutes']} | "
                     f"{record['date']} | {commit} |")
    total = sum(record["cpu_minutes"] for record in records)
    lines += ["", f"{len(records)} runs, {total:.1f} CPU minutes in all."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--table", action="store_true", help="only rewrite the table from the recorded runs")
    options = parser.parse_args()

    failed = 0
    if not options.table:
        for name in options.bench or list(BENCHES):
            for corner in options.corner or CORNERS:
                record = run(name, corner)
                failed += record["exit"] != 0
                print(f"{name} {corner}: exit {record['exit']}, {record['cpu_minutes']} CPU minutes", flush=True)

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "table.md").write_text(table())
    print(f"table in {RUNS / 'table.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
