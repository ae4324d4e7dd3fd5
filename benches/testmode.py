#!/usr/bin/env python3
# ============================================================================
# testmode.py           Detector gain read and 6 GHz gain after the search
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from phoda import benchkit, rf                      # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402
from phoda.tone import settled_level, settled_mean, time_constant, tone_amplitude, window_mean  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION = ROOT / "benches" / "detector_cal.txt"

# Tone and read timeline (s)
FREQUENCY  = 6e9
EMF        = 2 * math.sqrt(2 * 50 * 10 ** (-25 / 10) * 1e-3)   # -25 dBm into 50 ohm
FIRST      = 10e-9
WAIT       = 1e-6
SLOT       = 50e-9
GUARD      = 20e-9
GAIN_DELAY = 20e-9

# Read arithmetic (s)
AVERAGE    = 50e-9
TAU_START  = 100e-9
TAU_WIDTH  = 50e-9
PIECE      = 5e-9

# Mux reads in their order as (name, channel, tone on). A read with the
# tone off is waited for, and its settling gives the meter's time constant
# on that channel. A read with the tone on follows one with the tone off on
# the same channel, so no switch falls in it, and its level is fitted with
# that time constant from GUARD after the tone starts.
READS = (
    ("in_off",  1, False),
    ("in_on",   1, True),
    ("out_off", 0, False),
    ("out_on",  0, True),
)

# Limits on the reads, as fractions of the smaller detector rise, and on
# the tone at rf_out against AC (dB)
SETTLE_LIMIT       = 0.05
EXTRAPOLATE_LIMIT  = 0.03
TRAN_AC_LIMIT      = 0.3

# ----------------------------------------------------------------------------
# Deck of the tone run
# ----------------------------------------------------------------------------

TONE_BODY = """
vsup    vsup 0 {{vdd}}
rsup    vsup vdd 0.1
{codes}
vten    ten  0 {{vdd}}
{selects}
vsink   hsink 0 0
xdut    vdd 0 rf_in rf_out iref ten sel0 sel1 amux_out
+       code_in0 code_in1 code_in2 code_in3 cmp hsink phoda

* tester reference and meter as in tester.sp
iiref   0 iref 5m
rtester iref 0 1meg
ctester iref 0 10p
dclamp  iref vclamp dtester
vclamp  vclamp 0 {{vdd}}
.model dtester d(is=1e-14 n=0.3 eg=0.01 xti=0)
rmeter  amux_out 0 1meg
cmeter  amux_out 0 10p

* tone in bursts behind 50 ohm
{tone}
rrfin   rfsrc rf_in 50
rrfout  rf_out 0 50

* Trapezoidal integration, because gear damps the tone. The step is left to
* the error control, which takes about 25 steps a period with the tone on
* and grows to the 1 ns limit between the bursts.
.option method=trap

.save v(rfsrc) v(rf_out) v(amux_out)

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {frequency} {frequency}
wrdata ac.txt v(rf_out)
tran 0.5n {t_stop} 0 1n
wrdata tran.txt v(rfsrc) v(rf_out) v(amux_out)
.endc
"""


def timeline(slot=SLOT):
    """Each read as (name, channel, start, end, tone on), from the first switch of the mux."""
    slots = []
    start = FIRST
    for name, channel, tone in READS:
        end = start + (slot if tone else WAIT)
        slots.append((name, channel, start, end, tone))
        start = end
    return slots


def select_sources(slots):
    """Mux selects from the host, behind 50 ohm with 1 ns edges. Channel 0 is selected at the operating point."""
    lines = []
    for bit in range(2):
        points = ["0 0"]
        level = 0
        for _, channel, start, _, _ in slots:
            wanted = channel >> bit & 1
            if wanted != level:
                points.append(f"{start:.6g} {{vdd*{level}}} {start + 1e-9:.6g} {{vdd*{wanted}}}")
                level = wanted
        source = f"pwl({' '.join(points)})" if len(points) > 1 else "0"
        lines.append(f"vsel{bit}   sel{bit}s 0 {source}")
        lines.append(f"rsel{bit}   sel{bit}s sel{bit} 50")
    return "\n".join(lines)


