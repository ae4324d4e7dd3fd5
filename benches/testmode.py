#!/usr/bin/env python3
# ============================================================================
# testmode.py           Detector gain read and 6 GHz gain after the search
# ============================================================================

import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from phoda import benchkit, rf                      # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402
from phoda.tone import settled_mean, tone_amplitude, window_mean  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CALIBRATION = ROOT / "benches" / "detector_cal.txt"

# Tone and read timeline (s)
FREQUENCY  = 6e9
EMF        = 2 * math.sqrt(2 * 50 * 10 ** (-25 / 10) * 1e-3)   # -25 dBm into 50 ohm
T_TONE     = 5.6e-6
T_STOP     = 5.94e-6
GAIN_START = 5.65e-6
DONE_TIME  = 4.0e-6
AVERAGE    = 40e-9

# Mux reads as (name, channel, start, end, waited). A read that is not
# waited for is extrapolated from the end of its slot.
READS = (
    ("in_off",  1, 4.0e-6, 4.8e-6, True),
    ("out_off", 0, 4.8e-6, 5.6e-6, True),
    ("out_on",  0, 5.6e-6, 5.77e-6, False),
    ("in_on",   1, 5.77e-6, 5.94e-6, False),
)

# Limits on the reads, as fractions of the smaller detector rise, and on
# the tone at rf_out against AC (dB)
SETTLE_LIMIT       = 0.05
EXTRAPOLATE_LIMIT  = 0.03
TRAN_AC_LIMIT      = 0.3

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

TRAN_BODY = """
* test mode held to the end of the run
.param t_off = 100u

* Trapezoidal integration for this run. With the trim logic in the deck the
* tone takes about 85 steps a period under gear and 57 under trap, whatever
* trtol is, and trap does not damp the tone.
.option method=trap

vrf     rfsrc 0 sin(0 {emf} {frequency} {t_tone})
{selects}

.save v(rfsrc) v(rf_out) v(amux_out) v(test_en) v(done) v(range_err)
+ v(code_in0) v(code_in1) v(code_in2) v(code_in3)

.control
set wr_singlescale
set wr_vecnames
tran 0.5n {t_stop} 0 1n
meas tran code0 find v(code_in0) at={t_last}
meas tran code1 find v(code_in1) at={t_last}
meas tran code2 find v(code_in2) at={t_last}
meas tran code3 find v(code_in3) at={t_last}
meas tran range_v find v(range_err) at={t_last}
meas tran test_v find v(test_en) at={t_last}
meas tran done_v find v(done) at={done_time}
print code0 code1 code2 code3 done_v range_v test_v
wrdata tran.txt v(rfsrc) v(rf_out) v(amux_out)
.endc
"""

AC_BODY = """
vsup    vsup 0 {{vdd}}
rsup    vsup vdd 0.1
{codes}
vten    ten  0 {{vdd}}
rsel0   0 sel0 50
rsel1   0 sel1 50
xdut    vdd 0 rf_in rf_out iref ten sel0 sel1 amux_out
+       code_in0 code_in1 code_in2 code_in3 cmp phoda

* tester reference and meter as in the transient
iiref   0 iref 5m
rtester iref 0 1meg
ctester iref 0 10p
dclamp  iref vclamp dtester
vclamp  vclamp 0 {{vdd}}
.model dtester d(is=1e-14 n=0.3 eg=0.01 xti=0)
rmeter  amux_out 0 1meg
cmeter  amux_out 0 10p

vs1     s1 0 dc 0 ac 1
rs1     s1 rf_in 50
rload   rf_out 0 50

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 {frequency} {frequency}
wrdata ac.txt v(rf_out)
.endc
"""


def select_sources():
    """Mux selects from the host, behind 50 ohm with 1 ns edges."""
    lines = []
    for bit in range(2):
        points = ["0 0"]
        level = 0
        for _, channel, start, _, _ in READS:
            wanted = channel >> bit & 1
            if wanted != level:
                points.append(f"{start:.6g} {{vdd*{level}}} {start + 1e-9:.6g} {{vdd*{wanted}}}")
                level = wanted
        source = f"pwl({' '.join(points)})" if len(points) > 1 else "0"
        lines.append(f"vsel{bit}   sel{bit}s 0 {source}")
        lines.append(f"rsel{bit}   sel{bit}s sel{bit} 50")
    return "\n".join(lines)


def tester_text(env):
    """tester.sp flattened, with the host's select drivers taken out."""
    text = benchkit.flatten(ROOT / "benches" / "tester.sp", env["dir"])
    for name in ("rsel0", "rsel1"):
        text, count = re.subn(rf"(?m)^{name}\s.*$", "", text)
        if count != 1:
            raise benchkit.BenchError(f"tester.sp: expected one {name} line, found {count}")
    return text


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

