# ============================================================================
# test_touchstone.py    Touchstone files written from known two-ports
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from phoda import touchstone  # noqa: E402

# ----------------------------------------------------------------------------
# Known two-port
# ----------------------------------------------------------------------------

# Port 1 is a 50 ohm shunt resistor that drives a transconductance gm into
# port 2, where a 50 ohm shunt resistor and 0.2 pF load it. Nothing couples
# port 2 back, so S11 = 0, S12 = 0, S21 = -gm (Zp || 50) and
# S22 = (Zp - 50) / (Zp + 50), with Zp = 50 ohm || 0.2 pF.
Z0          = 50.0
C_OUT       = 0.2e-12
FREQUENCY   = np.linspace(0.1e9, 20e9, 200)
GM          = {"tt": 0.08, "slow": 0.10, "slow_hot": 0.06, "fast": 0.12, "fast_cold": 0.14}
CODE        = {"tt": 7, "slow": 12, "slow_hot": 14, "fast": 4, "fast_cold": 1}


def port_two(freq):
    return 1 / (1 / Z0 + 2j * np.pi * freq * C_OUT)


def expected(corner, freq=FREQUENCY):
    zp = port_two(freq)
    s = np.zeros((freq.size, 2, 2), dtype=complex)
    s[:, 1, 0] = -GM[corner] * zp * Z0 / (zp + Z0)
    s[:, 1, 1] = (zp - Z0) / (zp + Z0)
    return s


def node_voltages(corner, freq):
    """Port node voltages of the forward and reverse runs, EMF 1 V behind 50 ohm."""
    zp = port_two(freq)
    v1_fwd = np.full(freq.size, 0.5, dtype=complex)
    v2_fwd = -GM[corner] * v1_fwd * zp * Z0 / (zp + Z0)
    v1_rev = np.zeros(freq.size, dtype=complex)
    v2_rev = zp / (zp + Z0)
    return v1_fwd, v2_fwd, v1_rev, v2_rev


