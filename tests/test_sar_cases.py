# ============================================================================
# test_sar_cases.py     trim_sar case bench under Icarus
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "sar" / "tb_trim_sar_cases.sv"
SOURCES = [ROOT / "rtl" / "trim_sar.sv"]

CASES = [
    "reset_value",
    "host_restore",
    "clk_low_keeps_reset_code",
    *(f"search_code_{target}" for target in range(1, 15)),
    "boundary_above",
    "boundary_below",
    "cmp_stuck_low",
    "cmp_stuck_high",
    "test_en_abort",
    "start_without_test_en",
    "second_search",
    "search_duration",
    "start_held_through_reset",
]

CASE_LINE = re.compile(r"^(PASS|FAIL) (\w+)(?:: (.*))?$")
SUMMARY_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the SAR bench cannot run")
    return path


# ----------------------------------------------------------------------------
# One bench run for every test
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sar")
    image = folder / "tb_trim_sar_cases.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *map(str, SOURCES)],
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


def test_bench_exits_cleanly(bench):
    ran, lines, _ = bench
    assert ran.returncode == 0, f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}"
    assert lines, "the bench printed nothing"


def test_summary_is_last_and_agrees(bench):
    _, lines, results = bench
    assert lines, "the bench printed nothing"
    summary = SUMMARY_LINE.match(lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    verdicts = [verdict for entries in results.values() for verdict, _ in entries]
    assert int(summary[1]) == verdicts.count("PASS")
    assert int(summary[2]) == verdicts.count("FAIL")


def test_no_unexpected_case(bench):
    _, _, results = bench
    assert sorted(set(results) - set(CASES)) == []


@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    _, _, results = bench
    assert name in results, f"the bench printed no line for {name}"
    assert len(results[name]) == 1, f"{name} was reported {len(results[name])} times"
    verdict, why = results[name][0]
    assert verdict == "PASS", f"{name}: {why}"
