#!/usr/bin/env python3
# ============================================================================
# model.py              behavioural gain cell fitted and checked at a corner
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from phoda import benchkit, cellfit, linearity, rf  # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402
from phoda.tone import tone_amplitude               # noqa: E402
from sparam import PORTS, TWO_PORT, control, measured_net, print_gain_cell_check  # noqa: E402

# Two tones about 6 GHz, on a 50 MHz grid that a 20 ns window holds whole
TONE_LOW_HZ   = 5.95e9
TONE_HIGH_HZ  = 6.05e9
TWO_TONE_DBM  = (-30.0, -20.0)
WINDOW_S      = 20e-9
SETTLE_S      = 2e-9

# Single tone for the compression sweep
TONE_HZ       = 6e9
SWEEP_DBM     = [float(p) for p in range(-20, 7)]
SWEEP_SETTLE  = 1e-9
SWEEP_WINDOW  = 2e-9


# ----------------------------------------------------------------------------
# Block run of one cell
# ----------------------------------------------------------------------------

# The cell has its own supply, so that its current is M1's plus the constant
# booster load. Its gate is driven from vb1, held as an AC ground by the
# fixture, and its drain sits at the amplifier's drain level. vm2 shifts the
# M2 gate bias for the second stage's DC sweep.
BLOCK = """
vsup    vdd  0 {{vdd}}
vcell   vddc 0 {{vdd}}
{codes}
vten    ten  0 0
xref    vdd 0 ibias bias_ref
xmir    vdd 0 ibias code0 code1 code2 code3 ten vb1 vb2 vb4 vb2r vb4r
+       ihalf vcm nb_det nb_cmp 0 bias_mirror
rihalf  ihalf 0 1meg
cvb1    vb1 0 1
vgate   g vb1 dc 0 ac {{ag}}
vdrain  d 0 dc {drain:.6f} ac {{ad}}
vm2     vb2c vb2 dc 0
xgc     vddc 0 g n1 n1b xa xb d vb2c vb4 gain_cell
xlm     n1 n1b ind_q10 l={lm}
xln     xa xb ind_q10 l={ln}
.param ag=1 ad=0
"""

BLOCK_CONTROL = """
op
let vgs0 = v(vb1)
let id0 = -i(vdrain)
print vgs0 id0
ac {sweep}
wrdata block_forward.txt i(vgate) i(vdrain)
alterparam ag=0
alterparam ad=1
reset
ac {sweep}
wrdata block_reverse.txt i(vgate) i(vdrain)
dc vgate -{span} {span} {step}
wrdata block_m1_dc.txt i(vcell)
dc vm2 -{span} {span} {step}
wrdata block_m2_dc.txt i(vdrain)
"""

SWEEP = "lin 200 0.1e9 20e9"


def cell_inductors(phoda_text):
    """Lm and Ln of the first cell as placed in phoda.sp."""
    found = {}
    for name, node in (("lm", "xlm1"), ("ln", "xln1")):
        match = re.search(rf"(?im)^{node}\s+\S+\s+\S+\s+ind_q10\s+l=(\S+)", phoda_text)
        if not match:
            raise benchkit.BenchError(f"phoda.sp has no {node} ind_q10 line")
        found[name] = match[1]
    return found


def block_run(env, code, drain):
    inductors = cell_inductors((benchkit.ROOT / "spice" / "phoda.sp").read_text())
    body = BLOCK.format(codes=benchkit.code_sources(code, env["vdd"]).replace("code_in", "code"),
                        drain=drain, **inductors)
    body += control(BLOCK_CONTROL.format(sweep=SWEEP, span=0.2, step=0.005))
    text = benchkit.deck(env, f"block runs of one gain cell at {env['corner']}, code {code}", body)
    log = benchkit.run(env, "block", text)
    bias = benchkit.values(log, ["vgs0", "id0"])

    folder = env["dir"]
    forward = read_wrdata(folder / "block_forward.txt", ["i(vgate)", "i(vdrain)"])
    reverse = read_wrdata(folder / "block_reverse.txt", ["i(vgate)", "i(vdrain)"])
    first = read_wrdata(folder / "block_m1_dc.txt", ["i(vcell)"])
    second = read_wrdata(folder / "block_m2_dc.txt", ["i(vdrain)"])
    return bias, forward, reverse, first, second


