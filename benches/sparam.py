#!/usr/bin/env python3
# ============================================================================
# sparam.py             S-parameters, stability and noise at the found code
# ============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from phoda import benchkit, rf                      # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402

CELLS = (1, 2, 3)

PORTS = """
vs1     s1 0 dc 0 ac {a1}
rs1     s1 rf_in 50
vs2     s2 0 dc 0 ac {a2}
rs2     s2 rf_out 50 noisy=0
.param a1=1 a2=0
"""

# Forward run with port 1 driven, reverse run with port 2 driven
TWO_PORT = """
ac {sweep}
wrdata {stem}_forward.txt v(rf_in) v(rf_out)
alterparam a1=0
alterparam a2=1
reset
ac {sweep}
wrdata {stem}_reverse.txt v(rf_in) v(rf_out)
alterparam a1=1
alterparam a2=0
"""

BAND = "lin 76 3.1e9 10.6e9"

# The optimistic view of the extracted cell drops the kit's layout estimate,
# which Magic's extraction does not replace. It gates nothing.
OPTIMISTIC = """
alterparam gain_cell rf_pre_layout=0
reset
"""

NOISE = """
reset
noise v(rf_out) vs1 lin 76 3.1e9 10.6e9
setplot previous
wrdata noise.txt inoise_spectrum
"""


def control(*parts):
    return "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "".join(parts) + ".endc\n"


# For the booster figure, M4's gate is moved to a node that holds ng4's DC
# level through 1 Mohm and is AC-grounded by 1 nF, in a copy of the cell
# netlist. CB and RB4 stay on ng4, so xa keeps its load.
def booster_grounded(text):
    """Cell netlist text with M4's gate of gain_cell held at ng4's DC level and AC-grounded."""
    match = re.search(r"^\.subckt\s+gain_cell\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise benchkit.BenchError("no gain_cell in the cell netlist")
    block, count = re.subn(r"^(\S+\s+\S+\s+)ng4(\s+\S+\s+\S+\s+sg13_lv_nmos\b)", r"\1ng4_held\2",
                           match[0], flags=re.M | re.I)
    if count == 0:
        raise benchkit.BenchError("gain_cell has no transistor with its gate on ng4")
    block = re.sub(r"^\.ends\b", "rbooster_hold ng4 ng4_held 1meg\ncbooster_ground ng4_held vss 1n\n.ends",
                   block, count=1, flags=re.M | re.I)
    return text[:match.start()] + block + text[match.end():]


def measured_net(folder, stem):
    forward = read_wrdata(folder / f"{stem}_forward.txt", ["v(rf_in)", "v(rf_out)"])
    reverse = read_wrdata(folder / f"{stem}_reverse.txt", ["v(rf_in)", "v(rf_out)"])
    return rf.sparams_from_ac(forward["frequency"], forward["v(rf_in)"], forward["v(rf_out)"],
                              reverse["v(rf_in)"], reverse["v(rf_out)"])


def print_gain_cell_check(netlist):
    """Print the RF devices, the view of gain_cell and its gate feeds. Raises when a device breaks the rule."""
    checked = benchkit.check_rf_devices(netlist)
    if checked is None:
        raise benchkit.BenchError("no gain_cell in the cell netlist")
    rf_devices, extracted, feeds = checked
    print(f"rf_devices = {rf_devices}")
    print(f"gain_cell_extracted = {int(extracted)}")
    for net, ohms in sorted(feeds.items()):
        print(f"gate_feed_ohm_{net} = {ohms:.4g}")
    return extracted


def headroom_lines():
    lines = []
    for cell in CELLS:
        device = f"@n.xdut.xcore.xgc{cell}.xm2.nsg13_lv_nmos"
        lines.append(f"let m2_headroom_mv_{cell} = ({device}[vds] - {device}[vdss])*1000")
        lines.append(f"print m2_headroom_mv_{cell}")
    return "\n".join(lines)


def main():
    env = benchkit.environment()
    cells = env["netlist"].read_text()
    extracted = print_gain_cell_check(env["netlist"])

    code, range_err, _ = benchkit.search(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    runs = ["op\n", headroom_lines(), TWO_PORT.format(sweep="lin 200 0.1e9 20e9", stem="sparam"), NOISE]
    if extracted:
        runs += [OPTIMISTIC, TWO_PORT.format(sweep=BAND, stem="optimistic")]
    body = benchkit.normal_mode(code, env["vdd"]) + PORTS + control(*runs)
    text = benchkit.deck(env, f"S-parameters at {env['corner']}, code {code}", body, ["spice/phoda.sp"])
    log = benchkit.run(env, "sparam_ac", text)
    headroom = benchkit.values(log, [f"m2_headroom_mv_{cell}" for cell in CELLS])
    for name, value in headroom.items():
        print(f"{name} = {value:.4g}")
    print(f"m2_headroom_mv = {min(headroom.values()):.4g}")

    net = measured_net(env["dir"], "sparam")
    figures = rf.band_figures(net) | rf.stability(net)
    noise = read_wrdata(env["dir"] / "noise.txt", ["inoise_spectrum"])
    figures["nf_max_db"] = rf.noise_figure(noise["frequency"], noise["inoise_spectrum"], env["temp"])
    for frequency, name in ((3.1e9, "s21_3g1_db"), (6e9, "s21_6g_db"), (10.6e9, "s21_10g6_db")):
        figures[name] = rf.s21_db_at(net, frequency)

    if extracted:
        optimistic = rf.band_figures(measured_net(env["dir"], "optimistic"))
        figures["s21_avg_optimistic_db"] = optimistic["s21_avg_db"]
        figures["s21_flat_optimistic_db"] = optimistic["s21_flat_db"]

    off_env = dict(env, netlist=env["dir"] / "cells_booster_off.spice")
    off_env["netlist"].write_text(booster_grounded(cells))
    body = benchkit.normal_mode(code, env["vdd"]) + PORTS + control(
        TWO_PORT.format(sweep=BAND, stem="booster_off"))
    text = benchkit.deck(off_env, f"S21 with the booster input AC-grounded at {env['corner']}", body, ["spice/phoda.sp"])
    benchkit.run(off_env, "sparam_booster_off", text)
    off = measured_net(env["dir"], "booster_off")
    figures["s21_10g6_booster_off_db"] = rf.s21_db_at(off, 10.6e9)
    figures["s21_avg_booster_off_db"] = rf.band_figures(off)["s21_avg_db"]
    figures["booster_gain_10g6_db"] = figures["s21_10g6_db"] - figures["s21_10g6_booster_off_db"]
    benchkit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("sparam", main))
