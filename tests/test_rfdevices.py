# ============================================================================
# test_rfdevices.py     RF-mode check of the gain cell netlist
# ============================================================================

from pathlib import Path

import pytest

from phoda.rfdevices import NetlistError, check_gain_cell

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_schematic_counts_rf_devices():
    assert check_gain_cell(read("gain_cell_schematic.spice")) == (3, False)


def test_extracted_counts_rf_fingers():
    assert check_gain_cell(read("gain_cell_extracted.spice")) == (3, True)


def test_extracted_without_pre_layout_fails():
    with pytest.raises(NetlistError, match="pre_layout=0"):
        check_gain_cell(read("gain_cell_extracted_no_prelayout.spice"))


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
    assert check_gain_cell(text) == (3, True)
    broken = text.replace("w=6.5u l=0.13u pre_layout=0 rfmode=1", "w=6.5u l=0.13u rfmode=1")
    with pytest.raises(NetlistError, match="pre_layout=0"):
        check_gain_cell(broken)
