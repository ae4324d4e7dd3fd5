#!/usr/bin/env python3
# ============================================================================
# plots.py              Datasheet plots of the sparam and trim runs
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda import touchstone                        # noqa: E402
from phoda.touchstone import RunError               # noqa: E402

BAND_HZ       = (3.1e9, 10.6e9)
TRIM_LIMIT    = 5.0         # %
WIDTH_IN      = 7.0
HEIGHT_IN     = 5.2
DPI           = 90
COLOURS       = {"tt": "#222222", "slow": "#1f5fbf", "slow_hot": "#7b3fbf",
                 "fast": "#d0452b", "fast_cold": "#e39b1b"}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def worst_corner(values, highest=True):
    """(corner, value) of the largest value, or of the least with highest=False."""
    if not values:
        raise ValueError("no corner to pick from")
    for corner, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{corner}: value not finite")
    pick = max if highest else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


def one_note(notes):
    """The netlist note shared by every corner of a run."""
    if len(set(notes.values())) != 1:
        raise RunError("the corners simulated different netlists: "
                       + "; ".join(f"{corner} {note}" for corner, note in notes.items()))
    return next(iter(notes.values()))


def footer(runs, time, commit, note):
    return f"Run {touchstone.shown(runs)}, {time:%Y-%m-%d}, commit {commit}, {note}"


def sparam_runs(runs, corners):
    """Networks of the sparam runs by corner, and the words of their footer line."""
    results = {corner: touchstone.corner_run(runs, corner) for corner in corners}
    note = one_note({corner: touchstone.netlist_note(run["extracted"]) for corner, run in results.items()})
    time = max(run["time"] for run in results.values())
    return results, time, note


def trim_runs(runs, corners):
    """Trimmed error and untrimmed spread (%) of the trim runs by corner."""
    results = {}
    logs = []
    notes = {}
    for corner in corners:
        folder = touchstone.run_folder(runs, "trim", corner)
        log_path, log = touchstone.bench_log(folder)
        logs.append(log_path)
        results[corner] = {
            "trimmed": touchstone.figure(log, "ibias_err_pct", log_path),
            "untrimmed": touchstone.figure(log, "ibias_untrim_pct", log_path),
        }
        for name, value in results[corner].items():
            if value < 0:
                raise RunError(f"{log_path}: {name} error {value:g} % is negative")
        notes[corner] = touchstone.netlist_note(touchstone.cell_netlists(folder)[0])
    return results, touchstone.run_time(logs), one_note(notes)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise RunError(f"matplotlib is not installed in {sys.executable}") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def db20(values):
    return 20 * np.log10(np.abs(values))


def sparam_figure(results, footer_line, path):
    plt = pyplot()
    figure, (gain, match) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    for axes in (gain, match):
        axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="#4a90d9", alpha=0.08, lw=0)

    for corner, run in results.items():
        net = run["net"]
        ghz = net.f / 1e9
        colour = COLOURS.get(corner)
        gain.plot(ghz, db20(net.s[:, 1, 0]), color=colour, lw=1.2,
                  label=f"{corner} (code {run['code']}, {run['s21_avg_db']:.1f} dB)")
        match.plot(ghz, db20(net.s[:, 0, 0]), color=colour, lw=1.0)
        match.plot(ghz, db20(net.s[:, 1, 1]), color=colour, lw=1.0, ls="--")

    corner, average = worst_corner({corner: run["s21_avg_db"] for corner, run in results.items()}, highest=False)
    gain.set_title(f"S21 by corner, least average {average:.2f} dB in band at {corner}")
    gain.set_ylabel("S21 (dB)")
    gain.legend(loc="lower center", ncol=3, frameon=False)
    match.set_title("S11 (solid) and S22 (dashed)")
    match.set_ylabel("dB")
    match.set_xlabel("Frequency (GHz)")
    match.set_xlim(0, 20)
    figure.text(0.01, 0.01, footer_line, fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def trim_figure(results, footer_line, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN * 0.7))
    corners = list(results)
    place = np.arange(len(corners))
    width = 0.38
    untrimmed = [results[corner]["untrimmed"] for corner in corners]
    trimmed = [results[corner]["trimmed"] for corner in corners]
    axes.bar(place - width / 2, untrimmed, width, color="#b0b0b0", label="untrimmed (reset code)")
    axes.bar(place + width / 2, trimmed, width, color="#1f5fbf", label="trimmed")
    axes.axhline(TRIM_LIMIT, color="#d0452b", lw=1.2, ls="--", label=f"limit {TRIM_LIMIT:g} %")

    corner, error = worst_corner({corner: results[corner]["trimmed"] for corner in corners})
    axes.set_title(f"Cell bias current error, worst cell, worst trimmed {error:.2f} % at {corner}")
    axes.set_xticks(place, corners)
    axes.set_ylabel("Error (%)")
    axes.set_ylim(0, max(TRIM_LIMIT, *untrimmed, *trimmed) * 1.15)
    axes.legend(loc="upper right", frameon=False)
    figure.text(0.01, 0.01, footer_line, fontsize=6, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from sparam and trim runs.")
    parser.add_argument("--sparam", required=True, help="the --out folder of the sparam runs")
    parser.add_argument("--trim", required=True, help="the --out folder of the trim runs")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    parser.add_argument("--corners", type=touchstone.corner_list, default=list(touchstone.CORNERS))
    parser.add_argument("--commit", help="commit to name in place of the work tree's")
    args = parser.parse_args(argv)

    try:
        commit = args.commit or touchstone.work_tree_commit()
        sparams, sparam_time, sparam_note = sparam_runs(args.sparam, args.corners)
        trims, trim_time, trim_note = trim_runs(args.trim, args.corners)
        out = Path(args.out)
        sparam_figure(sparams, footer(args.sparam, sparam_time, commit, sparam_note), out / "sparam_corners.png")
        trim_figure(trims, footer(args.trim, trim_time, commit, trim_note), out / "trim_corners.png")
    except (RunError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in ("sparam_corners.png", "trim_corners.png"):
        print(f"{out / name}: {(out / name).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
