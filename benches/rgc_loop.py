#!/usr/bin/env python3
# ============================================================================
# rgc_loop.py           Booster loop gain and phase margin, codes 0 and 15
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from phoda import benchkit, loop                    # noqa: E402
from phoda.spicedata import read_wrdata             # noqa: E402

CODES = (0, 15)
SWEEP = "dec 40 10e6 100e9"

# The replica's booster is off in normal mode, so only the three gain cells
# are probed.
CELLS = (1, 2, 3)

# Ln runs from xaK to the probe node, and the probe closes the loop from
# M3's source (driver side) to Ln (load side). Both sources are zero in the
# runs of the other cells, which leaves the circuit as drawn.
PROBE = """\
xln{cell}    xa{cell} tian{cell} {rest}
vtian{cell}  tian{cell} xb{cell} dc 0 ac {{tian_av{cell}}}
itian{cell}  0 tian{cell} dc 0 ac {{tian_ai{cell}}}"""

BODY = """
rrfin   rf_in  0 50
rrfout  rf_out 0 50
rtester iref   0 1meg
ctester iref   0 10p
.param {params}

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
"""

RUNS = """
alterparam tian_av{cell}=1
reset
ac {sweep}
wrdata {stem}_voltage.txt v(xdut.xb{cell}) v(xdut.tian{cell})
alterparam tian_av{cell}=0
alterparam tian_ai{cell}=1
reset
ac {sweep}
wrdata {stem}_current.txt i(v.xdut.vtian{cell})
alterparam tian_ai{cell}=0
"""


def probed_phoda(text):
    """phoda.sp with a Tian probe between xbK and Ln in every probed cell."""
    for cell in CELLS:
        pattern = rf"^xln{cell}\s+xa{cell}\s+xb{cell}\s+(ind_q10\b.*)$"
        text, count = re.subn(pattern, lambda match: PROBE.format(cell=cell, rest=match[1]), text, flags=re.M | re.I)
        if count != 1:
            raise benchkit.BenchError(f"phoda.sp: {count} lines xln{cell} xa{cell} xb{cell}, expected one")
    return text


def measure(env, code, phoda_text):
    """Loop gains of the probed cells at one code, keyed by cell."""
    params = " ".join(f"tian_av{cell}=0 tian_ai{cell}=0" for cell in CELLS)
    runs = "".join(RUNS.format(cell=cell, sweep=SWEEP, stem=f"code{code}_c{cell}") for cell in CELLS)
    body = benchkit.normal_mode(code, env["vdd"]) + BODY.format(params=params, runs=runs)
    name = f"rgc_loop_code{code}"
    text = benchkit.deck(env, f"booster loop gain at {env['corner']}, code {code}", phoda_text + "\n" + body)
    benchkit.run(env, name, text, timeout=600)

    gains = {}
    for cell in CELLS:
        stem = env["dir"] / f"code{code}_c{cell}"
        driver, load = f"v(xdut.xb{cell})", f"v(xdut.tian{cell})"
        source = f"i(v.xdut.vtian{cell})"
        voltage = read_wrdata(f"{stem}_voltage.txt", [driver, load])
        current = read_wrdata(f"{stem}_current.txt", [source])
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise benchkit.BenchError(f"{name}: cell {cell} runs have different sweeps")
        gains[cell] = (voltage["frequency"], loop.loop_gain(voltage[driver], voltage[load], current[source]))
    return gains


def main():
    env = benchkit.environment()
    phoda_text = probed_phoda(benchkit.flatten(benchkit.ROOT / "spice" / "phoda.sp", env["dir"]))

    margins = []
    peaks = []
    count = 0
    for code in CODES:
        for cell, (freq, gain) in measure(env, code, phoda_text).items():
            found = loop.crossings(freq, gain)
            margin = loop.phase_margin(freq, gain)
            peak = int(np.argmax(np.abs(gain)))
            peak_db = 20 * np.log10(abs(gain[peak]))
            margins.append(margin)
            peaks.append(peak_db)
            count += len(found)
            print(f"cell {cell} code {code}: peak |T| {peak_db:.2f} dB at {freq[peak] / 1e9:.4g} GHz, "
                  f"phase {np.degrees(np.angle(gain[peak])):.1f} deg")
            for frequency, value in found:
                print(f"cell {cell} code {code}: unity crossing at {frequency / 1e9:.4g} GHz, "
                      f"phase margin {value:.1f} deg")
            if not found:
                print(f"cell {cell} code {code}: no unity crossing from 10 MHz to 100 GHz, "
                      f"so the phase margin is reported as 180 deg and says nothing of damping")
            print(f"pm_deg_c{cell}_code{code} = {margin:.4g}")

    print(f"pm_deg = {min(margins):.4g}")
    print(f"loop_crossings = {count}")
    print(f"loop_gain_max_db = {max(peaks):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("rgc_loop", main))
