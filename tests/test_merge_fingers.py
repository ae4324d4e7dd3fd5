# ============================================================================
# test_merge_fingers.py  Merge of extracted transistor fingers
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_lines():
    text = merge_fingers.merge((CASES / "merge_extracted.spice").read_text(),
                               (CASES / "merge_schematic.spice").read_text())
    return text, {line.split()[0]: line for line in text.split("\n") if "sg13_lv" in line}


def parameter(line, name):
    return merge_fingers.number(dict(word.split("=", 1) for word in line.split()[6:])[name])


def test_parallel_fingers_become_one_device_with_m():
    _, devices = merged_lines()
    assert set(devices) == {"XMA", "XMP"}
    assert parameter(devices["XMA"], "m") == 2
    assert devices["XMA"].split()[1:4] == ["d", "g", "s"]


def test_swapped_finger_puts_its_areas_on_the_right_side():
    _, devices = merged_lines()
    # X1 has drain and source swapped: its as=1p is on d, its ad=3p on s
    assert parameter(devices["XMA"], "ad") == pytest.approx(1e-12)
    assert parameter(devices["XMA"], "as") == pytest.approx(2.5e-12)
    assert parameter(devices["XMA"], "pd") == pytest.approx(4e-6)
    assert parameter(devices["XMA"], "ps") == pytest.approx(7e-6)


def test_other_lines_and_parameters_are_kept():
    text, devices = merged_lines()
    assert "Cw0 d vss 12.5f" in text
    assert "X3 d vdd vss rppd l=3.58u w=10u" in text
    assert "pre_layout=0" in devices["XMA"] and "rfmode=1" in devices["XMA"]
    assert text.count(".subckt") == 1 and text.count(".ends") == 1


def test_number_reads_suffixes():
    assert merge_fingers.number("0.38p") == pytest.approx(0.38e-12)
    assert merge_fingers.number("2.38u") == pytest.approx(2.38e-6)
    assert merge_fingers.number("1meg") == pytest.approx(1e6)


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.number("0.3.8p")


def test_netlist_without_transistor_fails():
    with pytest.raises(merge_fingers.MergeError, match="no transistor"):
        merge_fingers.merge(".subckt cell a b\nr1 a b 1k\n.ends\n", "")


def test_parameter_without_value_fails():
    with pytest.raises(merge_fingers.MergeError, match="without a value"):
        merge_fingers.merge(".subckt cell d g s\nX0 d g s s sg13_lv_nmos w=2u l\n.ends\n", "")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "none.spice")]) == 1


def test_groups_deal_fingers_into_devices():
    text = merge_fingers.merge((CASES / "merge_extracted.spice").read_text(),
                               (CASES / "merge_schematic.spice").read_text(), {"g": 2})
    lines = [line for line in text.split("\n") if "sg13_lv_nmos" in line]
    assert [line.split()[0] for line in lines] == ["XMA", "XMA_1"]
    assert all(parameter(line, "m") == 1 for line in lines)
    # the swapped finger is turned to the schematic's drain side
    assert lines[1].split()[1:4] == ["d", "g", "s"]
    assert parameter(lines[1], "ad") == pytest.approx(1e-12)
    assert parameter(lines[1], "as") == pytest.approx(3e-12)


def test_one_group_merges_all_fingers():
    text = merge_fingers.merge((CASES / "merge_extracted.spice").read_text(),
                               (CASES / "merge_schematic.spice").read_text(), {"g": 1})
    lines = [line for line in text.split("\n") if "sg13_lv_nmos" in line]
    assert len(lines) == 1 and parameter(lines[0], "m") == 2


def test_groups_without_count_fail():
    assert merge_fingers.main(["merge_fingers.py", "--groups", "g"]) == 2
    assert merge_fingers.main(["merge_fingers.py", "--groups", "g=0", "a", "b"]) == 2
