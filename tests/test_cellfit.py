# ============================================================================
# test_cellfit.py       gain cell model fitted from block-run data
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda import cellfit                  # noqa: E402
from phoda.cellfit import FitError         # noqa: E402


# Block-run sweep of the model bench
FREQUENCY = np.linspace(0.1e9, 20e9, 200)

# Parameters of the size the bench fits at tt
KNOWN = {
    "gm0":  70e-3,     "tz1":  -8e-12,    "tz2":  3.4e-23,
    "wr":   4.2e10,    "wi":   8.8e10,    "qi":   2.2,
    "cin":  87e-15,    "cm0":  62e-15,    "cm1":  1.9e-25,  "cm2":  1.2e-35,
    "gout": 0.17e-3,   "cout": 121e-15,   "co0":  15e-15,   "co1":  6.1e-25,  "co2":  7.5e-36,
}

CARD = {
    "vgs0": 0.807, "vds0": 1.035, "id0": 5.0e-3, "a3": -10.4,
    **KNOWN,
}


def runs(parameters, frequency=FREQUENCY):
    """Port currents of the two AC runs, as ngspice gives them for 1 V drives."""
    y11, y21, y22 = cellfit.model_y(frequency, parameters)
    y12 = np.full_like(y11, 1e-6j)
    forward = {"frequency": frequency, "i(vgate)": -y11, "i(vdrain)": -y21}
    reverse = {"frequency": frequency, "i(vgate)": -y12, "i(vdrain)": -y22}
    return forward, reverse


def fitted(parameters):
    frequency, y11, y21, _, y22 = cellfit.y_params(*runs(parameters))
    return cellfit.fit_small_signal(frequency, y11, y21, y22)


def d_coefficients(wr, wi, qi):
    """Ascending coefficients of D(s) = (1 + s/wr)(1 + s/(qi wi) + s^2/wi^2)."""
    return np.polynomial.polynomial.polymul([1, 1 / wr], [1, 1 / (qi * wi), 1 / wi**2])


# ----------------------------------------------------------------------------
# Small-signal fit
# ----------------------------------------------------------------------------

def test_y_params_signs():
    forward, reverse = runs(KNOWN)
    frequency, y11, y21, y12, y22 = cellfit.y_params(forward, reverse)
    model11, model21, model22 = cellfit.model_y(frequency, KNOWN)
    assert np.allclose(y11, model11, rtol=1e-12)
    assert np.allclose(y21, model21, rtol=1e-12)
    assert np.allclose(y22, model22, rtol=1e-12)
    assert y21[0].real < 0


def test_fit_recovers_parameters():
    result = fitted(KNOWN)
    for key, value in KNOWN.items():
        assert result[key] == pytest.approx(value, rel=1e-6), key


def test_doubled_transconductance():
    forward, reverse = runs(KNOWN)
    forward["i(vdrain)"] = 2 * forward["i(vdrain)"]
    frequency, y11, y21, _, y22 = cellfit.y_params(forward, reverse)
    result = cellfit.fit_small_signal(frequency, y11, y21, y22)
    assert result["gm0"] == pytest.approx(2 * KNOWN["gm0"], rel=1e-6)
    assert result["wi"] == pytest.approx(KNOWN["wi"], rel=1e-6)
    assert result["cin"] == pytest.approx(KNOWN["cin"], rel=1e-6)


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

def test_split_real_pole_and_pair():
    wr, wi, qi = cellfit.split_poles(d_coefficients(4.2e10, 8.8e10, 2.2))
    assert (wr, wi, qi) == pytest.approx((4.2e10, 8.8e10, 2.2), rel=1e-9)


def test_split_three_real_poles():
    poles = (1e10, 3e10, 9e10)
    a = np.polynomial.polynomial.polymul(np.polynomial.polynomial.polymul([1, 1 / poles[0]], [1, 1 / poles[1]]),
                                         [1, 1 / poles[2]])
    wr, wi, qi = cellfit.split_poles(a)
    assert wr == pytest.approx(9e10, rel=1e-9)
    assert wi == pytest.approx(math.sqrt(3e20), rel=1e-9)
    assert qi == pytest.approx(math.sqrt(3e20) / 4e10, rel=1e-9)
    assert qi < 0.5

    s = 2j * np.pi * FREQUENCY
    assert np.allclose(cellfit.denominator(s, wr, wi, qi), np.polyval(a[::-1], s), rtol=1e-9)


