#!/usr/bin/env python3
# ============================================================================
# linearity.py          IIP3 and compression of the transistor amplifier
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from phoda import benchkit                          # noqa: E402
from model import compression, two_tone             # noqa: E402

# Coarser than the model bench's sweep, because each step is a transient of
# the whole transistor amplifier
SWEEP_DBM = [float(p) for p in range(-20, 8, 2)]


def main():
    env = benchkit.environment()
    code, range_err, _ = benchkit.search(env)
    print(f"code = {code}")
    print(f"range_error = {int(range_err)}")

    amplifier = (benchkit.normal_mode(code, env["vdd"]), ["spice/phoda.sp"])
    figures = two_tone(env, amplifier)
    figures.update(compression(env, amplifier, SWEEP_DBM))
    benchkit.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(benchkit.entry("linearity", main))
