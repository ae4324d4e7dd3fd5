# ============================================================================
# rf.py                 S-parameters, band figures, noise and detector gain
# ============================================================================

import math

import numpy as np
import skrf

BOLTZMANN    = 1.380649e-23     # J/K
ZERO_CELSIUS = 273.15           # K
Z0           = 50.0             # ohm

# Band edges are matched within this fraction, because a linear sweep
# written by ngspice lands a few ulp beside 3.1 GHz and 10.6 GHz.
EDGE_TOLERANCE = 1e-9


# ----------------------------------------------------------------------------
# Checks and worst-case helpers
# ----------------------------------------------------------------------------

def finite_vector(name, values, dtype=float):
    """A non-empty 1-D array with every value finite, or ValueError."""
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: value not finite")
    return array


def band_mask(freq, f_lo, f_hi):
    """Boolean mask of the points of freq inside [f_lo, f_hi].

    Raises ValueError when the sweep does not reach both edges, when it has
    fewer than two points inside the band, or when freq does not increase.
    """
    freq = finite_vector("frequency", freq)
    if not 0 < f_lo < f_hi:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not a band")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency not increasing")
    low = f_lo * (1 - EDGE_TOLERANCE)
    high = f_hi * (1 + EDGE_TOLERANCE)
    if freq[0] > f_lo * (1 + EDGE_TOLERANCE) or freq[-1] < f_hi * (1 - EDGE_TOLERANCE):
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    mask = (freq >= low) & (freq <= high)
    if np.count_nonzero(mask) < 2:
        raise ValueError(f"fewer than two points between {f_lo:g} and {f_hi:g} Hz")
    return mask


def worst_high(values):
    """Largest value, raising on an empty array or a NaN."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or np.any(np.isnan(array)):
        raise ValueError("no worst case in an empty array or one with NaN")
    return float(np.max(array))


def worst_low(values):
    """Least value, raising on an empty array or a NaN."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or np.any(np.isnan(array)):
        raise ValueError("no worst case in an empty array or one with NaN")
    return float(np.min(array))


def _db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def _two_port(net):
    if not isinstance(net, skrf.Network) or net.nports != 2:
        raise ValueError("expected a two-port skrf.Network")
    s = np.asarray(net.s)
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters not finite")
    return np.asarray(net.f, dtype=float), s


# ----------------------------------------------------------------------------
# S-parameters from two AC runs
# ----------------------------------------------------------------------------

def sparams_from_ac(freq, v1_fwd, v2_fwd, v1_rev, v2_rev, emf=1.0):
    """Two-port S-parameters (z0 = 50 ohm) from a forward and a reverse AC run.

    In the forward run port 1 is driven by a source of EMF emf through
    50 ohm and port 2 is loaded by 50 ohm. The reverse run is its mirror
    image. v1 and v2 are the complex port node voltages, so that
    S11 = 2 v1_fwd / emf - 1, S21 = 2 v2_fwd / emf,
    S22 = 2 v2_rev / emf - 1 and S12 = 2 v1_rev / emf.
    """
    freq = finite_vector("frequency", freq)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing")
    waves = {}
    for name, values in (("v1_fwd", v1_fwd), ("v2_fwd", v2_fwd), ("v1_rev", v1_rev), ("v2_rev", v2_rev)):
        waves[name] = finite_vector(name, values, dtype=complex)
        if waves[name].size != freq.size:
            raise ValueError(f"{name} has {waves[name].size} points, frequency has {freq.size}")
    if not (math.isfinite(emf) and emf > 0):
        raise ValueError(f"emf must be positive, got {emf}")

    s = np.empty((freq.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * waves["v1_fwd"] / emf - 1
    s[:, 1, 0] = 2 * waves["v2_fwd"] / emf
    s[:, 0, 1] = 2 * waves["v1_rev"] / emf
    s[:, 1, 1] = 2 * waves["v2_rev"] / emf - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0)


# ----------------------------------------------------------------------------
# Band figures and stability
# ----------------------------------------------------------------------------

def band_figures(net, f_lo=3.1e9, f_hi=10.6e9):
    """Gain, flatness, match and isolation over the points in the band.

    s21_avg_db is the plain mean of |S21| in dB over the points, which is
    the average over the band only for a linear sweep. s21_flat_db is the
    largest deviation from that mean. The other figures are the largest
    |S11|, |S22| and |S12| in dB.
    """
    freq, s = _two_port(net)
    mask = band_mask(freq, f_lo, f_hi)
    s21 = s[mask, 1, 0]
    if np.any(s21 == 0):
        raise ValueError("S21 is zero in the band")

    s21_db = _db20(s21)
    average = float(np.mean(s21_db))
    return {
        "s21_avg_db":  average,
        "s21_flat_db": worst_high(np.abs(s21_db - average)),
        "s11_max_db":  worst_high(_db20(s[mask, 0, 0])),
        "s22_max_db":  worst_high(_db20(s[mask, 1, 1])),
        "s12_max_db":  worst_high(_db20(s[mask, 0, 1])),
    }


def stability(net, f_lo=0.1e9, f_hi=20e9):
    """Least Rollett K and largest |S11 S22 - S12 S21| over the band."""
    freq, s = _two_port(net)
    mask = band_mask(freq, f_lo, f_hi)
    s11, s12, s21, s22 = (s[mask, 0, 0], s[mask, 0, 1], s[mask, 1, 0], s[mask, 1, 1])
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero in the band, K is undefined")

    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * loop)
    return {"k_min": worst_low(k), "delta_max": worst_high(delta)}


