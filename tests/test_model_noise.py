import math

import numpy as np
import pytest

from model import noise
from model.parameters import Parameters


def test_ilo_tends_to_the_multiplied_reference_inside_the_lock_range():
    fl = 20e6
    reference = np.array([1e-14, 1e-14])
    vco = np.array([1e-8, 1e-8])
    inside = noise.ilo_noise(reference, vco, fl, 0.0, np.array([1e3, 1e4]))
    assert inside == pytest.approx(256 * reference, rel=2e-3)


def test_ilo_tends_to_the_oscillator_outside_the_lock_range():
    fl = 20e6
    outside = noise.ilo_noise(1e-14, np.array([3e-12, 3e-12]), fl, 0.0, np.array([2e10, 2e11]))
    assert outside == pytest.approx([3e-12, 3e-12], rel=2e-3)


def test_stationary_angle_narrows_the_injection():
    # at the corner offset the two shares are equal, and cos(phi) moves the corner
    follow, own = noise.injection_weights(20e6, 0.0, np.array([20e6]))
    assert follow[0] == pytest.approx(0.5) and own[0] == pytest.approx(0.5)
    follow, own = noise.injection_weights(20e6, math.pi / 3, np.array([10e6]))
    assert follow[0] == pytest.approx(0.5)


def test_vco_noise_from_the_isf():
    params = Parameters.typical().replace(isf_rms=0.5, tank_noise_a2_hz=1e-22, charge_max_c=1e-12,
                                          flicker_corner_hz=0.0)
    # 0.25 * 1e-22 / (2 * 1e-24 * (2 pi 1 MHz)^2)
    assert noise.vco_noise(params, 1e6) == pytest.approx(3.1663e-13, rel=1e-4)
    assert noise.vco_noise(params, 2e6) == pytest.approx(3.1663e-13 / 4, rel=1e-4)
    with_flicker = params.replace(flicker_corner_hz=1e6)
    assert noise.vco_noise(with_flicker, 1e6) == pytest.approx(2 * 3.1663e-13, rel=1e-4)


def test_reference_timing_jitter_as_phase_noise():
    params = Parameters.typical().replace(reference_jitter_s2_hz=1e-32)
    # 0.5 (2 pi 312.5 MHz)^2 1e-32
    assert noise.reference_noise(params, 1e5) == pytest.approx(1.9277e-14, rel=1e-4)


def test_integrated_jitter_of_a_flat_density():
    offsets = np.logspace(4, 8, 500)
    sigma = noise.integrated_jitter(offsets, np.full_like(offsets, -100.0), 5e9)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert sigma == pytest.approx(4.5016e-12, rel=1e-4)


def test_integrated_jitter_rejects_bad_input():
    offsets = np.logspace(4, 8, 10)
    with pytest.raises(ValueError):
        noise.integrated_jitter(offsets[::-1], np.full(10, -100.0), 5e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(offsets, np.full(9, -100.0), 5e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(offsets, np.full(10, np.nan), 5e9)


def test_jitter_terms_add_as_variances():
    terms = noise.jitter_terms(Parameters.typical())
    parts = [terms[name] for name in ("oscillator", "reference_path", "output_buffer")]
    assert terms["total"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-6)
    # the placeholder densities reproduce the plan's budget at tt's lock range
    assert terms["reference_path"] == pytest.approx(0.4e-12, rel=0.02)
    assert terms["output_buffer"] == pytest.approx(0.3e-12, rel=0.02)
