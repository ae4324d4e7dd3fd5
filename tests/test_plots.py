# ============================================================================
# test_plots.py         Run readers and worst corners of the plots
# ============================================================================

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))

import plots  # noqa: E402
import test_touchstone  # noqa: E402

TRIMMED   = {"tt": 0.0925, "slow": 0.3911, "slow_hot": 0.8160, "fast": 0.2452, "fast_cold": 1.4906}
UNTRIMMED = {"tt": 0.0943, "slow": 11.873, "slow_hot": 15.254, "fast": 8.8561, "fast_cold": 17.976}


def make_trim_runs(runs, cells="touchstone_cells.spice"):
    for corner in plots.touchstone.CORNERS:
        folder = runs / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / cells, folder / "cells.spice")
        (folder / "run.log").write_text(
            f"ibias_untrim_pct = {UNTRIMMED[corner]:.10e}\nibias_err_pct = {TRIMMED[corner]:.10e}\n"
            "code_found = 7\nsearch_done = 1\nrange_error = 0\ncpu_s = 30.2\n")
    return runs


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"tt": 0.3, "slow": 1.2}, {"slow": 1.2, "tt": 0.3}])
def test_worst_corner_highest(values):
    assert plots.worst_corner(values) == ("slow", 1.2)


@pytest.mark.parametrize("values", [{"tt": 14.0, "slow_hot": 11.7}, {"slow_hot": 11.7, "tt": 14.0}])
def test_worst_corner_least(values):
    assert plots.worst_corner(values, highest=False) == ("slow_hot", 11.7)


def test_worst_corner_negative():
    assert plots.worst_corner({"fast": -3.0, "slow": -1.0}) == ("slow", -1.0)
    assert plots.worst_corner({"fast": -3.0, "slow": -1.0}, highest=False) == ("fast", -3.0)


@pytest.mark.parametrize("values", [{}, {"tt": float("nan"), "slow": 1.0}, {"tt": 1.0, "slow": float("inf")}])
def test_worst_corner_rejected(values):
    with pytest.raises(ValueError):
        plots.worst_corner(values)


# ----------------------------------------------------------------------------
# Trim runs
# ----------------------------------------------------------------------------

def test_trim_runs(tmp_path):
    results, _, note = plots.trim_runs(make_trim_runs(tmp_path), plots.touchstone.CORNERS)
    for corner in plots.touchstone.CORNERS:
        assert results[corner]["trimmed"] == pytest.approx(TRIMMED[corner], rel=1e-9)
        assert results[corner]["untrimmed"] == pytest.approx(UNTRIMMED[corner], rel=1e-9)
    assert note == "extracted gain cells and mirror, schematic elsewhere"


def test_trim_run_missing_corner(tmp_path):
    runs = make_trim_runs(tmp_path)
    shutil.rmtree(runs / "spec" / "trim" / "slow")
    with pytest.raises(plots.RunError, match="no run of trim at corner slow"):
        plots.trim_runs(runs, plots.touchstone.CORNERS)


def test_trim_run_missing_figure(tmp_path):
    runs = make_trim_runs(tmp_path)
    shutil.copy(CASES / "touchstone_trim_no_error.txt", runs / "spec" / "trim" / "fast" / "run.log")
    with pytest.raises(plots.RunError, match="no value of ibias_err_pct"):
        plots.trim_runs(runs, plots.touchstone.CORNERS)


def test_trim_run_case_log(tmp_path):
    runs = make_trim_runs(tmp_path)
    shutil.copy(CASES / "touchstone_trim_run.txt", runs / "spec" / "trim" / "tt" / "run.log")
    results, _, _ = plots.trim_runs(runs, plots.touchstone.CORNERS)
    assert results["tt"] == {"trimmed": pytest.approx(0.3911), "untrimmed": pytest.approx(11.8734)}


def test_trim_runs_of_mixed_netlists(tmp_path):
    runs = make_trim_runs(tmp_path)
    shutil.copy(CASES / "touchstone_cells_schematic.spice", runs / "spec" / "trim" / "fast" / "cells.spice")
    with pytest.raises(plots.RunError, match="different netlists"):
        plots.trim_runs(runs, plots.touchstone.CORNERS)


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

# Without matplotlib the script must fail and say so, and with it both
# figures must be written and stay small.
def test_plots(tmp_path, capsys):
    sparam_runs = test_touchstone.make_runs(tmp_path / "sparam")
    trim_runs = make_trim_runs(tmp_path / "trim")
    out = tmp_path / "doc"
    out.mkdir()
    status = plots.main(["--sparam", str(sparam_runs), "--trim", str(trim_runs), "--out", str(out),
                         "--commit", "0123456789ab"])
    if importlib.util.find_spec("matplotlib") is None:
        assert status == 1
        assert "matplotlib is not installed" in capsys.readouterr().err
        assert not list(out.glob("*.png"))
    else:
        assert status == 0
        for name in ("sparam_corners.png", "trim_corners.png"):
            assert 0 < (out / name).stat().st_size < 100_000


def test_plots_without_runs(tmp_path, capsys):
    trim_runs = make_trim_runs(tmp_path / "trim")
    status = plots.main(["--sparam", str(tmp_path / "none"), "--trim", str(trim_runs),
                         "--out", str(tmp_path), "--commit", "0"])
    assert status == 1
    assert "no run of sparam at corner tt" in capsys.readouterr().err
