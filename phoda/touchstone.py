#!/usr/bin/env python3
# ============================================================================
# touchstone.py         Touchstone files of the sparam runs by corner
# ============================================================================

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from phoda import benchkit, rf                      # noqa: E402
from sparam import measured_net                     # noqa: E402

CORNERS  = ("tt", "slow", "slow_hot", "fast", "fast_cold")
F_START  = 0.1e9        # Hz
F_STOP   = 20e9         # Hz
CORE     = ("gain_cell", "bias_mirror")

# The bench prints S21 average with five digits, so the file's own average
# is checked against it within a rounding step.
AVERAGE_TOLERANCE_DB = 2e-3


class RunError(RuntimeError):
    """A run folder that is missing, incomplete or garbled."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(runs, bench, corner):
    """Folder of one bench at one corner under a signoff sim --out folder."""
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no run of {bench} at corner {corner}")
    return folder


def bench_log(folder):
    """Text of the log of a run: command.log for a command bench, run.log for a deck."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if path.is_file():
            return path, path.read_text()
    raise RunError(f"{folder}: no command.log or run.log")


def figure(log, name, source):
    """Last value printed as 'name = number' in a log."""
    try:
        value = benchkit.values(log, [name])[name]
    except benchkit.BenchError as error:
        raise RunError(f"{source}: {error}") from None
    if not math.isfinite(value):
        raise RunError(f"{source}: {name} is not finite")
    return value


def found_code(log, source):
    """Trim code printed by the sparam bench as 'code = N'."""
    code = figure(log, "code", source)
    if not (code.is_integer() and 0 <= code <= 15):
        raise RunError(f"{source}: code {code:g} is not a code from 0 to 15")
    return int(code)


def cell_netlists(folder):
    """(extracted, schematic) cell names, from the cell netlist that signoff wrote for the run."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{folder}: no cells.spice")
    text = path.read_text()
    cells = re.findall(r"^\*\s+(\w+)\s*$", text, re.M)
    extracted = re.findall(r"^\*\s+(\w+), extracted by the project\s*$", text, re.M)
    if not cells:
        raise RunError(f"{path}: no cell names")
    unknown = set(extracted) - set(cells)
    if unknown:
        raise RunError(f"{path}: extracted cells {', '.join(sorted(unknown))} have no netlist")
    return tuple(sorted(set(extracted))), tuple(sorted(set(cells) - set(extracted)))


def netlist_note(extracted):
    """Words for the figures on the netlists that a run simulated."""
    extracted = set(extracted)
    if extracted == set(CORE):
        return "extracted gain cells and mirror, schematic elsewhere"
    if not extracted:
        return "schematic throughout"
    return f"extracted {', '.join(sorted(extracted))}, schematic elsewhere"


def run_time(paths):
    """UTC time of the latest of the given files."""
    latest = max(Path(path).stat().st_mtime for path in paths)
    return datetime.datetime.fromtimestamp(latest, datetime.timezone.utc)


def work_tree_commit():
    """Commit of the work tree, and whether it has uncommitted changes."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git: cannot read the commit of {ROOT} ({error})") from None
    return head + (" with local changes" if status.strip() else "")


def shown(path):
    """A path relative to the project when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------------
# S-parameters of one corner
# ----------------------------------------------------------------------------

def corner_run(runs, corner):
    """Network, code, netlists and log of the sparam run at one corner.

    The data files must span 0.1 to 20 GHz, and their S21 average in the
    band must agree with the figure that the bench printed, which shows
    that the bench ended and that the files are the ones it measured.
    """
    folder = run_folder(runs, "sparam", corner)
    log_path, log = bench_log(folder)
    code = found_code(log, log_path)
    printed = figure(log, "s21_avg_db", log_path)
    try:
        net = measured_net(folder, "sparam")
        freq = np.asarray(net.f, dtype=float)
        if (abs(freq[0] - F_START) > F_START * rf.EDGE_TOLERANCE
                or abs(freq[-1] - F_STOP) > F_STOP * rf.EDGE_TOLERANCE):
            raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz, not {F_START:g} to {F_STOP:g} Hz")
        average = rf.band_figures(net)["s21_avg_db"]
    except (OSError, ValueError) as error:
        raise RunError(f"{folder}: {error}") from None
    if abs(average - printed) > AVERAGE_TOLERANCE_DB:
        raise RunError(f"{folder}: S21 average {average:.4f} dB of the data files is not the "
                       f"{printed:.4f} dB printed in {log_path.name}")

    extracted, schematic = cell_netlists(folder)
    return {
        "folder": folder, "net": net, "code": code, "s21_avg_db": average,
        "extracted": extracted, "schematic": schematic,
        "time": run_time([log_path, folder / "sparam_forward.txt", folder / "sparam_reverse.txt"]),
    }


def comments(run, corner, commit):
    """Comment lines of the Touchstone file of one corner."""
    extracted = ", ".join(run["extracted"]) or "none"
    schematic = ", ".join(run["schematic"]) or "none"
    return "\n".join([
        f" PHODA amplifier, corner {corner}, 50 ohm ports, {F_START / 1e9:g} to {F_STOP / 1e9:g} GHz",
        f" Run {shown(run['folder'])} of bench sparam, {run['time']:%Y-%m-%d %H:%M} UTC",
        f" Trim code {run['code']}, found by the search at this corner",
        f" S21 average 3.1 to 10.6 GHz {run['s21_avg_db']:.3f} dB",
        f" Work tree commit {commit}",
        f" Extracted cells: {extracted} ({netlist_note(run['extracted'])})",
        f" Schematic cells: {schematic}",
    ])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def corner_list(text):
    corners = [corner.strip() for corner in text.split(",") if corner.strip()]
    if not corners or len(set(corners)) != len(corners):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of distinct corners")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one Touchstone file a corner from sparam runs.")
    parser.add_argument("--runs", required=True, help="the --out folder of signoff sim ... sparam")
    parser.add_argument("--out", required=True, help="folder of the .s2p files")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    parser.add_argument("--commit", help="commit to name in place of the work tree's")
    args = parser.parse_args(argv)

    try:
        commit = args.commit or work_tree_commit()
        runs = {corner: corner_run(args.runs, corner) for corner in args.corners}
    except RunError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, run in runs.items():
        net = run["net"].copy()
        net.comments = comments(run, corner, commit)
        path = out / f"phoda_{corner}.s2p"
        net.write_touchstone(str(path), skrf_comment=False)
        print(f"{path}: code {run['code']}, S21 average {run['s21_avg_db']:.3f} dB, "
              f"{len(net.f)} points, from {shown(run['folder'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
