"""Reset test of ilcm_logic in Icarus: reset asserted in every sequencer state."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches/reset_tb.sv", ROOT / "tests/rtl/plant.sv"] + [ROOT / "rtl" / name for name in (
    "track_filter.sv", "freq_counter.sv", "band_search.sv", "lock_detect.sv", "ref_monitor.sv", "registers.sv",
    "sequencer.sv", "ilcm_logic.sv")]
STATES = 10


def folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    path = ROOT / "build/runs/reset"
    path.mkdir(parents=True, exist_ok=True)
    return path


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"# {tool} is not on PATH")
    work = folder()
    program = work / "reset_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        print("# " + (built.stdout + built.stderr).strip().replace("\n", "\n# "))
        sys.exit(1)
    done = subprocess.run(["vvp", "-n", str(program)], cwd=work, capture_output=True, text=True, timeout=1800)
    (work / "reset.log").write_text(done.stdout + done.stderr)

    figures = dict(re.findall(r"(?m)^(unknown_outputs|states_reached|states_missed) = (\d+)$", done.stdout))
    for line in done.stdout.splitlines():
        if line.startswith("# FAIL"):
            print(line)
    if done.returncode != 0 or len(figures) != 3:
        print("# the reset testbench did not finish")
        sys.exit(1)

    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"states_reached = {figures['states_reached']}")
    print(f"states_missed = {figures['states_missed']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    if int(figures["states_reached"]) != STATES or int(figures["states_missed"]) != 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