def s21_db_at(net, frequency):
    """|S21| in dB at one swept frequency. Raises when no point lies there."""
    freq, s = _two_port(net)
    index = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[index] - frequency) > frequency * EDGE_TOLERANCE:
        raise ValueError(f"no point at {frequency:g} Hz in the sweep")
    return float(_db20(s[index:index + 1, 1, 0])[0])


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def noise_figure(freq, inoise_density, temp_c, r_source=50.0, f_lo=3.1e9, f_hi=10.6e9):
    """Largest noise figure in dB over the band.

    inoise_density is ngspice's input-referred noise density (V/sqrt(Hz))
    referred to the EMF of the source, whose resistance r_source is part of
    the circuit. The noise factor is F = inoise^2 / (4 k T r_source), with
    T the simulation temperature in kelvin, so this is the noise factor at
    the simulation temperature, not at the standard 290 K. The noise of a
    load resistor is counted too, unless the deck makes it noiseless
    (noisy=0 on an ngspice R). A factor below 1 means that a noise source is missing (or the
    temperature is wrong) and raises ValueError.
    """
    freq = finite_vector("frequency", freq)
    density = finite_vector("inoise_density", inoise_density)
    if density.size != freq.size:
        raise ValueError(f"inoise_density has {density.size} points, frequency has {freq.size}")
    kelvin = temp_c + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c} C is not physical")
    if not (math.isfinite(r_source) and r_source > 0):
        raise ValueError(f"source resistance must be positive, got {r_source}")

    mask = band_mask(freq, f_lo, f_hi)
    factor = density[mask] ** 2 / (4 * BOLTZMANN * kelvin * r_source)
    if np.any(factor < 1 - 1e-6):
        raise ValueError(f"noise factor {worst_low(factor):.4f} is below 1")
    return 10 * math.log10(worst_high(factor))


# ----------------------------------------------------------------------------
# Detector gain
# ----------------------------------------------------------------------------

def detector_gain(dv_out, dv_in, c_cal_db):
    """Gain in dB from the DC rises of the output and input detectors.

    The detectors are square-law, so 10 log10 of the ratio of their rises
    is the voltage gain in dB less the ratio of the taps, which c_cal_db
    restores: G = 10 log10(dv_out / dv_in) + c_cal_db.
    """
    for name, value in (("dv_out", dv_out), ("dv_in", dv_in)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive rise, got {value}")
    if not math.isfinite(c_cal_db):
        raise ValueError(f"c_cal_db not finite: {c_cal_db}")
    return 10 * math.log10(dv_out / dv_in) + c_cal_db
