# ============================================================================
# test_tone.py          Tone amplitude and the detector calibration file
# ============================================================================

import cmath
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda.tone import settled_mean, tone_amplitude, window_mean  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = 6e9
PERIOD = 1 / FREQUENCY


def uneven_time(start, stop, seed=7):
    """Steps drawn between a 60th and a 15th of a period, as a solver takes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(PERIOD / 60, PERIOD / 15, size=int((stop - start) / (PERIOD / 60)) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def test_amplitude_with_offset_and_harmonic():
    time = uneven_time(0, 20e-9)
    values = 0.35 + 0.0178 * np.cos(2 * math.pi * FREQUENCY * time + 0.4) \
        + 0.006 * np.cos(4 * math.pi * FREQUENCY * time - 1.1)
    amplitude = tone_amplitude(time, values, FREQUENCY, 2.03e-9, 19.1e-9)
    assert abs(amplitude) == pytest.approx(0.0178, rel=1e-3)
    assert cmath.phase(amplitude) == pytest.approx(0.4, abs=2e-3)


def test_phase_sign():
    time = uneven_time(0, 5e-9, seed=11)
    lagging = tone_amplitude(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 0.5e-9, 4.5e-9)
    leading = tone_amplitude(time, -np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 0.5e-9, 4.5e-9)
    assert abs(lagging) == pytest.approx(1, rel=1e-3)
    assert cmath.phase(lagging) == pytest.approx(-math.pi / 2, abs=2e-3)
    assert cmath.phase(leading) == pytest.approx(math.pi / 2, abs=2e-3)


def test_other_frequency_rejected():
    time = uneven_time(0, 10e-9, seed=3)
    values = np.cos(2 * math.pi * 12e9 * time) + np.cos(2 * math.pi * 18e9 * time)
    assert abs(tone_amplitude(time, values, FREQUENCY, 1e-9, 9e-9)) < 1e-3


@pytest.mark.parametrize("start, stop", [(-1e-9, 3e-9), (2e-9, 6e-9), (1e-9, 1e-9 + 0.9 * PERIOD)])
def test_window_not_covered(start, stop):
    time = uneven_time(0, 5e-9)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY, start, stop)


def test_too_few_points():
    time = np.linspace(0, 5e-9, 150)
    with pytest.raises(ValueError, match="step"):
        tone_amplitude(time, np.cos(2 * math.pi * FREQUENCY * time), FREQUENCY, 1e-9, 4e-9)


def test_garbled_record():
    time = uneven_time(0, 5e-9)
    values = np.cos(2 * math.pi * FREQUENCY * time)
    with_nan = values.copy()
    with_nan[len(values) // 2] = np.nan
    with pytest.raises(ValueError, match="finite"):
        tone_amplitude(time, with_nan, FREQUENCY, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="equal length"):
        tone_amplitude(time, values[:-1], FREQUENCY, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="increase"):
        tone_amplitude(time[::-1], values, FREQUENCY, 1e-9, 4e-9)
    with pytest.raises(ValueError, match="frequency"):
        tone_amplitude(time, values, float("nan"), 1e-9, 4e-9)


# ----------------------------------------------------------------------------
# Window mean
# ----------------------------------------------------------------------------

def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert window_mean(time, 2 * time + 1, 0.5, 4.5) == pytest.approx(6.0)
    assert window_mean(time, np.where(time < 3, 1.0, 3.0), 4.0, 10.0) == pytest.approx(3.0)


def test_window_mean_outside():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        window_mean(time, time, 0.6, 0.4)


# ----------------------------------------------------------------------------
# Settled level
# ----------------------------------------------------------------------------

def test_settled_mean_of_exponential():
    time = uneven_time(0, 400e-9, seed=5)
    for step in (2.4e-3, -0.7e-3):
        values = 0.5937 + step * np.exp(-time / 140e-9)
        assert settled_mean(time, values, 200e-9, 50e-9) == pytest.approx(0.5937, abs=1e-8)


def test_settled_mean_already_settled():
    time = np.linspace(0, 1e-6, 1001)
    values = 0.6 + 1e-7 * np.sin(2 * math.pi * 1e7 * time)
    assert settled_mean(time, values, 1e-6, 50e-9) == pytest.approx(0.6, abs=1e-6)


def test_settled_mean_not_settling():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="single-pole"):
        settled_mean(time, 0.6 + 1e-3 * np.sin(2 * math.pi * 4e6 * time), 1e-6, 50e-9)
    with pytest.raises(ValueError, match="single-pole"):
        settled_mean(time, 0.6 + 1e-3 * time / 1e-6, 1e-6, 50e-9)


# ----------------------------------------------------------------------------
# Calibration file of the testmode bench
# ----------------------------------------------------------------------------

def load_bench():
    spec = importlib.util.spec_from_file_location("testmode", ROOT / "benches" / "testmode.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_calibration_read():
    assert load_bench().read_calibration(CASES / "detector_cal_good.txt") == pytest.approx(-1.2345)


@pytest.mark.parametrize("name", ["detector_cal_garbled.txt", "detector_cal_two_values.txt",
                                  "detector_cal_no_value.txt", "detector_cal_nan.txt", "detector_cal_missing.txt"])
def test_calibration_rejected(name):
    bench = load_bench()
    with pytest.raises(bench.benchkit.BenchError):
        bench.read_calibration(CASES / name)


def test_calibration_round_trip(tmp_path):
    bench = load_bench()
    env = {"dir": tmp_path / "run"}
    bench.write_calibration(tmp_path / "cal.txt", -2.5, env, 9)
    text = (tmp_path / "cal.txt").read_text()
    assert "make calibrate" in text and "code found 9" in text
    assert bench.read_calibration(tmp_path / "cal.txt") == pytest.approx(-2.5)