def test_unstable_pole_refused():
    # A pair at +-1e10 j with a real part of +1e9
    pair = np.polynomial.polynomial.polyfromroots([1e9 + 1e10j, 1e9 - 1e10j]).real
    a = np.polynomial.polynomial.polymul([1, 1 / 4e10], pair / pair[0])
    with pytest.raises(FitError, match="unstable"):
        cellfit.split_poles(a)


# ----------------------------------------------------------------------------
# Third-order term
# ----------------------------------------------------------------------------

def test_taylor_of_known_polynomial():
    offset = np.arange(-0.2, 0.2 + 1e-9, 0.005)
    current = 5e-3 + 0.07 * offset - 0.12 * offset**2 + 0.35 * offset**3 + 0.8 * offset**4
    assert cellfit.taylor(offset, current) == pytest.approx((0.07, -0.12, 0.35), rel=1e-6)


def test_third_order_against_composition():
    Polynomial = np.polynomial.Polynomial
    first = (0.045, 0.21, -0.9)
    second = (0.06, -0.3, 1.4)
    z = 22.0
    i1 = Polynomial((0,) + first)
    i2 = Polynomial((0,) + second)
    cascade = i2(-z * i1)
    gm_band = z * first[0] * second[0]
    a3 = cellfit.third_order(first, second, gm_band)
    assert a3 == pytest.approx(cascade.coef[3] / cascade.coef[1], rel=1e-9)


def test_no_gain_refused():
    with pytest.raises(FitError):
        cellfit.third_order((0.0, 0.1, -0.5), (0.06, -0.3, 1.4), 0.07)
    with pytest.raises(FitError):
        cellfit.third_order((0.045, 0.1, -0.5), (-0.06, -0.3, 1.4), 0.07)


@pytest.mark.parametrize("stop, step", [(0.1, 0.005), (0.2, 0.05)])
def test_short_dc_sweep_refused(stop, step):
    offset = np.arange(-stop, stop + 1e-9, step)
    with pytest.raises(FitError):
        cellfit.taylor(offset, 0.07 * offset)


def test_dc_sweep_not_finite_refused():
    offset = np.arange(-0.2, 0.2 + 1e-9, 0.005)
    current = 0.07 * offset
    current[40] = np.nan
    with pytest.raises(FitError):
        cellfit.taylor(offset, current)
    with pytest.raises(FitError):
        cellfit.taylor(offset, current[:-1])


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------

def test_run_without_vector_refused():
    forward, reverse = runs(KNOWN)
    del reverse["i(vdrain)"]
    with pytest.raises(FitError, match="reverse run has no i\\(vdrain\\)"):
        cellfit.y_params(forward, reverse)


def test_different_frequencies_refused():
    forward, _ = runs(KNOWN)
    _, reverse = runs(KNOWN, FREQUENCY * 1.001)
    with pytest.raises(FitError, match="different frequencies"):
        cellfit.y_params(forward, reverse)


def test_nan_refused():
    forward, reverse = runs(KNOWN)
    forward["i(vgate)"][17] = complex(np.nan, 0)
    with pytest.raises(FitError, match="y11"):
        cellfit.y_params(forward, reverse)


def test_too_few_points_in_span_refused():
    frequency = np.linspace(0.1e9, 20e9, 25)
    y11, y21, y22 = cellfit.model_y(frequency, KNOWN)
    with pytest.raises(FitError, match="only"):
        cellfit.fit_small_signal(frequency, y11, y21, y22)


# ----------------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------------

def test_card_holds_every_parameter():
    card = cellfit.model_card("gain_cell_fit", CARD)
    assert card.startswith(".model gain_cell_fit gain_cell_va\n")
    for key in cellfit.CARD_ORDER:
        assert f" {key}=" in card, key


def test_card_missing_parameter_refused():
    parameters = dict(CARD)
    del parameters["co2"]
    with pytest.raises(FitError, match="co2"):
        cellfit.model_card("gain_cell_fit", parameters)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_card_non_finite_refused(value):
    with pytest.raises(FitError, match="a3"):
        cellfit.model_card("gain_cell_fit", dict(CARD, a3=value))
