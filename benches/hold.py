"""One hold edge at eight positions across a 1.25 GHz divider cycle: div_i must move by one input cycle each time."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider  # noqa: E402
import ngrun  # noqa: E402

POSITIONS = 8
# At slow_cold the bias and cml_div23's clock bias still drift the chain by a few ps a cycle 25 ns after
# the tank starts, so the hold comes late.
T_HOLD = divider.START + 45e-9
HOLD_WIDTH = 20e-9
AFTER = 12e-9
# The swallow comes 4 to 5 ns after the hold edge, once the hold path's tails are up, and the AC-coupled
# stages after cml_div23 take two or three div_i cycles to settle after the phase step, so both windows start late.
SETTLE = 10e-9
QUIET = 6e-9


def phase(edges, period):
    """Mean position of the edges modulo the period, taken around the first edge."""
    wrapped = (edges - edges[0] + 0.5 * period) % period - 0.5 * period
    return edges[0] + np.mean(wrapped)


def main():
    corner = ngrun.corner_from_env()
    fin = 16 * corner.fref
    base = ngrun.work_dir("hold")
    period = 16 / fin

    def job(k):
        folder = base / f"position{k}"
        folder.mkdir(parents=True, exist_ok=True)
        t_edge = T_HOLD + k * 4 / fin / POSITIONS
        t_fall = t_edge + HOLD_WIDTH
        tstop = t_fall + AFTER
        pwl = f"0 0 {t_edge:.6g} 0 {t_edge + 100e-12:.6g} {{vdd_logic}} {t_fall:.6g} {{vdd_logic}} {t_fall + 100e-12:.6g} 0"
        names = ["div_i", "tank_p", "tank_n"]
        log = ngrun.run(divider.divider_deck(corner, fin, tstop, hold_pwl=pwl, vectors=names), folder, "hold")
        wave = ngrun.read_columns(folder / "wave.txt", names)
        rises = divider.crossings(wave["time"], wave["div_i"], corner.vdd_logic / 2)
        before = rises[(rises > t_edge - 11e-9) & (rises < t_edge)]
        middle = rises[(rises > t_edge + SETTLE) & (rises < t_fall)]
        after = rises[rises > t_fall + QUIET]
        if len(before) < 2 or len(middle) < 2 or len(after) < 1:
            return k, float("nan"), float("nan"), len(divider.soa_count(log))
        shift = phase(middle, period) - phase(before, period)
        late = phase(after, period) - phase(middle, period)
        wrap = lambda x: (x + 0.5 * period) % period - 0.5 * period
        return k, wrap(shift), wrap(late), len(divider.soa_count(log))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(job, range(POSITIONS)))

    good = True
    for k, shift, late, soa in results:
        cycles = shift * fin
        print(f"position{k}_shift_cycles = {cycles:.3f}")
        print(f"position{k}_shift_ps = {shift * 1e12:.2f}")
        print(f"position{k}_fall_shift_ps = {late * 1e12:.2f}")
        print(f"position{k}_soa_violations = {soa}")
        good &= bool(np.isfinite(cycles) and abs(cycles - 1) < 0.05 and abs(late) < 2e-12 and soa == 0)
    print(f"hold_ok = {int(good)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
