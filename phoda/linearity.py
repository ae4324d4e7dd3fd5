# ============================================================================
# linearity.py          IIP3 and 1 dB compression from tone amplitudes
# ============================================================================

import math

import numpy as np

R_PORT = 50.0


def dbm(amplitude, resistance=R_PORT):
    """Power in dBm of a sine of the given peak amplitude (V) into resistance."""
    power = abs(amplitude) ** 2 / (2 * resistance)
    if not (math.isfinite(power) and power > 0):
        raise ValueError(f"amplitude {amplitude} gives no power")
    return 10 * math.log10(power / 1e-3)


def emf_amplitude(p_avail_dbm, resistance=R_PORT):
    """Peak EMF (V) of a source of the given available power behind resistance."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (p_avail_dbm / 10))


def iip3_dbm(p_in_dbm, fundamentals, products):
    """Input IP3 (dBm) from output amplitudes of two tones and their third-order products.

    p_in_dbm is the available power of each tone. fundamentals are the two
    output tones at f1 and f2, products those at 2 f1 - f2 and 2 f2 - f1.
    The larger product against the smaller fundamental sets the figure.
    """
    if len(fundamentals) != 2 or len(products) != 2:
        raise ValueError("two fundamentals and two products are needed")
    fund = min(dbm(value) for value in fundamentals)
    product = max(dbm(value) for value in products)
    if product >= fund:
        raise ValueError(f"third-order product {product:.2f} dBm at or above the tone {fund:.2f} dBm")
    return p_in_dbm + (fund - product) / 2


def p1db_dbm(p_in_dbm, p_out_dbm):
    """Input power (dBm) at which the gain has fallen 1 dB from its value at the lowest power.

    The powers must rise. The gain at the lowest power is the small-signal
    gain, and the crossing is interpolated linearly in dB. Raises ValueError
    when the sweep never compresses by 1 dB.
    """
    p_in = np.asarray(p_in_dbm, dtype=float)
    p_out = np.asarray(p_out_dbm, dtype=float)
    if p_in.ndim != 1 or p_in.shape != p_out.shape or p_in.size < 3:
        raise ValueError("power sweep must be two equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(p_in)) and np.all(np.isfinite(p_out))):
        raise ValueError("power sweep holds a value that is not finite")
    if np.any(np.diff(p_in) <= 0):
        raise ValueError("input power does not rise")
    drop = (p_out[0] - p_in[0]) - (p_out - p_in)
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise ValueError(f"gain falls only {drop.max():.2f} dB up to {p_in[-1]:g} dBm")
    k = beyond[0]
    return float(p_in[k - 1] + (1.0 - drop[k - 1]) * (p_in[k] - p_in[k - 1]) / (drop[k] - drop[k - 1]))
