# ============================================================================
# test_loop.py          Tian probe and phase margin on known loops
# ============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda import loop  # noqa: E402
from phoda.spicedata import read_wrdata  # noqa: E402

# Two-pole loop broken between its driver (rout) and its load (rl). With
# rout = rl the divider halves the amplifier's gain, so a probe that sees
# only one side of the break is off by about a factor of two.
A0 = 200.0
R_OUT = 1e3
R_LOAD = 1e3
F1 = 1e6
F2 = 100e6
T0 = A0 * R_LOAD / (R_LOAD + R_OUT)

LOOP_DECK = """\
Tian probe on a two-pole loop
eamp    o  0 p2 0 {gain}
rout    o  a {rout}
vtian   b  a dc 0 ac {{av}}
itian   0  b dc 0 ac {{ai}}
rl      b  0 {rload}
e1      n1 0 b  0 1
r1      n1 p1 1k
c1      p1 0 {c1}
e2      n2 0 p1 0 1
r2      n2 p2 1k
c2      p2 0 {c2}
.param av=1 ai=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e3 1e11
wrdata voltage.txt v(a) v(b)
alterparam av=0
alterparam ai=1
reset
ac dec 50 1e3 1e11
wrdata current.txt i(vtian)
.endc
.end
"""


def analytic_gain(freq, sign=1):
    return sign * T0 / ((1 + 1j * freq / F1) * (1 + 1j * freq / F2))


def analytic_margin():
    # |T| = 1 is a quadratic in f^2
    a = 1 / (F1 * F2) ** 2
    b = 1 / F1 ** 2 + 1 / F2 ** 2
    c = 1 - T0 ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / F1) + math.atan(crossing / F2))