def fit(bias, drain, forward, reverse, first, second):
    frequency, y11, y21, _, y22 = cellfit.y_params(forward, reverse)
    parameters = cellfit.fit_small_signal(frequency, y11, y21, y22)

    # Currents rise into the cell: the supply's and the drain's, negated
    m1 = cellfit.taylor(first["v-sweep"], -first["i(vcell)"])
    m2 = cellfit.taylor(second["v-sweep"], -second["i(vdrain)"])
    gm_band = abs(np.interp(TONE_HZ, frequency, y21.real) + 1j * np.interp(TONE_HZ, frequency, y21.imag))
    parameters["a3"] = cellfit.third_order(m1, m2, gm_band)
    parameters.update(vgs0=bias["vgs0"], vds0=drain, id0=bias["id0"])

    band = (frequency >= 3.1e9) & (frequency <= 10.6e9)
    model11, model21, model22 = cellfit.model_y(frequency[band], parameters)
    quality = {
        "y21_fit_err_pct": 100 * float(np.max(np.abs(model21 / y21[band] - 1))),
        "y11_fit_err_pct": 100 * float(np.max(np.abs(model11 / y11[band] - 1))),
        "y22_fit_err_ms": 1e3 * float(np.max(np.abs(model22 - y22[band]))),
    }
    return parameters, quality


# ----------------------------------------------------------------------------
# Amplifiers
# ----------------------------------------------------------------------------

def transistor_run(env, code):
    """S-parameters of the whole transistor amplifier, and its drain level at gc2."""
    body = benchkit.normal_mode(code, env["vdd"]) + PORTS + control(
        "op\nlet drain_dc = v(xdut.d2)\nprint drain_dc\n",
        TWO_PORT.format(sweep=SWEEP, stem="transistor"))
    text = benchkit.deck(env, f"transistor amplifier at {env['corner']}, code {code}", body, ["spice/phoda.sp"])
    log = benchkit.run(env, "transistor_ac", text)
    return measured_net(env["dir"], "transistor"), benchkit.values(log, ["drain_dc"])["drain_dc"]


MODEL_AMPLIFIER = """
vsup    vdd 0 {vdd}
vvb1    vb1 0 {vgs0:.8g}
xdut    vdd 0 rf_in rf_out vb1 phoda_model
"""


def model_amplifier(env, card):
    """Deck lines of the model amplifier with its card, and the files it includes."""
    return card + MODEL_AMPLIFIER.format(vdd=env["vdd"], vgs0=card_vgs0(card)), ["spice/phoda_model.sp"]


def card_vgs0(card):
    match = re.search(r"\bvgs0=(\S+)", card)
    if not match:
        raise benchkit.BenchError("model card has no vgs0")
    return float(match[1])


def model_ac(env, card):
    amplifier, files = model_amplifier(env, card)
    body = amplifier + PORTS + control(TWO_PORT.format(sweep=SWEEP, stem="model"))
    benchkit.run(env, "model_ac", benchkit.deck(env, f"model amplifier at {env['corner']}", body, files))
    return measured_net(env["dir"], "model")


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

TONE_PORTS = """
vs1     s1 sx 0 sin(0 {{amp}} {f1})
vs1b    sx 0  0 sin(0 {{amp2}} {f2})
rs1     s1 rf_in 50
rs2     rf_out 0 50
.param amp=0 amp2=0
"""


def tone_runs(env, amplifier, runs, stop, step, tones):
    """Transients of an amplifier, one for each (name, amp, amp2), written as name.txt.

    amplifier is (deck lines, included files), tones the frequencies of the
    two sources.
    """
    lines, files = amplifier
    parts = ["save v(rf_out)\n"]
    for name, amp, amp2 in runs:
        parts.append(f"alterparam amp={amp:.8g}\nalterparam amp2={amp2:.8g}\nreset\n"
                     f"tran {step} {stop} 0 {step}\nwrdata {name}.txt v(rf_out)\n")
    body = lines + TONE_PORTS.format(f1=tones[0], f2=tones[1]) + control(*parts)
    title = f"tones at {env['corner']}, {runs[0][0]} to {runs[-1][0]}"
    benchkit.run(env, f"tones_{runs[0][0]}", benchkit.deck(env, title, body, files))
    records = {}
    for name, _, _ in runs:
        data = read_wrdata(env["dir"] / f"{name}.txt", ["v(rf_out)"])
        records[name] = (data["time"], data["v(rf_out)"])
    return records


