"""Flip point of benches/flop.sp: after signoff's run of the deck (--post), or a run by hand."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ngrun  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.harmonic import flip_point  # noqa: E402

WAVES = "flop_waves.txt"
COLUMNS = ["q", "d", "clk", "d_src", "clk_src", "vdd_logic"]
# q is read this long after each clock edge
SETTLE = 1e-9


def offset_ps(waves):
    """Skew in ps, positive when d leads, at which q flips from 0 to 1."""
    time = waves["time"]
    half = np.mean(waves["vdd_logic"]) / 2
    clock = crossings(time, waves["clk_src"], half, "rise")
    data = crossings(time, waves["d_src"], half, "rise")
    if clock.size < 2 or clock.size != data.size:
        raise ValueError(f"{clock.size} clock edges against {data.size} d edges")
    if clock[-1] + SETTLE > time[-1]:
        raise ValueError("the run ends before the last decision")
    if not np.all(np.isfinite(waves["q"])):
        raise ValueError("q holds a NaN or an infinity")
    decisions = np.interp(clock + SETTLE, time, waves["q"]) > half
    return flip_point((clock - data) * 1e12, decisions.astype(float), rising=True)


def main():
    if "--post" in sys.argv[1:]:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = ngrun.corner_from_env()
        folder = ngrun.work_dir("flop")
        lines = (ngrun.ROOT / "benches/flop.sp").read_text().splitlines()
        deck = "\n".join([lines[0], ngrun.header(corner), ngrun.SOA_LINES, ngrun.cells(["bb_flop"])] + lines[1:]) + "\n"
        log = ngrun.run(deck, folder, "flop")
        marker = "Initial Transient Solution"
        if marker not in log:
            raise SystemExit("no transient in the log")
        print(f"soa_violations = {len(ngrun.soa_violations(log.split(marker, 1)[1]))}")

    try:
        offset = offset_ps(ngrun.read_columns(folder / WAVES, COLUMNS))
    except (OSError, ValueError, ngrun.SimulationError) as error:
        raise SystemExit(f"flop: {error}")
    print(f"offset_ps = {offset:.3f}")


if __name__ == "__main__":
    main()