def simulate(folder, sign):
    """Loop gain of the two-pole loop from ngspice, inverting for sign = 1."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = LOOP_DECK.format(gain=-sign * A0, rout=R_OUT, rload=R_LOAD,
                            c1=1 / (2 * math.pi * 1e3 * F1), c2=1 / (2 * math.pi * 1e3 * F2))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = read_wrdata(folder / "voltage.txt", ["v(a)", "v(b)"])
    current = read_wrdata(folder / "current.txt", ["i(vtian)"])
    np.testing.assert_array_equal(voltage["frequency"], current["frequency"])
    freq = voltage["frequency"]
    return freq, loop.loop_gain(voltage["v(a)"], voltage["v(b)"], current["i(vtian)"])


# ----------------------------------------------------------------------------
# Known loop simulated by ngspice
# ----------------------------------------------------------------------------

def test_negative_feedback_loop(tmp_path):
    freq, gain = simulate(tmp_path, 1)
    assert abs(gain[0]) == pytest.approx(T0, rel=1e-3)
    assert gain[0].real > 0
    np.testing.assert_allclose(gain, analytic_gain(freq), rtol=1e-3, atol=1e-9)
    assert loop.phase_margin(freq, gain) == pytest.approx(analytic_margin(), abs=1.0)


def test_positive_feedback_loop(tmp_path):
    freq, gain = simulate(tmp_path, -1)
    assert abs(gain[0]) == pytest.approx(T0, rel=1e-3)
    assert gain[0].real < 0
    np.testing.assert_allclose(gain, analytic_gain(freq, -1), rtol=1e-3, atol=1e-9)
    assert loop.phase_margin(freq, gain) == pytest.approx(analytic_margin() - 180, abs=1.0)


def test_one_side_of_the_break_is_not_enough(tmp_path):
    """Each run alone is off the loop gain, so both injections count."""
    freq, gain = simulate(tmp_path, 1)
    voltage = read_wrdata(tmp_path / "voltage.txt", ["v(a)", "v(b)"])
    current = read_wrdata(tmp_path / "current.txt", ["i(vtian)"])
    t_voltage = -voltage["v(a)"][0] / voltage["v(b)"][0]
    t_current = current["i(vtian)"][0] / (1 - current["i(vtian)"][0])
    assert t_voltage.real == pytest.approx(A0 + R_OUT / R_LOAD, rel=1e-3)
    assert t_current.real == pytest.approx((A0 + 1) * R_LOAD / R_OUT, rel=1e-3)


# ----------------------------------------------------------------------------
# Loop gain from given runs
# ----------------------------------------------------------------------------

def test_loop_gain_ideal_break():
    """An ideal voltage driver makes Ti infinite, so T = Tv."""
    gain = loop.loop_gain([-3.0 + 0j], [1.0 + 0j], [1 - 1e-9 + 0j])
    assert gain[0] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("args", [
    ([], [], []),
    ([1.0], [1.0, 2.0], [1.0]),
    ([np.nan], [1.0], [0.5]),
    ([1.0], [0.0], [0.5]),
    ([1.0], [1.0], [1.0]),
])
def test_loop_gain_rejects(args):
    with pytest.raises(ValueError):
        loop.loop_gain(*args)


def test_loop_gain_rejects_no_injection():
    with pytest.raises(ValueError):
        loop.loop_gain([1.0], [1.0], [0.5], i_injected=0)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

FREQ = np.logspace(6, 11, 501)


def band_pass(low, high, peak, order=2):
    """Loop gain with a zero at DC, a pole at low and `order` poles at high."""
    s = 1j * FREQ
    return peak * (s / low) / (1 + s / low) / (1 + s / high) ** order


def test_two_pole_loop():
    gain = T0 / ((1 + 1j * FREQ / F1) * (1 + 1j * FREQ / F2))
    assert loop.phase_margin(FREQ, gain) == pytest.approx(analytic_margin(), abs=0.2)


def test_band_pass_low_crossing_leads():
    """The low crossing of an AC-coupled loop leads, and its margin is 180 - phase."""
    gain = band_pass(1e8, 1e12, 10, order=1)
    found = loop.crossings(FREQ, gain)
    assert len(found) == 1
    frequency, margin = found[0]
    lead = math.degrees(math.atan(1e8 / frequency))
    assert frequency == pytest.approx(1e8 / math.sqrt(99), rel=0.01)
    assert margin == pytest.approx(180 - lead, abs=0.2)


@pytest.mark.parametrize("worst", ["low", "high"])
def test_least_of_several_crossings(worst):
    """Two crossings, either of which may be the worse one."""
    if worst == "high":
        gain = band_pass(1e8, 3e9, 30, order=2)
    else:
        gain = band_pass(1e8, 1e9, 30, order=1) * (1j * FREQ / 1e8) / (1 + 1j * FREQ / 1e8)
    found = loop.crossings(FREQ, gain)
    assert len(found) == 2
    low, high = (margin for _, margin in found)
    assert (low < high) == (worst == "low")
    assert loop.phase_margin(FREQ, gain) == min(low, high)
    for frequency, margin in found:
        exact = np.interp(np.log10(frequency), np.log10(FREQ), np.degrees(np.unwrap(np.angle(gain))))
        assert margin == pytest.approx(180 - abs(exact), abs=0.2)


def test_resonance_adds_crossings():
    """A resonance above unity after the main crossing adds two, both round -1."""
    s = 1j * FREQ
    gain = 10 / (1 + s / 1e7) / (1 + s / (2e9 * 50) + (s / 2e9) ** 2)
    found = loop.crossings(FREQ, gain)
    assert len(found) == 3
    assert found[0][1] > 0
    assert found[1][1] < 0 and found[2][1] < 0
    assert loop.phase_margin(FREQ, gain) == min(margin for _, margin in found)


def test_conditionally_stable_loop():
    """Lagging past -180 and back while |T| > 1 is no encirclement."""
    s = 1j * FREQ
    gain = 1e4 * (1 + s / 1e8) ** 2 / (1 + s / 1e7) ** 3 / (1 + s / 1e10)
    assert np.min(np.unwrap(np.angle(gain))) < -math.pi
    found = loop.crossings(FREQ, gain)
    assert len(found) == 1
    frequency, margin = found[0]
    lag = 3 * math.atan(frequency / 1e7) - 2 * math.atan(frequency / 1e8) + math.atan(frequency / 1e10)
    assert margin == pytest.approx(180 - math.degrees(lag), abs=0.2)
    assert margin > 0


def test_too_much_lead_is_negative():
    """An AC-coupled loop that reaches unity leading by more than 180 degrees goes round -1."""
    s = 1j * FREQ
    gain = 30 * (s / 1e8) ** 3 / (1 + s / 1e8) ** 3 / (1 + s / 1e9)
    found = loop.crossings(FREQ, gain)
    assert len(found) == 2
    frequency, margin = found[0]
    lead = 3 * (90 - math.degrees(math.atan(frequency / 1e8))) - math.degrees(math.atan(frequency / 1e9))
    assert lead > 180
    assert margin == pytest.approx(180 - lead, abs=0.2)
    assert found[1][1] < 0


def test_lag_past_half_turn_is_negative():
    gain = 10 / (1 + 1j * FREQ / 1e7) ** 4
    margin = loop.phase_margin(FREQ, gain)
    assert margin < 0
    lag = 4 * math.degrees(math.atan(math.sqrt(10 ** 0.5 - 1)))
    assert margin == pytest.approx(180 - lag, abs=0.5)


def test_positive_feedback_at_the_low_end():
    """A stretch from the low end is taken to run on to DC, where T = -10 goes round -1."""
    gain = -10 / (1 + 1j * FREQ / 1e7)
    margin = loop.phase_margin(FREQ, gain)
    lag = math.degrees(math.atan(math.sqrt(99)))
    assert margin == pytest.approx(-lag, abs=0.2)


def test_no_crossing():
    assert loop.phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e8)) == 180.0
    assert loop.crossings(FREQ, np.zeros(FREQ.size, complex)) == []


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1e6], [2.0]),
    ([1e6, 2e6], [2.0]),
    ([1e6, 2e6, 3e6], [2.0, np.nan, 0.5]),
    ([1e6, np.nan, 3e6], [2.0, 1.0, 0.5]),
    ([1e6, 3e6, 2e6], [2.0, 1.0, 0.5]),
    ([1e6, 1e6, 2e6], [2.0, 1.0, 0.5]),
    ([0.0, 1e6, 2e6], [2.0, 1.0, 0.5]),
    ([1e6, 2e6, 3e6], [2.0, 0.5, 2.0]),
    ([[1e6, 2e6]], [[2.0, 0.5]]),
])
def test_phase_margin_rejects(freq, gain):
    with pytest.raises(ValueError):
        loop.phase_margin(freq, gain)
