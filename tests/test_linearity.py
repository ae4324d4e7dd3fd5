# ============================================================================
# test_linearity.py     IIP3 and 1 dB compression readers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda.linearity import dbm, emf_amplitude, iip3_dbm, p1db_dbm  # noqa: E402
from phoda.tone import tone_amplitude                             # noqa: E402

# Two tones on a 50 MHz grid, so that a 20 ns window holds each whole
TONE_LOW_HZ  = 5.95e9
TONE_HIGH_HZ = 6.05e9
WINDOW_S     = 20e-9


# ----------------------------------------------------------------------------
# Power and amplitude
# ----------------------------------------------------------------------------

def test_dbm_of_one_volt():
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm(-1.0) == pytest.approx(10.0, abs=1e-12)
    assert dbm(1j) == pytest.approx(10.0, abs=1e-12)
    assert dbm(0.1, resistance=100) == pytest.approx(-13.0103, abs=1e-4)


@pytest.mark.parametrize("power", [-30.0, -7.5, 0.0, 10.0])
def test_emf_is_twice_the_matched_port_voltage(power):
    assert dbm(emf_amplitude(power) / 2) == pytest.approx(power, abs=1e-12)


def test_emf_of_ten_dbm():
    assert emf_amplitude(10.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("amplitude", [0.0, math.nan, math.inf])
def test_no_power_refused(amplitude):
    with pytest.raises(ValueError):
        dbm(amplitude)


# ----------------------------------------------------------------------------
# IIP3
# ----------------------------------------------------------------------------

def test_iip3_of_memoryless_cubic():
    # y = a1 x + a3 x^3 puts IM3 at 3/4 |a3| A^3, so IIP3 is sqrt(4/3 |a1/a3|)
    a1, a3 = 5.0, -40.0
    p_in = -30.0
    amplitude = emf_amplitude(p_in) / 2
    time = np.arange(0, WINDOW_S + 0.1e-9, 5e-12)
    x = amplitude * (np.cos(2 * math.pi * TONE_LOW_HZ * time) + np.cos(2 * math.pi * TONE_HIGH_HZ * time))
    y = a1 * x + a3 * x**3

    def tone(frequency):
        return tone_amplitude(time, y, frequency, 0.0, WINDOW_S)

    fundamentals = [tone(TONE_LOW_HZ), tone(TONE_HIGH_HZ)]
    products = [tone(2 * TONE_LOW_HZ - TONE_HIGH_HZ), tone(2 * TONE_HIGH_HZ - TONE_LOW_HZ)]
    assert abs(products[0]) == pytest.approx(0.75 * abs(a3) * amplitude**3, rel=1e-3)

    expected = dbm(math.sqrt(4 / 3 * abs(a1 / a3)))
    assert iip3_dbm(p_in, fundamentals, products) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("fundamentals", [(0.10, 0.08), (0.08, 0.10)])
@pytest.mark.parametrize("products", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_iip3_worst_product_weaker_tone(fundamentals, products):
    expected = -20.0 + (dbm(0.08) - dbm(2e-4)) / 2
    assert iip3_dbm(-20.0, fundamentals, products) == pytest.approx(expected, abs=1e-12)


def test_iip3_product_above_tone_refused():
    with pytest.raises(ValueError, match="above the tone"):
        iip3_dbm(-20.0, (0.1, 0.1), (1e-3, 0.2))


def test_iip3_wrong_count_refused():
    with pytest.raises(ValueError):
        iip3_dbm(-20.0, (0.1,), (1e-3, 1e-3))
    with pytest.raises(ValueError):
        iip3_dbm(-20.0, (0.1, 0.1), (1e-3, 1e-3, 1e-3))


# ----------------------------------------------------------------------------
# 1 dB compression
# ----------------------------------------------------------------------------

# Rapp limiter: out = G A / (1 + (G A / Asat)^(2 q))^(1 / (2 q))
GAIN      = 10 ** (14 / 20)
SATURATED = 0.5
SHARPNESS = 2


def rapp_sweep(p_in):
    amplitude = GAIN * np.array([emf_amplitude(p) / 2 for p in p_in])
    out = amplitude / (1 + (amplitude / SATURATED) ** (2 * SHARPNESS)) ** (1 / (2 * SHARPNESS))
    return np.array([dbm(value) for value in out])


def test_p1db_of_rapp_limiter():
    p_in = np.arange(-40.0, 0.01, 0.25)
    expected = dbm(SATURATED / GAIN * (10 ** (SHARPNESS / 10) - 1) ** (1 / (2 * SHARPNESS)))
    assert p1db_dbm(p_in, rapp_sweep(p_in)) == pytest.approx(expected, abs=0.02)


def test_p1db_interpolates():
    p_in = [-20.0, -10.0, -5.0, 0.0]
    p_out = [-6.0, 4.0, 8.5, 12.0]
    assert p1db_dbm(p_in, p_out) == pytest.approx(-5.0 + 5.0 * 0.5 / 1.5, abs=1e-12)


def test_no_compression_refused():
    p_in = np.arange(-30.0, -19.0, 1.0)
    with pytest.raises(ValueError, match="falls only"):
        p1db_dbm(p_in, p_in + 14.0)


def test_falling_power_refused():
    p_in = np.array([-10.0, -12.0, -8.0, -6.0])
    with pytest.raises(ValueError, match="does not rise"):
        p1db_dbm(p_in, p_in + 14.0)


def test_nan_refused():
    p_in = np.arange(-20.0, 1.0, 1.0)
    p_out = rapp_sweep(p_in)
    p_out[5] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        p1db_dbm(p_in, p_out)


@pytest.mark.parametrize("p_in, p_out", [
    ([-20.0, -10.0, 0.0], [-6.0, 4.0]),
    ([-20.0, -10.0], [-6.0, 4.0]),
    ([[-20.0, -10.0, 0.0]], [[-6.0, 4.0, 12.0]]),
])
def test_wrong_lengths_refused(p_in, p_out):
    with pytest.raises(ValueError, match="equal 1-D"):
        p1db_dbm(p_in, p_out)