def mux_reads(record):
    """Settled mux reads, the largest extrapolation of a waited read, and the extrapolation check.

    The read settles on the meter's 10 pF with one time constant near
    140 ns, so every read is taken as the level that three means at the
    end of its slot tend to. The check extrapolates the first read from the
    same time after its switch as the short slots and compares it with the
    value at the end of its long slot.
    """
    time, level = record["time"], record["v(amux_out)"]
    reads, corrections = {}, {}
    for name, _, _, end, waited in READS:
        reads[name] = settled_mean(time, level, end, AVERAGE)
        if waited:
            corrections[name] = reads[name] - window_mean(time, level, end - AVERAGE, end)
    name, _, start, _, _ = READS[0]
    short = min(end - start for _, _, start, end, waited in READS if not waited)
    check = settled_mean(time, level, start + short, AVERAGE) - reads[name]
    return reads, corrections, check


def transient(env):
    body = TRAN_BODY.format(emf=EMF, frequency=FREQUENCY, t_tone=T_TONE, t_stop=T_STOP,
                            t_last=T_STOP - 1e-9, done_time=DONE_TIME, selects=select_sources())
    text = benchkit.deck(env, f"test mode at {env['corner']}", tester_text(env) + "\n" + body)
    log = benchkit.run(env, "testmode_tran", text)

    level = benchkit.values(log, ["code0", "code1", "code2", "code3", "done_v", "range_v", "test_v"])
    half = env["vdd"] / 2
    if level["done_v"] < half:
        raise benchkit.BenchError("testmode_tran: the search did not end")
    if level["test_v"] < half:
        raise benchkit.BenchError("testmode_tran: test_en fell before the last read")
    code = sum(1 << bit for bit in range(4) if level[f"code{bit}"] > half)
    record = read_wrdata(env["dir"] / "tran.txt", ["v(rfsrc)", "v(rf_out)", "v(amux_out)"])
    return code, level["range_v"] > half, record


def main():
    env = benchkit.environment()
    calibrating = calibration_mode()
    code, range_err, record = transient(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    # gain in the transient
    time = record["time"]
    source = tone_amplitude(time, record["v(rfsrc)"], FREQUENCY, GAIN_START, T_STOP)
    output = tone_amplitude(time, record["v(rf_out)"], FREQUENCY, GAIN_START, T_STOP)
    if abs(source) < EMF / 2:
        raise benchkit.BenchError(f"tone at the source is {abs(source) * 1e3:.4g} mV, expected {EMF * 1e3:.4g} mV")
    gain_db = 20 * math.log10(2 * abs(output) / abs(source))

    # detector reads
    reads, corrections, check = mux_reads(record)
    dv_out = reads["out_on"] - reads["out_off"]
    dv_in = reads["in_on"] - reads["in_off"]
    if dv_out <= 0 or dv_in <= 0:
        raise benchkit.BenchError(f"detector rises not positive: out {dv_out * 1e3:.4g} mV, in {dv_in * 1e3:.4g} mV")
    rise = min(dv_out, dv_in)
    worst = max(corrections, key=lambda name: abs(corrections[name]))
    if abs(corrections[worst]) > SETTLE_LIMIT * rise:
        raise benchkit.BenchError(f"read {worst} is still {corrections[worst] * 1e6:.3g} uV from its final level")
    if abs(check) > EXTRAPOLATE_LIMIT * rise:
        raise benchkit.BenchError(f"extrapolated read is {check * 1e6:.3g} uV off the waited one")

    # AC at the found code
    body = AC_BODY.format(codes=benchkit.code_sources(code, env["vdd"]), frequency=FREQUENCY)
    text = benchkit.deck(env, f"S21 at 6 GHz in test mode at {env['corner']}, code {code}", body, ["spice/phoda.sp"])
    benchkit.run(env, "testmode_ac", text)
    ac = read_wrdata(env["dir"] / "ac.txt", ["v(rf_out)"])
    if ac["frequency"].size != 1 or abs(ac["frequency"][0] - FREQUENCY) > 1:
        raise benchkit.BenchError("testmode_ac: no single point at 6 GHz")
    s21_ac_db = 20 * math.log10(2 * abs(ac["v(rf_out)"][0]))
    if abs(gain_db - s21_ac_db) > TRAN_AC_LIMIT:
        raise benchkit.BenchError(f"gain in the transient {gain_db:.3f} dB is off AC {s21_ac_db:.3f} dB: refine the step")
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

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "gain_db":          gain_db,
        "gain_read_db":     gain_read,
        "s21_ac_db":        s21_ac_db,
        "det_err_db":       abs(gain_read - s21_ac_db),
        "tran_ac_diff_db":  gain_db - s21_ac_db,
        "dv_out_mv":        dv_out * 1e3,
        "dv_in_mv":         dv_in * 1e3,
        "c_cal_db":         c_cal,
        "read_settle_pct":  corrections[worst] / rise * 100,
        "read_extrap_pct":  check / rise * 100,
        "cpu_s":            cpu.ru_utime + cpu.ru_stime,
    }
    benchkit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("testmode", main))
