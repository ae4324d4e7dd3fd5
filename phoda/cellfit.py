# ============================================================================
# cellfit.py            model parameters of one gain cell from block runs
# ============================================================================

import math

import numpy as np

# Fitted span of the Y-parameters. The pole pair sits near 13 GHz, so the
# span runs past the band to hold it.
FIT_LOW_HZ  = 1e9
FIT_HIGH_HZ = 14e9

# Least squares weights are renewed this many times (Sanathanan-Koerner)
ITERATIONS  = 30

# Span of the DC sweeps for the polynomial around the bias point (V)
DC_SPAN_V   = 0.15


class FitError(ValueError):
    """Block-run data that cannot give a model."""


# ----------------------------------------------------------------------------
# Y-parameters from the two AC runs of the block
# ----------------------------------------------------------------------------

def y_params(forward, reverse):
    """Y11, Y21, Y12, Y22 from port currents, each run driving one port with 1 V.

    forward and reverse map 'frequency', 'i(vgate)' and 'i(vdrain)' to arrays.
    A source's current flows into its positive node, so the current into the
    cell is the negative of it.
    """
    for name, run in (("forward", forward), ("reverse", reverse)):
        for key in ("frequency", "i(vgate)", "i(vdrain)"):
            if key not in run:
                raise FitError(f"{name} run has no {key}")
    frequency = np.asarray(forward["frequency"], dtype=float)
    if not np.array_equal(frequency, np.asarray(reverse["frequency"], dtype=float)):
        raise FitError("forward and reverse runs have different frequencies")
    y11 = -np.asarray(forward["i(vgate)"], dtype=complex)
    y21 = -np.asarray(forward["i(vdrain)"], dtype=complex)
    y12 = -np.asarray(reverse["i(vgate)"], dtype=complex)
    y22 = -np.asarray(reverse["i(vdrain)"], dtype=complex)
    for name, value in (("y11", y11), ("y21", y21), ("y12", y12), ("y22", y22)):
        if value.shape != frequency.shape or not np.all(np.isfinite(value)):
            raise FitError(f"{name} is not a finite array over the sweep")
    return frequency, y11, y21, y12, y22


# ----------------------------------------------------------------------------
# Rational fits
# ----------------------------------------------------------------------------

def _solve(columns, target):
    """Real least squares of complex columns against a complex target."""
    matrix = np.stack(columns, axis=1)
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.abs(stacked).max(axis=0)
    if np.any(scale == 0):
        raise FitError("a fit column is zero over the span")
    rhs = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(stacked / scale, rhs, rcond=None)
    return solution / scale


def fit_rational(s, h, zeros, poles):
    """Numerator b and denominator a (a[0] = 1), ascending powers of s, with h = b(s)/a(s)."""
    weight = np.ones(len(s))
    for _ in range(ITERATIONS):
        columns = [s**k / weight for k in range(zeros + 1)]
        columns += [-h * s**k / weight for k in range(1, poles + 1)]
        solution = _solve(columns, h / weight)
        b = solution[:zeros + 1]
        a = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.abs(np.polyval(a[::-1], s))
    return b, a


def split_poles(a):
    """The real pole wr and the pair (wi, qi) of a third-order denominator, in rad/s.

    D(s) = (1 + s/wr)(1 + s/(qi wi) + s^2/wi^2). With three real poles the
    highest is taken as wr and the other two as an overdamped pair.
    """
    if len(a) != 4 or a[3] == 0:
        raise FitError("the denominator is not of third order")
    roots = np.roots(a[::-1])
    if np.any(roots.real >= 0):
        raise FitError(f"unstable or marginal pole: {roots}")
    real = sorted((r.real for r in roots if abs(r.imag) <= 1e-9 * abs(r)), key=abs)
    if len(real) == 1:
        wr = -real[0]
        pair = next(r for r in roots if r.imag > 1e-9 * abs(r))
        wi = abs(pair)
        qi = wi / (-2 * pair.real)
    elif len(real) == 3:
        wr = -real[2]
        wi = math.sqrt(real[0] * real[1])
        qi = wi / -(real[0] + real[1])
    else:
        raise FitError(f"poles cannot be split: {roots}")
    return wr, wi, qi


def denominator(s, wr, wi, qi):
    return (1 + s / wr) * (1 + s / (qi * wi) + (s / wi) ** 2)


# ----------------------------------------------------------------------------
# Small-signal parameters
# ----------------------------------------------------------------------------