def tone_sources(slots):
    """Series sines, one pair for each read with the tone on.

    Each burst starts at zero phase, and a sine of opposite sign starting a
    whole number of periods later cancels it, so the tone starts and stops
    without a step. The first source carries the AC stimulus of 1 V.
    """
    bursts = [(start, end) for _, _, start, end, tone in slots if tone]
    lines = []
    node = "rfsrc"
    for index, (start, end) in enumerate(bursts):
        periods = (end - start) * FREQUENCY
        if abs(periods - round(periods)) > 1e-6:
            raise benchkit.BenchError(f"tone burst of {periods:.4f} periods, not a whole number")
        stimulus = " ac 1" if index == 0 else ""
        middle = f"tone{index}"
        after = "0" if index == len(bursts) - 1 else f"tone{index}b"
        lines.append(f"vtone{index}a {node} {middle} dc 0{stimulus} sin(0 {EMF:.6g} {FREQUENCY:g} {start:.6g})")
        lines.append(f"vtone{index}b {middle} {after} dc 0 sin(0 {-EMF:.6g} {FREQUENCY:g} {end:.6g})")
        node = after
    return "\n".join(lines)


def tone_deck(env, code, slots):
    body = TONE_BODY.format(codes=benchkit.code_sources(code, env["vdd"]), selects=select_sources(slots),
                            tone=tone_sources(slots), frequency=FREQUENCY, t_stop=slots[-1][3])
    return benchkit.deck(env, f"tone and mux reads in test mode at {env['corner']}, code {code}", body,
                         ["spice/phoda.sp"])


# ----------------------------------------------------------------------------
# Calibration file
# ----------------------------------------------------------------------------

def read_calibration(path):
    """c_cal_db from a calibration file: comment lines, then 'c_cal_db = X'."""
    path = Path(path)
    if not path.is_file():
        raise benchkit.BenchError(f"{path} missing: run make calibrate")
    lines = [line.strip() for line in path.read_text().splitlines()]
    entries = [line for line in lines if line and not line.startswith("#")]
    if len(entries) != 1:
        raise benchkit.BenchError(f"{path}: expected one line 'c_cal_db = X', found {len(entries)} entries")
    match = re.fullmatch(r"c_cal_db\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", entries[0])
    if not match:
        raise benchkit.BenchError(f"{path}: garbled entry '{entries[0]}'")
    value = float(match[1])
    if not math.isfinite(value) or abs(value) > 40:
        raise benchkit.BenchError(f"{path}: c_cal_db = {value} is not a calibration")
    return value


def write_calibration(path, value, env, code):
    try:
        folder = env["dir"].resolve().relative_to(ROOT)
    except ValueError:
        folder = env["dir"]
    Path(path).write_text(
        "# Generated by benches/testmode.py in calibration mode (make calibrate),\n"
        "# from a signoff sim run of bench testmode at the tt corner.\n"
        f"# Run folder {folder}, code found {code}.\n"
        "# C_cal = S21 (AC, 6 GHz) - 10 log10(dV_out / dV_in), in dB.\n"
        f"c_cal_db = {value:.4f}\n")


def calibration_mode():
    flag = os.environ.get("PHODA_CALIBRATE", "0")
    if flag not in ("0", "1"):
        raise benchkit.BenchError(f"PHODA_CALIBRATE must be 0 or 1, got '{flag}'")
    return flag == "1"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def mux_reads(record, slots):
    """Settled mux reads, the meter time constants, the largest correction of a waited read and the check.

    The meter settles with one time constant near 140 ns. A waited read is
    the level that three means at the end of its slot tend to, and its
    correction is how far that lies from the last mean. The check fits the
    first waited read over the same part of its slot as a read with the
    tone on, and compares it with the waited level. Note that this is
    harder than a read with the tone on, because a switch kicks the meter.
    """
    time, level = record["time"], record["v(amux_out)"]
    reads, corrections, taus = {}, {}, {}
    for name, channel, start, end, tone in slots:
        if tone:
            if channel not in taus:
                raise benchkit.BenchError(f"read {name} has no waited read on channel {channel} before it")
            reads[name] = settled_level(time, level, start + GUARD, end, taus[channel], PIECE)
        else:
            reads[name] = settled_mean(time, level, end, AVERAGE)
            corrections[name] = reads[name] - window_mean(time, level, end - AVERAGE, end)
            taus[channel] = time_constant(time, level, start + TAU_START, TAU_WIDTH)
    name, channel, start, _, _ = next(read for read in slots if not read[4])
    short = min(end - start for _, _, start, end, tone in slots if tone)
    check = settled_level(time, level, start + GUARD, start + short, taus[channel], PIECE) - reads[name]
    return reads, taus, corrections, check


