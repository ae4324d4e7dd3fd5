# ============================================================================
# tone.py               Amplitude of one tone in a transient record
# ============================================================================

import math

import numpy as np

# Sampling of the window
MIN_POINTS_PER_PERIOD  = 10
GRID_POINTS_PER_PERIOD = 64


def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1 or time.size != values.size:
        raise ValueError(f"time and values must be 1-D of equal length, got {time.shape} and {values.shape}")
    if time.size < 4:
        raise ValueError(f"record of {time.size} points is too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, values


def _cubic(time, values, grid):
    """Values on grid from the cubic through the four samples around each point.

    A cubic is used in place of straight lines because linear interpolation
    lowers a tone by about (w h)^2 / 12, 0.8% at 20 points a period.
    """
    segment = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, time.size - 3)
    nodes = segment[:, None] + np.arange(-1, 3)[None, :]
    t = time[nodes]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for k in range(4):
            if k != j:
                weight *= (grid - t[:, k]) / (t[:, j] - t[:, k])
        result += weight * values[nodes[:, j]]
    return result


def tone_amplitude(time, values, frequency, t_start, t_stop):
    """Complex amplitude A of the tone at frequency, so that v(t) ~ Re(A exp(j w t)).

    The window starts at t_start and holds the largest whole number of
    periods that ends by t_stop. The record may have uneven time steps. It
    is interpolated by local cubics onto an even grid, over which DC and the
    harmonics average out exactly. Raises ValueError when the record does
    not cover the window, the window is shorter than one period, a step in
    the window is longer than a tenth of a period, or a value is not finite.
    """
    time, values = _record(time, values)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise ValueError("window limits not finite")

    period = 1 / frequency
    periods = math.floor((t_stop - t_start) / period * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is shorter than one period ({period:g} s)")
    t_end = t_start + periods * period
    if t_start < time[0] or t_end > time[-1]:
        raise ValueError(f"window {t_start:g} to {t_end:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")

    # Steps that touch the window
    first = max(np.searchsorted(time, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(time, t_end, side="left"), time.size - 1)
    longest = float(np.max(np.diff(time[first:last + 1])))
    if longest > period / MIN_POINTS_PER_PERIOD:
        raise ValueError(f"step of {longest:g} s in the window, more than a period / {MIN_POINTS_PER_PERIOD}")

    count = periods * GRID_POINTS_PER_PERIOD
    grid = t_start + (np.arange(count) + 0.5) * (periods * period / count)
    sampled = _cubic(time, values, grid)
    return complex(2 * np.mean(sampled * np.exp(-2j * math.pi * frequency * grid)))


def window_mean(time, values, t_start, t_stop):
    """Time-weighted mean of a record from t_start to t_stop (trapezoids).

    Raises ValueError when the window is empty, lies outside the record or
    holds a value that is not finite.
    """
    time, values = _record(time, values)
    if not (math.isfinite(t_start) and math.isfinite(t_stop) and t_stop > t_start):
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    v = np.concatenate(([np.interp(t_start, time, values)], values[inside], [np.interp(t_stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t_stop - t_start))


def settled_mean(time, values, t_end, width, still=2e-6):
    """Final level of a single-pole settling, from three means of width each before t_end.

    The means m1, m2, m3 of an exponential settling form a geometric series,
    so the level it tends to is m3 + d2 q / (1 - q), with d2 = m3 - m2 and
    q = d2 / (m2 - m1). A record whose steps do not shrink with the same
    sign (q outside 0 to 0.9) is taken as settled at m3 when both steps are
    within still, and raises ValueError otherwise, because it is then not
    settling on one pole.

    Note that a small last step alone does not mean settled: with q near
    0.9 the level still lies 9 d2 away, which is why the series is summed
    whenever it shrinks.
    """
    first, second, third = (window_mean(time, values, t_end - (3 - k) * width, t_end - (2 - k) * width)
                            for k in range(3))
    ratio = (third - second) / (second - first) if second != first else math.inf
    if 0 < ratio < 0.9:
        return third + (third - second) * ratio / (1 - ratio)
    if abs(third - second) <= still and abs(second - first) <= still:
        return third
    raise ValueError(f"record before {t_end:g} s is not a single-pole settling (step ratio {ratio:.3g})")


def time_constant(time, values, t_start, width):
    """Time constant of a single-pole settling, from three means of width each from t_start.

    The means of an exponential shrink by q = exp(-width / tau) from one to
    the next. Raises ValueError when the steps do not shrink with the same
    sign, or shrink by less than a thousandth, because the record then has
    no time constant to read.
    """
    first, second, third = (window_mean(time, values, t_start + k * width, t_start + (k + 1) * width)
                            for k in range(3))
    ratio = (third - second) / (second - first) if second != first else math.inf
    if not 0 < ratio < 0.999:
        raise ValueError(f"record from {t_start:g} s is not a single-pole settling (step ratio {ratio:.3g})")
    return -width / math.log(ratio)


def settled_level(time, values, t_start, t_stop, tau, piece=5e-9):
    """Final level of a single-pole settling of known time constant, fitted from t_start to t_stop.

    The record is averaged over pieces of equal width, and L + A exp(-t/tau)
    is fitted to those means by least squares. The mean of an exponential
    over a piece is the exponential at its centre times a factor common to
    all pieces, so the fit is exact for a settling on that one pole.
    """
    if not (math.isfinite(tau) and tau > 0):
        raise ValueError(f"time constant must be positive, got {tau}")
    if not (math.isfinite(piece) and piece > 0):
        raise ValueError(f"piece must be positive, got {piece}")
    count = round((t_stop - t_start) / piece)
    if count < 3:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s holds fewer than three pieces of {piece:g} s")
    edges = t_start + np.arange(count + 1) * ((t_stop - t_start) / count)
    means = np.array([window_mean(time, values, low, high) for low, high in zip(edges[:-1], edges[1:])])
    centres = (edges[:-1] + edges[1:]) / 2
    basis = np.column_stack((np.ones(count), np.exp(-(centres - t_start) / tau)))
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return float(solution[0])
