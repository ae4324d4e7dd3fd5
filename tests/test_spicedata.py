# ============================================================================
# test_spicedata.py     wrdata reader against files made by ngspice
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda.spicedata import WrdataError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"

RC_DECK = """\
wrdata reader check
V1 in 0 dc 0 ac 1 sin(0 1 1e9)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 1e8 1e9
let gain = mag(v(out))
wrdata ac.txt v(in) v(out) gain
tran 10p 2n 0 10p
wrdata tran.txt v(in) v(out)
.endc
.end
"""


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    run_ngspice(folder, RC_DECK)
    return folder


# ----------------------------------------------------------------------------
# Files made by the installed ngspice
# ----------------------------------------------------------------------------

def test_ac_complex_and_real(rc_files):
    data = read_wrdata(rc_files / "ac.txt", ["v(out)", "V(IN)", "gain"])
    freq = np.linspace(1e8, 1e9, 5)
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)

    assert set(data) == {"frequency", "v(out)", "V(IN)", "gain"}
    np.testing.assert_allclose(data["frequency"], freq, rtol=1e-9)
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["V(IN)"], np.ones(5), atol=1e-12)
    assert not np.iscomplexobj(data["gain"])
    np.testing.assert_allclose(data["gain"], np.abs(expected), rtol=1e-7)


def test_transient_real(rc_files):
    data = read_wrdata(rc_files / "tran.txt", ["v(in)", "v(out)"])
    time = data["time"]

    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert not np.iscomplexobj(data["v(in)"])
    np.testing.assert_allclose(data["v(in)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-6)


def test_missing_vector(rc_files):
    with pytest.raises(WrdataError, match="v\\(nowhere\\)"):
        read_wrdata(rc_files / "ac.txt", ["v(out)", "v(nowhere)"])


def test_repeated_name(rc_files):
    with pytest.raises(ValueError):
        read_wrdata(rc_files / "ac.txt", ["v(out)", "V(OUT)"])


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("case, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_no_names.txt", "wr_vecnames"),
    ("wrdata_scale_per_vector.txt", "wr_singlescale"),
    ("wrdata_short_row.txt", "columns"),
    ("wrdata_stray_text.txt", "not a number"),
    ("wrdata_bad_number.txt", "not a number"),
    ("wrdata_nan.txt", "not finite"),
])
def test_garbled(case, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / case, ["v(out)"])
