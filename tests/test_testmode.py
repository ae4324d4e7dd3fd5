# ============================================================================
# test_testmode.py      Read timeline, tone bursts and mux reads of testmode
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import testmode  # noqa: E402
from phoda.tone import settled_level, settled_mean, time_constant  # noqa: E402

OFF     = 0.5936
RISE_IN = 0.58e-3
RISE_OUT = 0.70e-3
TAU     = 140e-9
KICK    = 2.5e-3


def meter_record(slots, levels, tau=TAU, kick=KICK, step=0.25e-9):
    """amux_out of a single-pole meter that settles to levels[name] in each slot, kicked at every switch."""
    edges = [slot[2] for slot in slots] + [slots[-1][3]]
    time = np.unique(np.concatenate((np.arange(0, slots[-1][3], step), edges)))
    values = np.full(time.size, levels["op"])
    level, channel = levels["op"], 0
    for name, wanted, start, end, _ in slots:
        begin = level + (kick if wanted != channel else 0)
        inside = (time > start) & (time <= end)
        values[inside] = levels[name] + (begin - levels[name]) * np.exp(-(time[inside] - start) / tau)
        level, channel = values[inside][-1], wanted
    return {"time": time, "v(amux_out)": values}


LEVELS = {"op": OFF, "in_off": OFF, "in_on": OFF + RISE_IN, "out_off": OFF, "out_on": OFF + RISE_OUT}


# ----------------------------------------------------------------------------
# Timeline and sources
# ----------------------------------------------------------------------------

def test_timeline():
    slots = testmode.timeline()
    assert [slot[0] for slot in slots] == ["in_off", "in_on", "out_off", "out_on"]
    assert slots[0][2] == pytest.approx(testmode.FIRST)
    for previous, slot in zip(slots, slots[1:]):
        assert slot[2] == pytest.approx(previous[3])
    for name, channel, start, end, tone in slots:
        assert end - start == pytest.approx(testmode.SLOT if tone else testmode.WAIT)
        assert channel == (1 if name.startswith("in") else 0)


def test_channel_held_while_tone_on():
    slots = testmode.timeline()
    for before, slot in zip(slots, slots[1:]):
        if slot[4]:
            assert slot[1] == before[1]


def test_select_sources():
    text = testmode.select_sources(testmode.timeline())
    sel0 = next(line for line in text.splitlines() if line.startswith("vsel0"))
    sel1 = next(line for line in text.splitlines() if line.startswith("vsel1"))
    assert "pwl(0 0 1e-08 {vdd*0} 1.1e-08 {vdd*1} 1.06e-06 {vdd*1} 1.061e-06 {vdd*0})" in sel0
    assert sel1.split()[-1] == "0"


def test_tone_sources():
    lines = testmode.tone_sources(testmode.timeline()).splitlines()
    assert len(lines) == 4
    assert " ac 1 " in lines[0] and all(" ac " not in line for line in lines[1:])
    amplitudes = [float(line.split("sin(")[1].split()[1]) for line in lines]
    assert amplitudes == pytest.approx([testmode.EMF, -testmode.EMF] * 2)
    assert testmode.EMF == pytest.approx(2 * math.sqrt(2 * 50 * 10 ** -2.5 * 1e-3))
    assert lines[-1].split()[2] == "0"


def test_tone_burst_not_whole_periods():
    slots = testmode.timeline(slot=100.1e-9)
    with pytest.raises(testmode.benchkit.BenchError, match="whole number"):
        testmode.tone_sources(slots)


# ----------------------------------------------------------------------------
# Mux reads
# ----------------------------------------------------------------------------

def test_mux_reads_recover_rises():
    slots = testmode.timeline()
    reads, taus, corrections, check = testmode.mux_reads(meter_record(slots, LEVELS), slots)
    assert reads["in_on"] - reads["in_off"] == pytest.approx(RISE_IN, rel=1e-4)
    assert reads["out_on"] - reads["out_off"] == pytest.approx(RISE_OUT, rel=1e-4)
    assert taus == pytest.approx({0: TAU, 1: TAU}, rel=1e-4)
    assert set(corrections) == {"in_off", "out_off"}
    assert abs(check) < 1e-8


def test_mux_reads_see_unsettled_wait():
    slots = testmode.timeline()
    _, _, corrections, _ = testmode.mux_reads(meter_record(slots, LEVELS, tau=260e-9), slots)
    assert max(abs(value) for value in corrections.values()) > testmode.SETTLE_LIMIT * RISE_IN


def test_mux_reads_need_a_waited_read_first():
    slots = testmode.timeline()
    reordered = [slots[1], slots[0]] + slots[2:]
    with pytest.raises(testmode.benchkit.BenchError, match="no waited read"):
        testmode.mux_reads(meter_record(slots, LEVELS), reordered)


def test_mux_reads_garbled():
    slots = testmode.timeline()
    record = meter_record(slots, LEVELS)
    record["v(amux_out)"][len(record["time"]) // 2] = np.nan
    with pytest.raises(ValueError):
        testmode.mux_reads(record, slots)
    with pytest.raises(KeyError):
        testmode.mux_reads({"time": record["time"]}, slots)


# ----------------------------------------------------------------------------
# Settled level with a small last step
# ----------------------------------------------------------------------------

def test_settled_mean_small_step_still_summed():
    # At 800 ns a 2.5 mV kick has 8 uV left, and the last step between
    # 20 ns means is below the 2 uV at which the level used to be taken.
    time = np.arange(0, 1e-6, 0.25e-9)
    values = OFF + KICK * np.exp(-time / TAU)
    assert settled_mean(time, values, 800e-9, 20e-9) == pytest.approx(OFF, abs=1e-8)


# ----------------------------------------------------------------------------
# Time constant and fitted level
# ----------------------------------------------------------------------------

def test_time_constant():
    time = np.arange(0, 1e-6, 0.25e-9)
    for step in (2.5e-3, -0.6e-3):
        assert time_constant(time, OFF + step * np.exp(-time / TAU), 100e-9, 50e-9) == pytest.approx(TAU, rel=1e-6)


def test_time_constant_rejected():
    time = np.arange(0, 1e-6, 0.25e-9)
    with pytest.raises(ValueError, match="single-pole"):
        time_constant(time, OFF + 1e-3 * time / 1e-6, 100e-9, 50e-9)
    with pytest.raises(ValueError, match="single-pole"):
        time_constant(time, np.full(time.size, OFF), 100e-9, 50e-9)


def test_settled_level_with_fast_pole():
    # Rise through the meter from a detector that settles in 6 ns
    time = np.arange(0, 200e-9, 0.1e-9)
    fast = 6e-9
    values = OFF + RISE_IN * (1 - (TAU * np.exp(-time / TAU) - fast * np.exp(-time / fast)) / (TAU - fast))
    assert settled_level(time, values, 20e-9, 50e-9, TAU) == pytest.approx(OFF + RISE_IN, abs=0.01 * RISE_IN)
    assert settled_level(time, values, 20e-9, 50e-9, TAU / 2) < OFF + 0.8 * RISE_IN


@pytest.mark.parametrize("tau, stop", [(0.0, 50e-9), (float("nan"), 50e-9), (TAU, 30e-9)])
def test_settled_level_rejected(tau, stop):
    time = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(ValueError):
        settled_level(time, OFF + RISE_IN * np.exp(-time / TAU), 20e-9, stop, tau)
