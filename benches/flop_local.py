"""benches/flop.sp by hand: header, SOA lines and the bb_flop netlist ahead of the deck."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.harmonic import flip_point  # noqa: E402
from measure.edges import crossings  # noqa: E402


def main():
    corner = ngrun.corner_from_env()
    folder = ngrun.work_dir("flop")
    lines = (ngrun.ROOT / "benches/flop.sp").read_text().splitlines()
    deck = "\n".join([lines[0], ngrun.header(corner), ngrun.SOA_LINES, ngrun.cells(["bb_flop"])] + lines[1:]) + "\n"
    log = ngrun.run(deck, folder, "flop")
    printed = [line for line in log.splitlines() if line.startswith("offset_ps")]
    if len(printed) != 1:
        raise SystemExit("flop deck printed no offset: " + " | ".join(l for l in log.splitlines() if l.startswith("flop:")))
    print(printed[0])

    # second reading of the same run from the waveforms
    waves = ngrun.read_columns(folder / "flop_waves.txt", ["q", "d", "clk"])
    time = waves["time"]
    clock = crossings(time, waves["clk"], corner.vdd_logic / 2, "rise")
    data = crossings(time, waves["d"], corner.vdd_logic / 2, "rise")
    if len(clock) != len(data):
        raise SystemExit(f"{len(clock)} clock edges against {len(data)} d edges")
    decisions = np.interp(clock + 1e-9, time, waves["q"]) > corner.vdd_logic / 2
    print(f"offset_check_ps = {flip_point((clock - data) * 1e12, decisions.astype(float)):.3f}")
    marker = "Initial Transient Solution"
    if marker not in log:
        raise SystemExit("no transient in the log")
    print(f"soa_violations = {len(ngrun.soa_violations(log.split(marker, 1)[1]))}")


if __name__ == "__main__":
    main()
