#!/usr/bin/env python3
# ============================================================================
# drift.py              Bias current and S21 at a code held from typical
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from phoda import benchkit, rf                      # noqa: E402
from sparam import PORTS, TWO_PORT, control, measured_net  # noqa: E402

TARGET_MA   = 5.0
LINE        = ("xld0", "xld1", "xld2", "xld3")

# The DC current of ind_q10 splits between its core and its shunt resistor
# in the ratio Rp to Rs, so the core's current is scaled by 1 + Rs/Rp.
SHUNT_RATIO = 1.0025


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def hold_code(text):
    """The trim code to hold, from the bench parameter hold_code (0 to 15)."""
    if text is None or not text.strip():
        raise benchkit.BenchError("hold_code is not set: signoff sim ... drift --at hold_code=N")
    try:
        value = float(text)
    except ValueError:
        raise benchkit.BenchError(f"hold_code '{text}' is not a number") from None
    if not (value.is_integer() and 0 <= value <= 15):
        raise benchkit.BenchError(f"hold_code {text} is not a code from 0 to 15")
    return int(value)


def found_code(log):
    """Code found by the search in the log of a trim run. Raises when the search failed."""
    level = benchkit.values(log, ["code_found", "search_done", "range_error"])
    if level["search_done"] != 1:
        raise benchkit.BenchError("the search did not end")
    if level["range_error"] != 0:
        raise benchkit.BenchError("the search ended with range_err")
    return hold_code(str(level["code_found"]))


# ----------------------------------------------------------------------------
# Cell current
# ----------------------------------------------------------------------------

def cell_currents(line_ma):
    """Bias current of each cell (mA) from the DC currents of the drain-line inductor cores.

    The line is fed at the gc1 end, so each cell draws the difference of
    the currents on either side of its tap. Raises ValueError for a count
    other than four, a value that is not finite, or a cell current that is
    not positive (a line read in the wrong direction).
    """
    values = [float(value) for value in line_ma]
    if len(values) != len(LINE):
        raise ValueError(f"expected {len(LINE)} line currents, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("line current not finite")
    currents = [(values[k] - values[k + 1]) * SHUNT_RATIO for k in range(len(values) - 1)]
    if min(currents) <= 0:
        raise ValueError(f"cell current not positive: {', '.join(f'{value:.4g}' for value in currents)} mA")
    return currents


def worst_cell(currents_ma, target_ma=TARGET_MA):
    """(cell number, current in mA, signed error in %) of the cell farthest from the target."""
    errors = [(current - target_ma) / target_ma * 100 for current in currents_ma]
    if not errors:
        raise ValueError("no cell current")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return index + 1, currents_ma[index], errors[index]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def line_lines():
    lines = [f"let line_ma_{k} = i(l.xdut.xlines.{name}.lcore)*1000" for k, name in enumerate(LINE)]
    lines.append("print " + " ".join(f"line_ma_{k}" for k in range(len(LINE))))
    return "\n".join(lines)


def main():
    env = benchkit.environment()
    code = hold_code(os.environ.get("SIGNOFF_HOLD_CODE"))
    print(f"code = {code}")

    # the AC deck of sparam, with the line currents read at its operating point
    body = benchkit.normal_mode(code, env["vdd"]) + PORTS + control(
        "op\n", line_lines(), TWO_PORT.format(sweep="lin 200 0.1e9 20e9", stem="drift"))
    text = benchkit.deck(env, f"drift at {env['corner']}, code {code} held", body, ["spice/phoda.sp"])
    log = benchkit.run(env, "drift_ac", text)

    line = benchkit.values(log, [f"line_ma_{k}" for k in range(len(LINE))])
    currents = cell_currents(line.values())
    cell, current, error = worst_cell(currents)

    net = measured_net(env["dir"], "drift")

    figures = {f"ibias_ma_c{k + 1}": value for k, value in enumerate(currents)}
    figures |= {
        "ibias_cell":     cell,
        "ibias_ma":       current,
        "ibias_err_pct":  error,
    }
    figures |= rf.band_figures(net)
    benchkit.print_figures(figures)
    return 0


def print_found(path):
    """Print the code found in a trim run's log, for make drift, and exit 1 when there is none."""
    try:
        print(found_code(Path(path).read_text()))
    except (benchkit.BenchError, OSError) as error:
        print(f"drift: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="cell current and S21 at a held trim code")
    parser.add_argument("--found", metavar="LOG", help="print the code found in the log of a trim run")
    arguments = parser.parse_args()
    if arguments.found:
        sys.exit(print_found(arguments.found))
    sys.exit(benchkit.entry("drift", main))