def two_tone(env, amplifier, levels=TWO_TONE_DBM):
    """IIP3 from two tones at each level, with the slope of the products between the first two."""
    runs = [(f"two_tone_{k}", linearity.emf_amplitude(p), linearity.emf_amplitude(p))
            for k, p in enumerate(levels)]
    records = tone_runs(env, amplifier, runs, SETTLE_S + WINDOW_S + 0.1e-9, "2p", (TONE_LOW_HZ, TONE_HIGH_HZ))
    figures = {}
    products = []
    low, high = 2 * TONE_LOW_HZ - TONE_HIGH_HZ, 2 * TONE_HIGH_HZ - TONE_LOW_HZ
    for (name, _, _), p_in in zip(runs, levels):
        time, out = records[name]
        amplitude = {f: tone_amplitude(time, out, f, SETTLE_S, SETTLE_S + WINDOW_S)
                     for f in (TONE_LOW_HZ, TONE_HIGH_HZ, low, high)}
        fundamentals = [amplitude[TONE_LOW_HZ], amplitude[TONE_HIGH_HZ]]
        third = [amplitude[low], amplitude[high]]
        figures[f"iip3_at_{-p_in:g}_dbm"] = linearity.iip3_dbm(p_in, fundamentals, third)
        products.append(max(linearity.dbm(value) for value in third))

    # The products must rise three times as fast as the tones, or the
    # record is at its numerical floor
    slope = (products[1] - products[0]) / (levels[1] - levels[0])
    if abs(slope - 3) > 0.3:
        raise benchkit.BenchError(f"third-order products rise {slope:.2f} dB/dB, not 3")
    figures["im3_slope"] = slope
    figures["iip3_dbm"] = figures[f"iip3_at_{-levels[0]:g}_dbm"]
    return figures


def compression(env, amplifier, levels=SWEEP_DBM):
    """Input 1 dB compression point of one tone at 6 GHz stepped over levels."""
    runs = [(f"sweep_{k}", linearity.emf_amplitude(p), 0.0) for k, p in enumerate(levels)]
    records = tone_runs(env, amplifier, runs, SWEEP_SETTLE + SWEEP_WINDOW + 0.1e-9, "1p", (TONE_HZ, TONE_HZ))
    p_out = []
    for name, _, _ in runs:
        time, out = records[name]
        p_out.append(linearity.dbm(tone_amplitude(time, out, TONE_HZ, SWEEP_SETTLE, SWEEP_SETTLE + SWEEP_WINDOW)))
    p1db = linearity.p1db_dbm(levels, p_out)
    gain = p_out[0] - levels[0]
    return {"p1db_dbm": p1db, "op1db_dbm": p1db + gain - 1, "tone_gain_db": gain}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    env = benchkit.environment()
    print_gain_cell_check(env["netlist"])

    code, range_err, _ = benchkit.search(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    transistors, drain = transistor_run(env, code)
    bias, forward, reverse, first, second = block_run(env, code, drain)
    try:
        parameters, quality = fit(bias, drain, forward, reverse, first, second)
    except cellfit.FitError as error:
        raise benchkit.BenchError(f"fit: {error}") from error
    card = cellfit.model_card("gain_cell_fit", parameters)
    (env["dir"] / "gain_cell_fit.mod").write_text(card)

    model = model_ac(env, card)
    figures = {
        "s21_6g_db": rf.s21_db_at(transistors, 6e9),
        "model_s21_6g_db": rf.s21_db_at(model, 6e9),
    }
    figures["s21_err_db"] = abs(figures["model_s21_6g_db"] - figures["s21_6g_db"])
    measured = rf.band_figures(transistors)
    predicted = rf.band_figures(model)
    figures["s21_avg_db"] = measured["s21_avg_db"]
    figures["model_s21_avg_db"] = predicted["s21_avg_db"]
    figures["model_s21_flat_db"] = predicted["s21_flat_db"]
    figures["model_s11_max_db"] = predicted["s11_max_db"]
    figures["model_s22_max_db"] = predicted["s22_max_db"]
    band = rf.band_mask(model.f, 3.1e9, 10.6e9)
    error = 20 * np.log10(np.abs(model.s[band, 1, 0] / transistors.s[band, 1, 0]))
    figures["s21_band_err_db"] = float(np.max(np.abs(error)))
    figures.update(quality)

    figures["gm0_ms"] = 1e3 * parameters["gm0"]
    figures["wr_ghz"] = parameters["wr"] / (2 * math.pi * 1e9)
    figures["wi_ghz"] = parameters["wi"] / (2 * math.pi * 1e9)
    figures["qi"] = parameters["qi"]
    figures["a3_per_v2"] = parameters["a3"]
    figures["id0_ma"] = 1e3 * parameters["id0"]

    amplifier = model_amplifier(env, card)
    figures.update(two_tone(env, amplifier))
    figures.update(compression(env, amplifier))
    benchkit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("model", main))
