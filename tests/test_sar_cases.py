# ============================================================================
# test_sar_cases.py     trim_sar case and reset benches under Icarus
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SAR = ROOT / "tests" / "sar"
RTL = ROOT / "rtl" / "trim_sar.sv"
FAULTS = ROOT / "tests" / "faults"

CASES = [
    "reset_value",
    "host_restore",
    "host_restore_every_code",
    "clk_low_keeps_reset_code",
    "clk_restart_loads",
    *(f"search_code_{target}" for target in range(16)),
    *(f"end_code_0_{where}" for where in ("inside_high", "inside_low", "outside_high")),
    *(f"end_code_15_{where}" for where in ("inside_low", "inside_high", "outside_low")),
    "beyond_code_0",
    "beyond_code_15",
    "boundary_above",
    "boundary_below",
    *(f"mismatch_{index:02d}" for index in range(32)),
    *(f"neighbour_{index:02d}" for index in range(12)),
    "slow_comparator",
    "cmp_late_change",
    "cmp_stuck_low",
    "cmp_stuck_high",
    "reference_off",
    "range_err_cleared",
    "test_en_abort",
    *(f"abort_after_{clocks}" for clocks in (3, 7, 11, 16)),
    "abort_during_end_check",
    "search_after_abort",
    "test_en_fall_after_done",
    "start_without_test_en",
    "second_search",
    "start_edge_in_search",
    "start_edge_in_end_check",
    "load_after_search",
    "load_clears_done",
    "search_duration",
    "start_held_through_reset",
    "start_edge_after_held",
]

RESETS = [
    "reset_power_up",
    "reset_during_search",
    "clock_after_release",
    "toggling_through_release",
    "start_held_through_release",
]

CASE_LINE = re.compile(r"^(PASS|FAIL) (\w+)(?:: (.*))?$")
SUMMARY_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the SAR bench cannot run")
    return path


# ----------------------------------------------------------------------------
# One run of each bench for every test
# ----------------------------------------------------------------------------

def run_bench(folder, top, rtl=RTL):
    image = folder / f"{top}.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-I", str(SAR), "-s", top, "-o", str(image),
                            str(SAR / f"{top}.sv"), str(SAR / "replica_model.sv"), str(rtl)],
                           capture_output=True, text=True, timeout=120)
    if built.returncode != 0:
        pytest.fail(f"iverilog failed:\n{built.stdout}{built.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    lines = [line.strip() for line in ran.stdout.splitlines() if line.strip()]
    results = {}
    for line in lines:
        if match := CASE_LINE.match(line):
            results.setdefault(match[2], []).append((match[1], match[3] or ""))
    return ran, lines, results


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("sar_cases"), "tb_trim_sar_cases")


@pytest.fixture(scope="module")
def resets(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("sar_reset"), "tb_trim_sar_reset")


@pytest.fixture(params=["cases", "resets"])
def bench(request):
    return request.getfixturevalue(request.param), CASES if request.param == "cases" else RESETS


# ----------------------------------------------------------------------------
# Both benches
# ----------------------------------------------------------------------------

def test_bench_exits_cleanly(bench):
    (ran, lines, _), _ = bench
    assert ran.returncode == 0, f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}"
    assert lines, "the bench printed nothing"


def test_summary_is_last_and_agrees(bench):
    (_, lines, results), _ = bench
    assert lines, "the bench printed nothing"
    summary = SUMMARY_LINE.match(lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    verdicts = [verdict for entries in results.values() for verdict, _ in entries]
    assert int(summary[1]) == verdicts.count("PASS")
    assert int(summary[2]) == verdicts.count("FAIL")


def test_no_unexpected_case(bench):
    (_, _, results), names = bench
    assert sorted(set(results) - set(names)) == []


@pytest.mark.parametrize("name", CASES)
def test_case(cases, name):
    _, _, results = cases
    assert name in results, f"the bench printed no line for {name}"
    assert len(results[name]) == 1, f"{name} was reported {len(results[name])} times"
    verdict, why = results[name][0]
    assert verdict == "PASS", f"{name}: {why}"


def test_every_case_passes(cases):
    _, lines, _ = cases
    summary = SUMMARY_LINE.match(lines[-1]) if lines else None
    assert summary, "the case bench printed no summary"
    assert (int(summary[1]), int(summary[2])) == (len(CASES), 0)


# ----------------------------------------------------------------------------
# Planted faults on a copy of the RTL
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault, caught_by", [
    ("sar_raw_cmp", "cmp_late_change"),
    ("sar_polarity", "search_code_10"),
])
def test_fault_is_caught(tmp_path, fault, caught_by):
    patch_file = FAULTS / f"{fault}.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "rtl" / "trim_sar.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    applied = subprocess.run([tool("patch"), "-p1", "--batch", "-i", str(patch_file)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{fault}.patch does not apply:\n{applied.stdout}{applied.stderr}"

    ran, lines, results = run_bench(tmp_path, "tb_trim_sar_cases", copy)
    assert ran.returncode == 0, f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}"
    assert caught_by in results, f"the bench printed no line for {caught_by}"
    assert results[caught_by][0][0] == "FAIL", f"{caught_by} passed with {fault}"
    summary = SUMMARY_LINE.match(lines[-1]) if lines else None
    assert summary, "the case bench printed no summary"
    assert int(summary[2]) > 0


# ----------------------------------------------------------------------------
# Reset bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", RESETS)
def test_reset(resets, name):
    _, _, results = resets
    assert name in results, f"the reset bench printed no line for {name}"
    assert len(results[name]) == 1, f"{name} was reported {len(results[name])} times"
    verdict, why = results[name][0]
    assert verdict == "PASS", f"{name}: {why}"


def test_no_unknown_output_after_reset(resets):
    _, lines, _ = resets
    counts = [int(match[1]) for line in lines if (match := UNKNOWN_LINE.match(line))]
    assert len(counts) == 1, f"{len(counts)} unknown_outputs lines, one expected"
    assert counts[0] == 0, f"{counts[0]} unknown output bits after reset"