def write_wrdata(path, freq, v_in, v_out):
    lines = [" frequency v(rf_in) v(rf_in) v(rf_out) v(rf_out)"]
    for row in zip(freq, v_in.real, v_in.imag, v_out.real, v_out.imag):
        lines.append(" " + " ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def band_average_db(corner, freq):
    band = (freq >= 3.1e9 * (1 - 1e-9)) & (freq <= 10.6e9 * (1 + 1e-9))
    return float(np.mean(20 * np.log10(np.abs(expected(corner, freq)[band, 1, 0]))))


def make_runs(runs, freq=FREQUENCY):
    """A signoff sim --out folder with a sparam run of the known two-port at each corner."""
    for corner in touchstone.CORNERS:
        folder = runs / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        v1_fwd, v2_fwd, v1_rev, v2_rev = node_voltages(corner, freq)
        write_wrdata(folder / "sparam_forward.txt", freq, v1_fwd, v2_fwd)
        write_wrdata(folder / "sparam_reverse.txt", freq, v1_rev, v2_rev)
        shutil.copy(CASES / "touchstone_cells.spice", folder / "cells.spice")
        (folder / "command.log").write_text(
            f"gain_cell_extracted = 1\ncode = {CODE[corner]}\nrange_error = 0\n"
            f"s21_avg_db = {band_average_db(corner, freq):.5g}\ncpu_s = 30.1\n")
    return runs


@pytest.fixture
def runs(tmp_path):
    return make_runs(tmp_path / "runs")


def write(runs, out):
    return touchstone.main(["--runs", str(runs), "--out", str(out), "--commit", "0123456789ab"])


# ----------------------------------------------------------------------------
# Files read back by scikit-rf
# ----------------------------------------------------------------------------

def test_round_trip(runs, tmp_path):
    out = tmp_path / "touchstone"
    assert write(runs, out) == 0
    for corner in touchstone.CORNERS:
        net = skrf.Network(str(out / f"phoda_{corner}.s2p"))
        assert net.nports == 2
        assert np.allclose(net.z0, 50.0)
        assert np.allclose(net.f, FREQUENCY, rtol=1e-12)
        assert np.allclose(net.s, expected(corner), rtol=1e-9, atol=1e-12)


def test_forward_gain_and_isolation(runs, tmp_path):
    out = tmp_path / "touchstone"
    assert write(runs, out) == 0
    net = skrf.Network(str(out / "phoda_tt.s2p"))
    # gm 80 mS into 25 ohm at 0.1 GHz: S21 = -2, and nothing comes back
    assert net.s[0, 1, 0] == pytest.approx(-2.0, abs=0.01)
    assert abs(net.s[0, 0, 1]) < 1e-12
    assert abs(net.s[0, 0, 0]) < 1e-12
    assert 20 * np.log10(abs(net.s[0, 1, 0])) == pytest.approx(6.02, abs=0.01)


def test_comments(runs, tmp_path):
    out = tmp_path / "touchstone"
    assert write(runs, out) == 0
    comments = skrf.Network(str(out / "phoda_slow_hot.s2p")).comments
    assert "corner slow_hot" in comments
    assert "Trim code 14" in comments
    assert str(runs / "spec" / "sparam" / "slow_hot") in comments
    assert "commit 0123456789ab" in comments
    assert "extracted gain cells and mirror, schematic elsewhere" in comments
    assert "0.1 to 20 GHz" in comments


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def replace(name, case):
    def change(runs):
        shutil.copy(CASES / case, runs / "spec" / "sparam" / "fast" / name)
    return change


def remove(relative):
    def change(runs):
        path = runs / relative
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()
    return change


def swap_files(runs):
    folder = runs / "spec" / "sparam" / "slow"
    forward = (folder / "sparam_forward.txt").read_text()
    (folder / "sparam_forward.txt").write_text((folder / "sparam_reverse.txt").read_text())
    (folder / "sparam_reverse.txt").write_text(forward)


@pytest.mark.parametrize("change, reason", [
    (remove("spec/sparam/fast_cold"), "no run of sparam at corner fast_cold"),
    (remove("spec/sparam/tt/sparam_forward.txt"), "sparam_forward.txt"),
    (remove("spec/sparam/tt/sparam_reverse.txt"), "sparam_reverse.txt"),
    (remove("spec/sparam/tt/command.log"), "no command.log"),
    (remove("spec/sparam/tt/cells.spice"), "no cells.spice"),
    (replace("sparam_forward.txt", "touchstone_forward_garbled.txt"), "not a number"),
    (replace("command.log", "touchstone_log_no_code.txt"), "no value of code"),
    (replace("command.log", "touchstone_log_code_16.txt"), "not a code from 0 to 15"),
    (replace("command.log", "touchstone_log_failed.txt"), "no value of s21_avg_db"),
    (swap_files, "is not the"),
], ids=["corner", "forward", "reverse", "log", "cells", "garbled", "no_code", "code_16", "failed", "swapped"])
def test_bad_run(runs, tmp_path, capsys, change, reason):
    change(runs)
    out = tmp_path / "touchstone"
    assert write(runs, out) == 1
    assert reason in capsys.readouterr().err
    assert not list(out.glob("*.s2p"))


def test_short_sweep(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs", np.linspace(0.1e9, 15e9, 150))
    assert write(runs, tmp_path / "touchstone") == 1
    assert "not 1e+08 to 2e+10 Hz" in capsys.readouterr().err


def test_no_run_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "phoda" / "touchstone.py"),
                             "--runs", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--commit", "0"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run of sparam at corner tt" in result.stderr


# ----------------------------------------------------------------------------
# Netlists of a run
# ----------------------------------------------------------------------------

def test_cell_netlists(tmp_path):
    shutil.copy(CASES / "touchstone_cells.spice", tmp_path / "cells.spice")
    extracted, schematic = touchstone.cell_netlists(tmp_path)
    assert extracted == ("bias_mirror", "gain_cell")
    assert schematic == ("bias_ref", "env_det")


def test_cell_netlists_schematic(tmp_path):
    shutil.copy(CASES / "touchstone_cells_schematic.spice", tmp_path / "cells.spice")
    extracted, _ = touchstone.cell_netlists(tmp_path)
    assert extracted == ()
    assert touchstone.netlist_note(extracted) == "schematic throughout"


@pytest.mark.parametrize("extracted, note", [
    (("bias_mirror", "gain_cell"), "extracted gain cells and mirror, schematic elsewhere"),
    (("gain_cell",), "extracted gain_cell, schematic elsewhere"),
    ((), "schematic throughout"),
])
def test_netlist_note(extracted, note):
    assert touchstone.netlist_note(extracted) == note