def fit_small_signal(frequency, y11, y21, y22):
    """Model parameters of gain_cell_va from the cell's Y-parameters.

    Gm = -gm0 (1 + tz1 s + tz2 s^2) / D
    Yin = s cin + s (cm0 + cm1 s + cm2 s^2) / D
    Yout = gout + s cout + s (co0 + co1 s + co2 s^2) / D
    """
    span = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if np.count_nonzero(span) < 20:
        raise FitError(f"only {np.count_nonzero(span)} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    s = 2j * np.pi * frequency[span]

    b, a = fit_rational(s, y21[span], zeros=2, poles=3)
    if b[0] >= 0:
        raise FitError(f"low-frequency Gm has the wrong sign: {b[0]:.4g} S")
    wr, wi, qi = split_poles(a)
    d = denominator(s, wr, wi, qi)

    gate = _solve([s, s / d, s**2 / d, s**3 / d], y11[span])
    drain = _solve([np.ones_like(s), s, s / d, s**2 / d, s**3 / d], y22[span])
    return {
        "gm0": -b[0], "tz1": b[1] / b[0], "tz2": b[2] / b[0],
        "wr": wr, "wi": wi, "qi": qi,
        "cin": gate[0], "cm0": gate[1], "cm1": gate[2], "cm2": gate[3],
        "gout": drain[0], "cout": drain[1], "co0": drain[2], "co1": drain[3], "co2": drain[4],
    }


def model_y(frequency, p):
    """Y11, Y21, Y22 of the model with parameters p, for checking a fit."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    d = denominator(s, p["wr"], p["wi"], p["qi"])
    y11 = s * p["cin"] + s * (p["cm0"] + p["cm1"] * s + p["cm2"] * s**2) / d
    y21 = -p["gm0"] * (1 + p["tz1"] * s + p["tz2"] * s**2) / d
    y22 = p["gout"] + s * p["cout"] + s * (p["co0"] + p["co1"] * s + p["co2"] * s**2) / d
    return y11, y21, y22


# ----------------------------------------------------------------------------
# Third-order term from the DC sweeps
# ----------------------------------------------------------------------------

def taylor(offset, current, span=DC_SPAN_V, degree=5):
    """First three Taylor coefficients (A/V, A/V^2, A/V^3) of current(offset) at offset 0."""
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    if offset.shape != current.shape or not np.all(np.isfinite(current)):
        raise FitError("DC sweep is not a finite curve")
    inside = np.abs(offset) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < degree + 3 or offset[inside].min() > -0.9 * span or offset[inside].max() < 0.9 * span:
        raise FitError(f"DC sweep does not cover +-{span:g} V around the bias with enough points")
    coefficients = np.polynomial.polynomial.polyfit(offset[inside], current[inside], degree)
    return coefficients[1], coefficients[2], coefficients[3]


def third_order(first, second, gm_band):
    """Input-referred third-order coefficient a3 (1/V^2) of the two-stage cell.

    first holds M1's drain current against the gate offset, second M2's
    against its own gate offset, each as (k1, k2, k3). The interstage turns
    M1's current into M2's gate voltage with -z, where z is set so that the
    cascade gives gm_band, the cell's Gm in the band. The M2 gate then sees
    v2 = -z i1, and the v^3 term over the v term of i2(v2(v)) is a3.
    """
    g1, g2, g3 = first
    h1, h2, h3 = second
    if g1 <= 0 or h1 <= 0 or gm_band <= 0:
        raise FitError("a stage has no gain in the DC sweep")
    z = gm_band / (g1 * h1)
    return g3 / g1 - 2 * (h2 / h1) * z * g2 + (h3 / h1) * z**2 * g1**2


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

CARD_ORDER = ("vgs0", "vds0", "id0", "cin", "cm0", "cm1", "cm2", "gm0", "tz1", "tz2",
              "wi", "qi", "wr", "a3", "gout", "cout", "co0", "co1", "co2")


def model_card(name, parameters):
    """A .model line of gain_cell_va with every parameter given."""
    missing = [key for key in CARD_ORDER if key not in parameters]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    values = [f"{key}={parameters[key]:.8g}" for key in CARD_ORDER]
    for key, value in zip(CARD_ORDER, (parameters[key] for key in CARD_ORDER)):
        if not math.isfinite(value):
            raise FitError(f"{key} is not finite")
    lines = [f".model {name} gain_cell_va"]
    lines += [f"+ {' '.join(values[k:k + 4])}" for k in range(0, len(values), 4)]
    return "\n".join(lines) + "\n"
