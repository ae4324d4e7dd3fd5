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

# Fewer steps than the model bench's sweep, closer near the 1 dB point, to
# keep the transients of the whole amplifier within 5 minutes of CPU
SWEEP_DBM = [-20.0, -16.0, -13.0, -11.0, -10.0, -9.0, -8.0, -6.0]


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