def tran_gain(record, slots):
    """Gain in dB of the tone at rf_out over the last burst, from GAIN_DELAY after it starts."""
    _, _, start, end, _ = [read for read in slots if read[4]][-1]
    time = record["time"]
    source = tone_amplitude(time, record["v(rfsrc)"], FREQUENCY, start + GAIN_DELAY, end)
    output = tone_amplitude(time, record["v(rf_out)"], FREQUENCY, start + GAIN_DELAY, end)
    if abs(abs(source) - EMF) > 0.01 * EMF:
        raise benchkit.BenchError(f"tone at the source is {abs(source) * 1e3:.4g} mV, expected {EMF * 1e3:.4g} mV")
    return 20 * math.log10(2 * abs(output) / abs(source))


def ac_gain(path):
    ac = read_wrdata(path, ["v(rf_out)"])
    if ac["frequency"].size != 1 or abs(ac["frequency"][0] - FREQUENCY) > 1:
        raise benchkit.BenchError("no single AC point at 6 GHz")
    return 20 * math.log10(2 * abs(ac["v(rf_out)"][0]))


def main():
    env = benchkit.environment()
    calibrating = calibration_mode()

    # search with the logic acting
    code, range_err, _ = benchkit.search(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    # tone and reads at the found code
    slots = timeline()
    benchkit.run(env, "tone", tone_deck(env, code, slots))
    record = read_wrdata(env["dir"] / "tran.txt", ["v(rfsrc)", "v(rf_out)", "v(amux_out)"])
    gain_db = tran_gain(record, slots)
    s21_ac_db = ac_gain(env["dir"] / "ac.txt")
    if abs(gain_db - s21_ac_db) > TRAN_AC_LIMIT:
        raise benchkit.BenchError(f"gain in the transient {gain_db:.3f} dB is off AC {s21_ac_db:.3f} dB: refine the step")

    # detector reads
    reads, taus, corrections, check = mux_reads(record, slots)
    dv_out = reads["out_on"] - reads["out_off"]
    dv_in = reads["in_on"] - reads["in_off"]
    print(f"dv_in_mv = {dv_in * 1e3:.5g}")
    print(f"dv_out_mv = {dv_out * 1e3:.5g}")
    if dv_out <= 0 or dv_in <= 0:
        raise benchkit.BenchError(f"detector rises not positive: out {dv_out * 1e3:.4g} mV, in {dv_in * 1e3:.4g} mV")
    rise = min(dv_out, dv_in)
    worst = max(corrections, key=lambda name: abs(corrections[name]))
    if abs(corrections[worst]) > SETTLE_LIMIT * rise:
        raise benchkit.BenchError(f"read {worst} is still {corrections[worst] * 1e6:.3g} uV from its final level")
    if abs(check) > EXTRAPOLATE_LIMIT * rise:
        raise benchkit.BenchError(f"extrapolated read is {check * 1e6:.3g} uV off the waited one")
    ratio_db = 10 * math.log10(dv_out / dv_in)

    # calibration
    if calibrating:
        c_cal_new = s21_ac_db - ratio_db
        print(f"c_cal_new_db = {c_cal_new:.4f}")
        target = os.environ.get("PHODA_CALIBRATION_FILE")
        if target:
            if env["corner"] != "tt":
                raise benchkit.BenchError(f"calibration is made at tt, not at {env['corner']}")
            write_calibration(ROOT / target, c_cal_new, env, code)
    c_cal = read_calibration(CALIBRATION)
    gain_read = rf.detector_gain(dv_out, dv_in, c_cal)

    benchkit.print_figures({
        "gain_db":          gain_db,
        "gain_read_db":     gain_read,
        "s21_ac_db":        s21_ac_db,
        "det_err_db":       abs(gain_read - s21_ac_db),
        "tran_ac_diff_db":  gain_db - s21_ac_db,
        "c_cal_db":         c_cal,
        "read_settle_pct":  corrections[worst] / rise * 100,
        "read_extrap_pct":  check / rise * 100,
        "read_tau_ns":      max(taus.values()) * 1e9,
    })
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("testmode", main))
