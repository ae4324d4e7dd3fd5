# ============================================================================
# test_rfdevices.py     RF-mode check of the gain cell netlist
# ============================================================================

from pathlib import Path

import pytest

from phoda.rfdevices import NetlistError, check_gain_cell, main

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_schematic_counts_rf_devices():
    assert check_gain_cell(read("gain_cell_schematic.spice")) == (3, False, {})


def test_realistic_view_counts_fed_rf_devices():
    count, extracted, feeds = check_gain_cell(read("gain_cell_realistic.spice"))
    assert (count, extracted) == (3, True)
    assert feeds == {"g": 1.25, "ng2": 0.75, "ng3s": 2.5}


def test_extraction_without_gate_feed_fails():
    with pytest.raises(NetlistError, match="gate feed"):
        check_gain_cell(read("gain_cell_extracted.spice"))


def test_extracted_device_at_pre_layout_0_fails():
    with pytest.raises(NetlistError, match="pre_layout=1"):
        check_gain_cell(read("gain_cell_realistic_prelayout0.spice"))


def test_fed_device_without_rfmode_fails():
    text = read("gain_cell_realistic.spice").replace("w=5u l=0.13u pre_layout={rf_pre_layout} rfmode=1",
                                                     "w=5u l=0.13u pre_layout={rf_pre_layout}")
    with pytest.raises(NetlistError, match="rfmode=1"):
        check_gain_cell(text)


def test_gate_without_its_feed_fails():
    with pytest.raises(NetlistError, match="ng2"):
        check_gain_cell(read("gain_cell_realistic_no_ng2_feed.spice"))


def test_parameter_default_is_read():
    text = read("gain_cell_realistic.spice").replace("rf_pre_layout=1", "rf_pre_layout=0", 1)
    with pytest.raises(NetlistError, match="pre_layout=1"):
        check_gain_cell(text)
    text = read("gain_cell_realistic.spice").replace(" rf_pre_layout=1", "", 1)
    with pytest.raises(NetlistError, match="no default"):
        check_gain_cell(text)


def test_schematic_without_rfmode_fails():
    with pytest.raises(NetlistError, match="rfmode=1"):
        check_gain_cell(read("gain_cell_no_rfmode.spice"))


def test_schematic_needs_no_pre_layout():
    text = read("gain_cell_schematic.spice")
    assert "pre_layout" not in text
    assert check_gain_cell(text)[1] is False


def test_unterminated_subcircuit_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        check_gain_cell(read("gain_cell_no_ends.spice"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="0 gain_cell"):
        check_gain_cell(".subckt other a b\nr1 a b 1k\n.ends\n")


def test_cell_without_rf_devices_fails():
    with pytest.raises(NetlistError, match="no RF transistor"):
        check_gain_cell(".subckt gain_cell a b\nr1 a b 1k\n.ends\n")


def test_project_extraction_is_recognised_above_a_plain_comment():
    text = read("gain_cell_extracted_project.spice")
    assert check_gain_cell(text)[:2] == (3, True)
    broken = text.replace("w=6.5u l=0.13u pre_layout={rf_pre_layout} rfmode=1", "w=6.5u l=0.13u pre_layout=0 rfmode=1")
    with pytest.raises(NetlistError, match="pre_layout=1"):
        check_gain_cell(broken)


def test_command_prints_1_or_0(capsys):
    assert main(["rfdevices.py", str(CASES / "gain_cell_realistic.spice")]) == 0
    assert capsys.readouterr().out.strip() == "1"
    assert main(["rfdevices.py", str(CASES / "gain_cell_extracted.spice")]) == 1
    assert capsys.readouterr().out.strip() == "0"
    assert main(["rfdevices.py", str(CASES / "no_such_file.spice")]) == 1
    assert capsys.readouterr().out.strip() == "0"
