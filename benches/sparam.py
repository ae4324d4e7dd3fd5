#!/usr/bin/env python3
# ============================================================================
# sparam.py             S-parameters, stability and noise at the found code
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from phoda import benchkit, rf                      # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402

CELLS = (1, 2, 3)

AC_BODY = """
vs1     s1 0 dc 0 ac {{a1}}
rs1     s1 rf_in 50
vs2     s2 0 dc 0 ac {{a2}}
rs2     s2 rf_out 50 noisy=0
.param a1=1 a2=0

.control
set wr_singlescale
set wr_vecnames
op
{headroom}
ac lin 200 0.1e9 20e9
wrdata forward.txt v(rf_in) v(rf_out)
alterparam a1=0
alterparam a2=1
reset
ac lin 200 0.1e9 20e9
wrdata reverse.txt v(rf_in) v(rf_out)
alterparam a1=1
alterparam a2=0
reset
noise v(rf_out) vs1 lin 76 3.1e9 10.6e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
"""


def headroom_lines():
    lines = []
    for cell in CELLS:
        device = f"@n.xdut.xcore.xgc{cell}.xm2.nsg13_lv_nmos"
        lines.append(f"let m2_headroom_mv_{cell} = ({device}[vds] - {device}[vdss])*1000")
        lines.append(f"print m2_headroom_mv_{cell}")
    return "\n".join(lines)


def main():
    env = benchkit.environment()
    code, range_err, _ = benchkit.search(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    body = benchkit.normal_mode(code, env["vdd"]) + AC_BODY.format(headroom=headroom_lines())
    text = benchkit.deck(env, f"S-parameters at {env['corner']}, code {code}", body, ["spice/phoda.sp"])
    log = benchkit.run(env, "sparam_ac", text)
    headroom = benchkit.values(log, [f"m2_headroom_mv_{cell}" for cell in CELLS])
    for name, value in headroom.items():
        print(f"{name} = {value:.4g}")
    print(f"m2_headroom_mv = {min(headroom.values()):.4g}")

    forward = read_wrdata(env["dir"] / "forward.txt", ["v(rf_in)", "v(rf_out)"])
    reverse = read_wrdata(env["dir"] / "reverse.txt", ["v(rf_in)", "v(rf_out)"])
    net = rf.sparams_from_ac(forward["frequency"], forward["v(rf_in)"], forward["v(rf_out)"],
                             reverse["v(rf_in)"], reverse["v(rf_out)"])
    figures = rf.band_figures(net) | rf.stability(net)
    noise = read_wrdata(env["dir"] / "noise.txt", ["inoise_spectrum"])
    figures["nf_max_db"] = rf.noise_figure(noise["frequency"], noise["inoise_spectrum"], env["temp"])
    for frequency, name in ((3.1e9, "s21_3g1_db"), (6e9, "s21_6g_db"), (10.6e9, "s21_10g6_db")):
        figures[name] = rf.s21_db_at(net, frequency)
    benchkit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("sparam", main))
