# ============================================================================
# test_rf.py            RF figures on networks with known answers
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

from phoda import rf  # noqa: E402
from phoda.spicedata import read_wrdata  # noqa: E402

KT4_300 = 4 * 1.380649e-23 * 300.15      # 4kT at 27 C

# L pad: 25 ohm in series from port 1, 100 ohm shunt at port 2. From its
# ABCD matrix [[1.25, 25], [0.01, 1]] in 50 ohm:
L_PAD_S21 = 2 / 3.25
L_PAD_S11 = 0.25 / 3.25
L_PAD_S22 = -0.25 / 3.25
L_PAD_K = 1.5
L_PAD_DELTA = 1.25 / 3.25
# Its available gain is (100/175)^2 * 200 / (4 * 300/7), so F = 2.625.
L_PAD_F = 2.625

L_PAD_DECK = """\
L pad in both directions
Vf  sf  0   dc 0 ac 1
Rsf sf  p1f 50
R1f p1f p2f 25
R2f p2f 0   100
Rlf p2f 0   50 noisy=0
Vr  sr  0   dc 0 ac 1
Rsr sr  p2r 50
R1r p1r p2r 25
R2r p2r 0   100
Rlr p1r 0   50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 200 0.1e9 20e9
wrdata ac.txt v(p1f) v(p2f) v(p1r) v(p2r)
noise v(p2f) Vf lin 200 0.1e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def port_voltages(s, emf=1.0):
    """Port voltages of the two AC runs for S-parameters s (n, 2, 2)."""
    return (emf / 2 * (1 + s[:, 0, 0]), emf / 2 * s[:, 1, 0],
            emf / 2 * s[:, 0, 1], emf / 2 * (1 + s[:, 1, 1]))


def network(freq, s11, s21, s12, s22):
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return rf.sparams_from_ac(freq, *port_voltages(s))


def db(value):
    return 20 * math.log10(abs(value))


BAND = np.linspace(3.1e9, 10.6e9, 4)


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def test_sparams_known_network():
    freq = np.array([1e9, 2e9, 3e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.2, 0.1j, -0.3]
    s[:, 1, 0] = [3.0, 2.5 - 1j, -2.0j]
    s[:, 0, 1] = [0.05, 0.02j, -0.01]
    s[:, 1, 1] = [-0.1j, 0.4, 0.25 + 0.25j]

    net = rf.sparams_from_ac(freq, *port_voltages(s, emf=2.0), emf=2.0)

    np.testing.assert_allclose(net.s, s, atol=1e-12)
    np.testing.assert_allclose(net.z0, 50.0)
    np.testing.assert_allclose(net.f, freq)


def test_sparams_reject_bad_input():
    freq = np.array([1e9, 2e9])
    good = np.array([0.5, 0.5], dtype=complex)
    with pytest.raises(ValueError):
        rf.sparams_from_ac(freq, np.array([0.5, np.nan]), good, good, good)
    with pytest.raises(ValueError):
        rf.sparams_from_ac(freq, good[:1], good, good, good)
    with pytest.raises(ValueError):
        rf.sparams_from_ac(freq[::-1], good, good, good, good)
    with pytest.raises(ValueError):
        rf.sparams_from_ac(freq, good, good, good, good, emf=0.0)


# ----------------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------------

def test_band_figures_attenuator():
    n = len(BAND)
    net = network(BAND, np.full(n, 0.01), np.full(n, 0.5), np.full(n, 0.25), np.full(n, -0.02))
    figures = rf.band_figures(net)

    assert figures["s21_avg_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s21_flat_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-40.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-33.9794, abs=1e-4)
    assert figures["s12_max_db"] == pytest.approx(-12.0412, abs=1e-4)


def test_s21_at_one_frequency():
    freq = np.array([3.1e9, 6e9, 10.6e9])
    net = network(freq, np.zeros(3), np.array([2.0, 4.0, -1.0]), np.full(3, 0.01), np.zeros(3))

    assert rf.s21_db_at(net, 6e9) == pytest.approx(12.0412, abs=1e-4)
    assert rf.s21_db_at(net, 10.6e9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        rf.s21_db_at(net, 5e9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_figures_pick_worst(order):
    # Points at 1 GHz and 15 GHz lie outside the band and must be ignored.
    freq = np.concatenate(([1e9], BAND, [15e9]))
    gain_db = np.array([0.0, 5.0, 6.0, 5.0])[::order]
    s21 = np.concatenate(([100.0], 10 ** (gain_db / 20), [0.01]))
    s11 = np.concatenate(([0.9], np.array([0.1, 0.3, 0.2, 0.05])[::order], [0.9]))
    s22 = np.concatenate(([0.9], np.array([0.2, 0.05, 0.1, 0.4])[::order], [0.9]))
    s12 = np.concatenate(([0.9], np.array([0.01, 0.02, 0.03, 0.001])[::order], [0.9]))
    figures = rf.band_figures(network(freq, s11, s21, s12, s22))

    assert figures["s21_avg_db"] == pytest.approx(4.0, abs=1e-9)
    assert figures["s21_flat_db"] == pytest.approx(4.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(db(0.3), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(db(0.4), abs=1e-9)
    assert figures["s12_max_db"] == pytest.approx(db(0.03), abs=1e-9)


def test_flatness_above_average():
    gain_db = np.array([0.0, 1.0, 2.0, 9.0])
    n = len(BAND)
    net = network(BAND, np.zeros(n), 10 ** (gain_db / 20), np.full(n, 0.01), np.zeros(n))
    assert rf.band_figures(net)["s21_flat_db"] == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("freq", [
    np.linspace(3.2e9, 10.6e9, 10),
    np.linspace(3.1e9, 10.5e9, 10),
    np.array([1e9, 20e9]),
    np.array([1e9, 5e9, 20e9]),
])
def test_band_not_covered(freq):
    n = len(freq)
    net = network(freq, np.zeros(n), np.full(n, 0.5), np.full(n, 0.5), np.zeros(n))
    with pytest.raises(ValueError):
        rf.band_figures(net)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def test_stability_attenuator():
    freq = np.array([0.1e9, 20e9])
    net = network(freq, np.zeros(2), np.full(2, 0.5), np.full(2, 0.5), np.zeros(2))
    figures = rf.stability(net)

    assert figures["k_min"] == pytest.approx(2.125, abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_pick_worst(order):
    # First point: K = 0.0116 / 0.2 = 0.058, |delta| = 0.54.
    # Second point: K = 1.6561 / 1.62, |delta| = 0.81.
    freq = np.array([0.1e9, 20e9])
    s11 = np.array([0.8, 0.0])[::order]
    s21 = np.array([1.0, 0.9])[::order]
    s12 = np.array([0.1, 0.9])[::order]
    s22 = np.array([0.8, 0.0])[::order]
    figures = rf.stability(network(freq, s11, s21, s12, s22))

    assert figures["k_min"] == pytest.approx(0.058, abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.81, abs=1e-12)


def test_stability_sign_of_delta():
    # delta = 0.25 + 0.4, K = (0.5 + 0.4225) / 0.8
    freq = np.array([0.1e9, 20e9])
    net = network(freq, np.full(2, 0.5), np.full(2, 2.0), np.full(2, -0.2), np.full(2, 0.5))
    figures = rf.stability(net)

    assert figures["k_min"] == pytest.approx(1.153125, abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.65, abs=1e-12)


def test_stability_band_not_covered():
    freq = np.array([0.2e9, 20e9])
    net = network(freq, np.zeros(2), np.full(2, 0.5), np.full(2, 0.5), np.zeros(2))
    with pytest.raises(ValueError):
        rf.stability(net)


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

def test_noise_matched_resistor():
    # 50 ohm source into a 50 ohm load: the load doubles the noise.
    density = np.full(len(BAND), math.sqrt(2 * KT4_300 * 50))
    assert rf.noise_figure(BAND, density, 27.0) == pytest.approx(3.0103, abs=1e-4)


def test_noise_uses_simulation_temperature():
    kelvin = 233.15
    density = np.full(len(BAND), math.sqrt(4 * 4 * 1.380649e-23 * kelvin * 100))
    assert rf.noise_figure(BAND, density, -40.0, r_source=100.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_pick_worst(order):
    factor = np.array([2.0, 4.0, 3.0, 1.5])[::order]
    density = np.sqrt(factor * KT4_300 * 50)
    assert rf.noise_figure(BAND, density, 27.0) == pytest.approx(6.0206, abs=1e-4)


def test_noise_reject_bad_input():
    density = np.full(len(BAND), math.sqrt(2 * KT4_300 * 50))
    with pytest.raises(ValueError, match="below 1"):
        rf.noise_figure(BAND, density / 2, 27.0)
    with pytest.raises(ValueError):
        rf.noise_figure(BAND, np.where(BAND > 5e9, np.nan, density), 27.0)
    with pytest.raises(ValueError):
        rf.noise_figure(BAND[:-1], density[:-1], 27.0)
    with pytest.raises(ValueError):
        rf.noise_figure(BAND, density[:-1], 27.0)


# ----------------------------------------------------------------------------
# Detector gain
# ----------------------------------------------------------------------------

def test_detector_gain():
    assert rf.detector_gain(4e-3, 1e-3, -3.0) == pytest.approx(3.0206, abs=1e-4)
    assert rf.detector_gain(1e-3, 4e-3, 0.5) == pytest.approx(-5.5206, abs=1e-4)


@pytest.mark.parametrize("dv_out, dv_in", [(0.0, 1e-3), (1e-3, -1e-3), (float("nan"), 1e-3), (1e-3, 0.0)])
def test_detector_gain_rejects(dv_out, dv_in):
    with pytest.raises(ValueError):
        rf.detector_gain(dv_out, dv_in, 0.0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_worst_helpers(values):
    assert rf.worst_high(values) == 3.0
    assert rf.worst_high(values[::-1]) == 3.0
    assert rf.worst_low(values) == 1.0
    assert rf.worst_low(values[::-1]) == 1.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_helpers_reject(values):
    with pytest.raises(ValueError):
        rf.worst_high(values)
    with pytest.raises(ValueError):
        rf.worst_low(values)


# ----------------------------------------------------------------------------
# Whole chain on an L pad simulated by ngspice
# ----------------------------------------------------------------------------

def test_l_pad_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (tmp_path / "deck.sp").write_text(L_PAD_DECK)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    ac = read_wrdata(tmp_path / "ac.txt", ["v(p1f)", "v(p2f)", "v(p1r)", "v(p2r)"])
    noise = read_wrdata(tmp_path / "noise.txt", ["inoise_spectrum"])
    net = rf.sparams_from_ac(ac["frequency"], ac["v(p1f)"], ac["v(p2f)"], ac["v(p1r)"], ac["v(p2r)"])

    np.testing.assert_allclose(net.s[:, 0, 0], L_PAD_S11, atol=1e-8)
    np.testing.assert_allclose(net.s[:, 1, 1], L_PAD_S22, atol=1e-8)
    np.testing.assert_allclose(net.s[:, 1, 0], L_PAD_S21, atol=1e-8)
    np.testing.assert_allclose(net.s[:, 0, 1], L_PAD_S21, atol=1e-8)

    figures = rf.band_figures(net)
    assert figures["s21_avg_db"] == pytest.approx(db(L_PAD_S21), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(db(L_PAD_S11), abs=1e-5)
    assert figures["s22_max_db"] == pytest.approx(db(L_PAD_S22), abs=1e-5)

    figures = rf.stability(net)
    assert figures["k_min"] == pytest.approx(L_PAD_K, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(L_PAD_DELTA, abs=1e-7)

    nf = rf.noise_figure(noise["frequency"], noise["inoise_spectrum"], 27.0)
    assert nf == pytest.approx(10 * math.log10(L_PAD_F), abs=1e-4)
