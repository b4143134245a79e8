"""Writes doc/lock_transient.png and doc/tuning_curves.png from the runs of `make loop` and `make osc`."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import loop, ngrun  # noqa: E402
from measure.bus import code_at  # noqa: E402
from measure.edges import crossings, phase_error  # noqa: E402


def lock_transient(folder, out, title="Whole transistor loop at tt (schematic, bench loop)"):
    corner = ngrun.CORNERS["tt"]
    period = 1 / corner.fref
    wave = ngrun.read_columns(folder / "loop.txt", loop.SIGNALS)
    div_edges = crossings(wave["time"], wave["div_i"], 0.6)
    clock_edges = crossings(wave["time"], wave["replica_clk"], 0.6)
    error = phase_error(div_edges, clock_edges, period)
    bits = [wave[f"code{k}"] for k in reversed(range(10))]
    codes = [code_at(wave["time"], bits, at, 0.6) for at in clock_edges]
    out_edges = crossings(wave["time"], wave["clk_out"], 0.6)
    window = 16
    freq = window / (out_edges[window:] - out_edges[:-window])

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    axes[0].plot(out_edges[window:] * 1e9, (freq / (16 * corner.fref) - 1) * 1e6, lw=0.6)
    axes[0].set_ylabel("output error (ppm)")
    axes[0].set_ylim(-2e4, 2e4)
    axes[1].plot(clock_edges * 1e9, error * 1e12, ".", ms=2)
    axes[1].set_ylabel("divided edge lead (ps)")
    axes[2].step(clock_edges * 1e9, codes, where="post")
    axes[2].set_ylabel("DAC code")
    axes[2].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def tuning_curves(table, out):
    rows = list(csv.DictReader(open(table)))
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((int(row["code"]), float(row["ghz"])) for row in rows if int(row["band"]) == band)
        codes, ghz = zip(*points)
        axis.plot(codes, ghz, "o-", ms=3, label=f"band {band}")
    axis.axhspan(4.9, 5.1, color="0.9")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("free-running frequency (GHz)")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title("Oscillator bands at tt, measured at the marked codes (schematic, bench osc)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    lock_transient(ROOT / "build/runs/loop/tt", ROOT / "doc/lock_transient.png")
    tuning_curves(ROOT / "build/runs/osc/tt/bands.csv", ROOT / "doc/tuning_curves.png")
    print("plots written")
