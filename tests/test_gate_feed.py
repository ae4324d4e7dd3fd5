# ============================================================================
# test_gate_feed.py     realistic view of the extracted gain cell
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from gate_feed import FeedError, main, read_feeds, realistic  # noqa: E402
from phoda.rfdevices import check_gain_cell                   # noqa: E402

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_feeds_are_read():
    assert read_feeds(read("gate_feed_good.txt")) == {"g": 1.25, "ng2": 0.75, "ng3s": 2.5}


@pytest.mark.parametrize("name, message", [
    ("gate_feed_garbled.txt", "not a number"),
    ("gate_feed_missing.txt", "no feed for ng2"),
    ("gate_feed_negative.txt", "not a drawn wire"),
    ("gate_feed_stray_text.txt", "NET OHMS"),
])
def test_bad_feed_files_fail(name, message):
    with pytest.raises(FeedError, match=message):
        read_feeds(read(name))


def test_realistic_view_of_an_extraction():
    text = realistic(read("gain_cell_extracted.spice"), read_feeds(read("gate_feed_good.txt")))
    assert ".subckt gain_cell vdd vss g n1 n1b xa xb d vb2 vb4 rf_pre_layout=1" in text
    assert "X0 n1 g_feed vss vss sg13_lv_nmos" in text
    assert "X3 xb ng3s_feed d vss" in text
    assert "rfeed_ng2 ng2 ng2_feed 0.75" in text
    assert "rfeed_ng3s ng3s ng3s_feed 2.5" in text
    # M4 is no RF device and keeps its gate and the extractor's setting
    assert "X1 ng3 ng4 vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0" in text
    assert text.index("rfeed_g ") < text.index(".ends")
    assert check_gain_cell(text) == (3, True, {"g": 1.25, "ng2": 0.75, "ng3s": 2.5})


def test_a_second_pass_fails():
    feeds = read_feeds(read("gate_feed_good.txt"))
    once = realistic(read("gain_cell_extracted.spice"), feeds)
    with pytest.raises(FeedError, match="already"):
        realistic(once, feeds)


def test_rf_device_without_the_extractor_setting_fails():
    text = read("gain_cell_extracted.spice").replace("w=6.5u l=0.13u pre_layout=0 rfmode=1", "w=6.5u l=0.13u rfmode=1")
    with pytest.raises(FeedError, match="X2"):
        realistic(text, read_feeds(read("gate_feed_good.txt")))


def test_gate_without_a_device_fails():
    text = read("gain_cell_extracted.spice").replace("X3 xb ng3s d", "X3 xb ng3 d")
    with pytest.raises(FeedError, match="no RF device on ng3s|ng3, which has no feed"):
        realistic(text, read_feeds(read("gate_feed_good.txt")))


def test_command_rewrites_in_place(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    shutil.copy(CASES / "gain_cell_extracted.spice", netlist)
    assert main(["gate_feed.py", str(CASES / "gate_feed_good.txt"), str(netlist)]) == 0
    assert "rfeed_g g g_feed 1.25" in netlist.read_text()
    assert "g 1.25 ohm" in capsys.readouterr().out


def test_command_fails_on_a_missing_feed_file(tmp_path):
    netlist = tmp_path / "cell.spice"
    shutil.copy(CASES / "gain_cell_extracted.spice", netlist)
    before = netlist.read_text()
    assert main(["gate_feed.py", str(tmp_path / "none.txt"), str(netlist)]) == 1
    assert netlist.read_text() == before
