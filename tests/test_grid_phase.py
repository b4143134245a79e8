import numpy as np
import pytest

from measure.edges import MeasureError, grid_phase

PERIOD = 200e-12


def test_exact_grid():
    edges = 1e-9 + PERIOD * np.arange(100)
    ppm, wander = grid_phase(edges, PERIOD, 0.0, 1.0)
    assert abs(ppm) < 1e-6
    assert wander < 1e-18


def test_frequency_error_sign_and_size():
    # 100 ppm fast: period shorter by 1e-4
    edges = PERIOD / (1 + 100e-6) * np.arange(1000)
    ppm, wander = grid_phase(edges, PERIOD, 0.0, 1.0)
    assert ppm == pytest.approx(100.0, rel=1e-3)
    assert wander == pytest.approx(999 * PERIOD * (1 - 1 / (1 + 100e-6)), rel=1e-3)


def test_wander_of_a_sine():
    k = np.arange(501)
    edges = PERIOD * k + 5e-12 * np.cos(2 * np.pi * k / 100)
    ppm, wander = grid_phase(edges, PERIOD, -1.0, 1.0)
    assert wander == pytest.approx(10e-12, rel=1e-3)
    assert abs(ppm) < 0.01


def test_window_and_missing_edge():
    edges = PERIOD * np.arange(20)
    with pytest.raises(MeasureError):
        grid_phase(np.delete(edges, 10), PERIOD, 0.0, 1.0)
    with pytest.raises(MeasureError):
        grid_phase(edges, PERIOD, 1.0, 2.0)
    with pytest.raises(MeasureError):
        grid_phase(np.array([0.0, np.nan, 1.0]), PERIOD, 0.0, 1.0)
