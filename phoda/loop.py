# ============================================================================
# loop.py               Loop gain from a Tian probe and phase margin
# ============================================================================
# The probe sits at one break point of the loop, between the driver side
# node a and the load side node b:
#
#     vtian  b a dc 0 ac {av}      series source, V(b) - V(a) = av
#     itian  0 b dc 0 ac {ai}      shunt source, current ai pushed into b
#
# Two AC runs are made, one with av = 1, ai = 0 and one with av = 0, ai = 1.
# ngspice's i(vtian) is the current entering vtian at its + node b, so the
# current arriving at b from the driver is -i(vtian) and the current into
# the load is ai - i(vtian). With a loop gain T that is positive for negative
# feedback, the two return ratios are
#
#     Tv = -V(a) / V(b)                    (voltage run)
#     Ti = i(vtian) / (ai - i(vtian))      (current run)
#
# and Middlebrook's combination 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) gives
#
#     T = (Tv Ti - 1) / (Tv + Ti + 2).

import numpy as np

from .rf import finite_vector


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _vector(name, values, dtype):
    return finite_vector(name, values, dtype)


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"lengths differ: {sizes}")


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def loop_gain(v_driver, v_load, i_source, i_injected=1.0):
    """Loop gain T from the two runs of a Tian probe.

    v_driver and v_load are V(a) and V(b) of the voltage run (any av), and
    i_source is i(vtian) of the current run, whose shunt source injects
    i_injected. T is positive at a frequency where the loop feeds back
    negatively. Raises ValueError on empty, mismatched or non-finite input,
    and where T itself is not finite (a probe that is open or shorted).
    """
    v_driver = _vector("v_driver", v_driver, complex)
    v_load = _vector("v_load", v_load, complex)
    i_source = _vector("i_source", i_source, complex)
    _same_length(v_driver=v_driver, v_load=v_load, i_source=i_source)
    if not np.isfinite(i_injected) or i_injected == 0:
        raise ValueError(f"i_injected must be finite and non-zero, got {i_injected}")

    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -v_driver / v_load
        t_current = i_source / (i_injected - i_source)
        gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain not finite; check the probe's wiring")
    return gain


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def _wrap(degrees):
    return float(np.degrees(np.angle(np.exp(1j * np.radians(degrees)))))


def _encircles(path, from_dc):
    """Whether a stretch of |T| >= 1 passes round -1.

    Counts the crossings of the negative real axis along the path, with
    their direction. A stretch that starts at the low end of the sweep is
    taken to run on to DC, where its mirror image at negative frequencies
    joins it on the real axis.
    """
    path = np.asarray(path, dtype=complex)
    turns = 0
    if from_dc and path[0].real < 0:
        turns += 1 if path[0].imag < 0 else -1
    upper = path.imag >= 0
    for index in np.flatnonzero(upper[:-1] != upper[1:]):
        z0, z1 = path[index], path[index + 1]
        real = z0.real + (z1.real - z0.real) * z0.imag / (z0.imag - z1.imag)
        if real < 0:
            turns += 1 if upper[index] else -1
    return turns != 0


def crossings(freq, gain):
    """Unity-gain crossings of a loop gain as a list of (frequency, margin).

    A crossing lies between two points where one has |T| >= 1 and the next
    not, and is interpolated linearly in log frequency against log |T|, and
    its phase likewise. The margin at a crossing is its angular distance in
    degrees from -1, 180 - |phase| with the phase in (-180, 180], so it is
    180 + phase for a lagging loop (the usual phase margin) and 180 - phase
    for a leading one (the low crossing of an AC-coupled loop).

    The margin is made negative where the stretch of |T| >= 1 that the
    crossing bounds passes round -1, that is where it crosses the negative
    real axis a net non-zero number of times. A stretch that starts at the
    low end of the sweep is taken to run on to DC, so a loop with positive
    feedback there (T real, negative and above unity) has negative margins.
    A loop that lags past -180 degrees and comes back while |T| stays above
    unity (conditionally stable) keeps its positive margin.

    Raises ValueError on empty, mismatched or non-finite input, frequency
    that is not positive and increasing, and a loop gain at or above unity
    at both ends of the sweep, where the crossings need not bound the
    stretch of high loop gain.
    """
    freq = _vector("frequency", freq, float)
    gain = _vector("loop gain", gain, complex)
    _same_length(frequency=freq, gain=gain)
    if freq.size < 2:
        raise ValueError("fewer than two points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency not positive and increasing")

    magnitude = np.abs(gain)
    above = magnitude >= 1
    if above[0] and above[-1]:
        raise ValueError(f"loop gain at or above unity at both ends, {freq[0]:g} and {freq[-1]:g} Hz; "
                         "widen the sweep")

    # crossings, each between a point and the next
    log_freq = np.log10(freq)
    log_magnitude = np.log10(np.maximum(magnitude, 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    edges = np.flatnonzero(above[:-1] != above[1:])
    found = {}
    for index in edges:
        y0, y1 = log_magnitude[index], log_magnitude[index + 1]
        share = (0 - y0) / (y1 - y0)
        at = log_freq[index] + share * (log_freq[index + 1] - log_freq[index])
        angle = _wrap(phase[index] + share * (phase[index + 1] - phase[index]))
        found[index] = [float(10 ** at), 180 - abs(angle), np.exp(1j * np.radians(angle))]

    # stretches of |T| >= 1, each bounded by one or two crossings
    for first in [0, *(edges + 1)]:
        if not above[first]:
            continue
        last = first
        while last + 1 < above.size and above[last + 1]:
            last += 1
        bounds = [edge for edge in (first - 1, last) if edge in found]
        path = [found[first - 1][2]] if first > 0 else []
        path += list(gain[first:last + 1])
        path += [found[last][2]] if last in found else []
        if _encircles(path, from_dc=first == 0):
            for edge in bounds:
                found[edge][1] = -found[edge][1]

    return [(frequency, float(margin)) for frequency, margin, _ in (found[edge] for edge in edges)]


def phase_margin(freq, gain):
    """Least phase margin in degrees over the unity-gain crossings of gain.

    See crossings() for the definition and for what raises. Returns 180.0
    where |T| < 1 at every point.
    """
    found = crossings(freq, gain)
    if not found:
        return 180.0
    return min(margin for _, margin in found)
