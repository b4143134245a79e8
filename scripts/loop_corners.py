"""Whole transistor loop run to lock at the corners, from reference phases one output period apart."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngrun  # noqa: E402

RUNS = ROOT / "build/runs/loop_corners"
# The reference's first edge: a round 1 ns after the start, then whole output periods later. These
# starts are a rule, not a search, so the slot the tank starts in is whatever they give.
FIRST_EDGE_NS = 1.0
SHOWN = ["outcome", "locked", "locked_ns", "cal_fail_ns", "inj_en_ns", "end_ns", "holds", "code_start",
         "code_end", "code_min", "code_max", "tank_error_ppm", "tank_wander_ps", "cpu_minutes"]


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def one(corner, phase, limit_ns, reread=False):
    name = f"{corner}_phase{phase}"
    fref = ngrun.CORNERS[corner].fref
    reference_ns = FIRST_EDGE_NS + phase / (16 * fref) * 1e9
    env = dict(os.environ, ILCM_CORNER=corner)
    env.pop("SIGNOFF_DIR", None)
    started = datetime.now(timezone.utc)
    command = [sys.executable, "benches/loop.py", "--to-lock", "--limit-ns", f"{limit_ns:g}",
               "--reference-ns", f"{reference_ns:.6f}", "--runs", f"loop_corners/{name}"]
    done = subprocess.run(command + (["--reread"] if reread else []), cwd=ROOT, env=env, capture_output=True, text=True)
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.out").write_text(done.stdout)
    (folder / "bench.err").write_text(done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        hit = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if hit:
            figures[hit.group(1)] = hit.group(2)
    record = {"corner": corner, "phase": phase, "reference_ns": round(reference_ns, 6), "exit": done.returncode,
              "figures": figures, "started": started.strftime("%Y-%m-%d %H:%M UTC"),
              "ended": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--phases", type=int, default=2, help="reference phases, one output period apart")
    parser.add_argument("--limit-ns", type=float, default=3000.0)
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time, one ngspice process each")
    parser.add_argument("--reread", action="store_true", help="judge the finished runs again without ngspice")
    arguments = parser.parse_args()
    RUNS.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    modified = git("status", "--porcelain", "--untracked-files=no")
    jobs = [(corner, phase) for corner in arguments.corners for phase in range(arguments.phases)]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda job: one(*job, arguments.limit_ns, arguments.reread), jobs))
    lines = [f"Commit {commit}{' with uncommitted changes' if modified else ''}, limit {arguments.limit_ns:g} ns, "
             f"first reference edge at {FIRST_EDGE_NS:g} ns plus the phase in output periods", "",
             "| corner | phase | reference ns | exit | " + " | ".join(SHOWN) + " |",
             "|---" * (4 + len(SHOWN)) + "|"]
    for record in records:
        values = [record["figures"].get(name, "") for name in SHOWN]
        lines.append(f"| {record['corner']} | {record['phase']} | {record['reference_ns']:.4f} | {record['exit']} | "
                     + " | ".join(values) + " |")
    table = "\n".join(lines) + "\n"
    (RUNS / "table.md").write_text(table)
    print(table)
    return 0 if all(record["exit"] == 0 for record in records) else 1


if __name__ == "__main__":
    sys.exit(main())
