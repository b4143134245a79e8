"""Reference spurs around a carrier at a multiple of the reference."""

import numpy as np

from measure import harmonic


def reference_spurs(time, values, fref, order, periods):
    """Lower and upper spur at order -+ 1 times fref, in dB against the carrier at order times fref.

    The record must hold at least `periods` whole reference periods; the last ones are used, so a
    locked output is a sum of exact harmonics of fref there and the spectrum needs no window."""
    if order < 2:
        raise ValueError("the carrier must sit above the first harmonic")
    carrier = abs(harmonic.harmonic(time, values, fref, order, periods))
    if carrier == 0 or carrier <= 1e-9 * np.max(np.abs(values)):
        raise ValueError(f"no carrier at harmonic {order}")
    lower = abs(harmonic.harmonic(time, values, fref, order - 1, periods))
    upper = abs(harmonic.harmonic(time, values, fref, order + 1, periods))
    floor = 1e-15 * carrier
    return 20 * np.log10(max(lower, floor) / carrier), 20 * np.log10(max(upper, floor) / carrier)


def worst_spur(time, values, fref, order, periods):
    """The larger of the two reference spurs, in dBc."""
    return max(reference_spurs(time, values, fref, order, periods))
