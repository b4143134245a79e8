import re
from pathlib import Path

import numpy as np
import pytest

from benches import flop_local, ngrun

CASE = Path(__file__).resolve().parent / "cases/flop_waves.txt"


def waves():
    # six cycles, skews -10 to 15 ps in 5 ps steps, decisions 0 0 1 0 1 1
    return ngrun.read_columns(CASE, flop_local.COLUMNS)


def test_offset_spans_the_first_and_last_change():
    assert flop_local.offset_ps(waves()) == pytest.approx(2.5, abs=1e-6)


def test_offset_reads_q_after_the_clock_edge():
    wave = waves()
    # a q glitch right at the clock edge is not a decision
    time, q = wave["time"], wave["q"].copy()
    q[(time > 1e-9) & (time < 1.5e-9)] = 1.2
    wave["q"] = q
    assert flop_local.offset_ps(wave) == pytest.approx(2.5, abs=1e-6)


def test_offset_refuses_the_wrong_polarity():
    wave = waves()
    wave["q"] = 1.2 - wave["q"]
    with pytest.raises(ValueError):
        flop_local.offset_ps(wave)


def test_offset_refuses_a_garbled_run():
    wave = waves()
    wave["d_src"] = np.where(wave["time"] > 10e-9, 0.0, wave["d_src"])
    with pytest.raises(ValueError):
        flop_local.offset_ps(wave)
    wave = waves()
    wave["q"][5] = np.nan
    with pytest.raises(ValueError):
        flop_local.offset_ps(wave)
    with pytest.raises(ngrun.SimulationError):
        ngrun.read_columns(CASE, flop_local.COLUMNS[:-1])


def pulse_edges(deck, name, stop):
    """Rising-edge midpoints of a pulse source in the flop deck, up to stop."""
    hit = re.search(rf"(?im)^{name}\s+\S+\s+0\s+pulse\(0 \{{vdd_logic\}} (\S+)p (\S+)p \S+p \S+p (\S+)p\)", deck)
    delay, rise, period = (float(value) * 1e-12 for value in hit.groups())
    edges = delay + rise / 2 + period * np.arange(int(stop / period) + 1)
    return edges[edges < stop]


def test_deck_walks_d_across_clk_in_quarter_picoseconds():
    deck = (Path(flop_local.__file__).parent / "flop.sp").read_text()
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)n", deck).group(1)) * 1e-9
    clock = pulse_edges(deck, "vclk", stop)
    data = pulse_edges(deck, "vd", stop)
    assert clock.size == data.size
    assert clock[-1] + flop_local.SETTLE < stop
    skews = (clock - data) * 1e12
    assert np.diff(skews) == pytest.approx(0.25, abs=1e-6)
    assert skews[0] < -8 and skews[-1] > 8
