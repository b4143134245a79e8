import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import settle  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402

FREF = 312.5e6
FIT = {"amplitude_v": 0.54}


def locked_terms(slope, tau, amplitude, angle, pull):
    """Phase-domain lock figures that a tank with this slope and time constant would show."""
    lift = amplitude - FIT["amplitude_v"]
    return {"angle_s": angle, "amplitude_v": amplitude, "pull_hz": pull, "push_v_per_s": lift / tau,
            "offset_hz": -(slope * lift + pull)}


def test_amplitude_term_returns_the_lock_own_figures_at_its_own_angle_and_swing():
    lock = locked_terms(-263e6, 0.6e-9, 0.58, 4e-12, -1.3e6)
    found = settle.amplitude_term(FIT, lock, {"angle_s": 4e-12, "amplitude_v": 0.58}, FREF)
    assert found["slope_hz_per_v"] == pytest.approx(-263e6, rel=1e-9)
    assert found["tau_s"] == pytest.approx(0.6e-9, rel=1e-9)


def test_amplitude_term_turns_the_injection_with_the_angle():
    # pulses of one charge at angle a push by G cos(w a) and pull by -G sin(w a) / (2 pi amp)
    gain, omega = 4e7, 2 * np.pi * 16 * FREF

    def terms(angle, amplitude, slope, tau):
        push = gain * np.cos(omega * angle)
        pull = -gain * np.sin(omega * angle) / (2 * np.pi * amplitude)
        return {"angle_s": angle, "amplitude_v": amplitude, "pull_hz": pull, "push_v_per_s": push,
                "offset_hz": -(slope * (amplitude - FIT["amplitude_v"]) + pull)}

    lock = terms(10e-12, 0.54 + 0.6e-9 * gain * np.cos(omega * 10e-12), -263e6, 0.6e-9)
    angle, amplitude = 25e-12, 0.57
    found = settle.amplitude_term(FIT, lock, {"angle_s": angle, "amplitude_v": amplitude}, FREF)
    push = gain * np.cos(omega * angle)
    pull = -gain * np.sin(omega * angle) / (2 * np.pi * amplitude)
    assert found["tau_s"] == pytest.approx((amplitude - 0.54) / push, rel=1e-9)
    assert found["slope_hz_per_v"] == pytest.approx(-(lock["offset_hz"] + pull) / (amplitude - 0.54), rel=1e-9)


def test_amplitude_term_refuses_no_lift_or_a_negative_time_constant():
    lock = locked_terms(-263e6, 0.6e-9, 0.58, 4e-12, -1.3e6)
    with pytest.raises(MeasureError):
        settle.amplitude_term(FIT, lock, {"angle_s": 4e-12, "amplitude_v": 0.54}, FREF)
    with pytest.raises(MeasureError):
        settle.amplitude_term(FIT, lock, {"angle_s": 4e-12, "amplitude_v": 0.50}, FREF)


def test_cycle_amplitudes_read_the_fundamental_not_the_peak():
    time = np.arange(0, 4e-9, 0.5e-12)
    wave = 0.5 * np.sin(2 * np.pi * 5e9 * time) + 0.1 * np.sin(2 * np.pi * 15e9 * time)
    edges = crossings(time, wave, 0.0, "rise")
    centres, f, amplitude = settle.cycle_amplitudes(time, wave, edges)
    assert np.allclose(f, 5e9, rtol=1e-4)
    assert np.allclose(amplitude, 0.5, rtol=1e-3)
    assert centres.size == edges.size - 1
