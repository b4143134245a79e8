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
