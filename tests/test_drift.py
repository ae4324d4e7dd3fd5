# ============================================================================
# test_drift.py         Held code, cell currents and found code of drift
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift  # noqa: E402

TRIM_LOG = """
code_found = 8.000000e+00
search_done = 1.000000e+00
range_error = 0.000000e+00
"""


# ----------------------------------------------------------------------------
# Held code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, code", [("8", 8), ("0", 0), ("15", 15), ("9.0", 9)])
def test_hold_code(text, code):
    assert drift.hold_code(text) == code


@pytest.mark.parametrize("text", [None, "", " ", "eight", "8.5", "16", "-1", "nan"])
def test_hold_code_rejected(text):
    with pytest.raises(drift.benchkit.BenchError):
        drift.hold_code(text)


# ----------------------------------------------------------------------------
# Cell currents
# ----------------------------------------------------------------------------

def test_cell_currents():
    currents = drift.cell_currents([15.3, 10.2, 5.0, 0.0])
    assert currents == pytest.approx([5.1 * 1.0025, 5.2 * 1.0025, 5.0 * 1.0025], rel=1e-9)


def test_worst_cell_high():
    cell, current, error = drift.worst_cell(drift.cell_currents([15.3, 10.2, 5.0, 0.0]))
    assert cell == 2
    assert current == pytest.approx(5.2130, abs=1e-4)
    assert error == pytest.approx(4.26, abs=0.01)


def test_worst_cell_low():
    cell, current, error = drift.worst_cell(drift.cell_currents([14.0, 9.5, 4.8, 0.001]))
    assert cell == 1
    assert current == pytest.approx(4.51125, abs=1e-5)
    assert error == pytest.approx(-9.775, abs=0.001)


@pytest.mark.parametrize("line", [
    [15.3, 10.2, 5.0],                     # one inductor missing
    [15.3, 10.2, float("nan"), 0.0],       # not finite
    [0.0, 5.0, 10.2, 15.3],                # read in the wrong direction
    [15.3, 10.2, 10.2, 0.0],               # a cell without current
])
def test_cell_currents_rejected(line):
    with pytest.raises(ValueError):
        drift.cell_currents(line)


# ----------------------------------------------------------------------------
# Code found by the trim run
# ----------------------------------------------------------------------------

def test_found_code():
    assert drift.found_code(TRIM_LOG) == 8


@pytest.mark.parametrize("log", [
    TRIM_LOG.replace("range_error = 0.000000e+00", "range_error = 1.000000e+00"),
    TRIM_LOG.replace("search_done = 1.000000e+00", "search_done = 0.000000e+00"),
    TRIM_LOG.replace("code_found = 8.000000e+00", ""),
    TRIM_LOG.replace("code_found = 8.000000e+00", "code_found = 7.5"),
    "",
])
def test_found_code_rejected(log):
    with pytest.raises(drift.benchkit.BenchError):
        drift.found_code(log)


def test_found_code_command(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(TRIM_LOG)
    assert drift.print_found(log) == 0
    assert capsys.readouterr().out.strip() == "8"
    assert drift.print_found(tmp_path / "missing.log") == 1
