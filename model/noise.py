"""Phase noise of the injection-locked oscillator by source, and integrated jitter."""

import math

import numpy as np

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 100e6


def vco_noise(params, offset_hz):
    """Free-running oscillator, from the ISF and the tank's noise current (linear, 1/Hz).

    Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", the
    section on the ISF: L = isf_rms^2 (i^2 / df) / (2 q_max^2 dw^2), raised by the 1/f
    corner below it.
    """
    offset = np.asarray(offset_hz, dtype=float)
    omega = 2.0 * math.pi * offset
    white = params.isf_rms ** 2 * params.tank_noise_a2_hz / (2.0 * params.charge_max_c ** 2 * omega ** 2)
    return white * (1.0 + params.flicker_corner_hz / offset)


def reference_noise(params, offset_hz):
    """Injector and ref_buffer timing jitter as phase noise at fref (linear, 1/Hz)."""
    offset = np.asarray(offset_hz, dtype=float)
    omega_ref = 2.0 * math.pi * params.fref_hz
    white = 0.5 * omega_ref ** 2 * params.reference_jitter_s2_hz
    return white * (1.0 + params.reference_flicker_corner_hz / offset)


def buffer_noise(params, offset_hz):
    """Output buffer's own floor at the output frequency (linear, 1/Hz)."""
    offset = np.asarray(offset_hz, dtype=float)
    omega_out = 2.0 * math.pi * params.fout_hz
    return np.full_like(offset, 0.5 * omega_out ** 2 * params.buffer_jitter_s2_hz)


def injection_weights(fl_hz, angle, offset_hz):
    """Shares of the locked output that follow the injection and the oscillator."""
    offset = np.asarray(offset_hz, dtype=float)
    locking = (fl_hz * math.cos(angle)) ** 2
    whole = locking + offset ** 2
    return locking / whole, offset ** 2 / whole


def ilo_noise(reference, vco, fl_hz, angle, offset_hz):
    """L_ILO = (16^2 L_REF wL^2 cos^2 phi + w^2 L_VCO) / (wL^2 cos^2 phi + w^2)."""
    follow, own = injection_weights(fl_hz, angle, offset_hz)
    return 256.0 * np.asarray(reference) * follow + np.asarray(vco) * own


def terms(params, offset_hz, angle=0.0):
    """Each source's share of the output phase noise (linear, 1/Hz)."""
    fl = params.lock_range_hz
    follow, own = injection_weights(fl, angle, offset_hz)
    return {
        "oscillator": vco_noise(params, offset_hz) * own,
        "reference_path": 256.0 * reference_noise(params, offset_hz) * follow,
        "output_buffer": buffer_noise(params, offset_hz),
    }


def offsets(points=2000):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def integrated_jitter(offset_hz, noise_dbc_hz, fout_hz):
    """sigma_t = sqrt(2 int 10^(L/10) df) / (2 pi f0), trapezoids on the given grid."""
    offset = np.asarray(offset_hz, dtype=float)
    density = 10.0 ** (np.asarray(noise_dbc_hz, dtype=float) / 10.0)
    if offset.ndim != 1 or offset.size < 2 or offset.shape != density.shape:
        raise ValueError("offsets and densities must be matching 1-D arrays")
    if np.any(np.diff(offset) <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("offsets must rise and densities must be finite")
    variance = 2.0 * np.trapezoid(density, offset)
    return math.sqrt(variance) / (2.0 * math.pi * fout_hz)


def jitter_terms(params, angle=0.0, points=2000):
    """Integrated jitter in seconds, 10 kHz to 100 MHz, by source and in total."""
    grid = offsets(points)
    parts = terms(params, grid, angle)
    result = {}
    total = np.zeros_like(grid)
    for name, density in parts.items():
        result[name] = integrated_jitter(grid, 10.0 * np.log10(density), params.fout_hz)
        total = total + density
    result["total"] = integrated_jitter(grid, 10.0 * np.log10(total), params.fout_hz)
    return result
