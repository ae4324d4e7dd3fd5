#!/usr/bin/env python3
# ============================================================================
# logic.py              Self-checking trim logic benches in Icarus
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGES = ROOT / "build" / "rtl"
CASES_IMAGE = IMAGES / "tb_trim_sar_cases.vvp"
RESET_IMAGE = IMAGES / "tb_trim_sar_reset.vvp"

CASE_LINE = re.compile(r"^(PASS|FAIL) (\w+)(?:: (.*))?$")
SUMMARY_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# One image: run, then read its case lines and summary
# ----------------------------------------------------------------------------

def run_image(image):
    if not image.is_file():
        raise BenchError(f"{image} missing, run make rtl")
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{image.name}: {error}") from error
    if done.returncode != 0:
        raise BenchError(f"{image.name}: vvp exit code {done.returncode}\n{done.stdout}{done.stderr}")

    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    verdicts = {}
    for line in lines:
        if match := CASE_LINE.match(line):
            if match[2] in verdicts:
                raise BenchError(f"{image.name}: case {match[2]} reported twice")
            verdicts[match[2]] = (match[1], match[3] or "")

    summary = SUMMARY_LINE.match(lines[-1]) if lines else None
    if not summary:
        raise BenchError(f"{image.name}: the last line is not the summary")
    passed = sum(verdict == "PASS" for verdict, _ in verdicts.values())
    failed = len(verdicts) - passed
    if (int(summary[1]), int(summary[2])) != (passed, failed):
        raise BenchError(f"{image.name}: case lines ({passed} passed, {failed} failed) and summary disagree")
    if not verdicts:
        raise BenchError(f"{image.name}: no case ran")
    return lines, verdicts


def main():
    try:
        _, cases = run_image(CASES_IMAGE)
        reset_lines, resets = run_image(RESET_IMAGE)
        unknown = [int(match[1]) for line in reset_lines if (match := UNKNOWN_LINE.match(line))]
        if len(unknown) != 1:
            raise BenchError(f"{RESET_IMAGE.name}: {len(unknown)} unknown_outputs lines, one expected")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for bench, verdicts in (("cases", cases), ("reset", resets)):
        for name, (verdict, why) in verdicts.items():
            if verdict == "FAIL":
                failures += 1
                print(f"{bench} case failed: {name}: {why}", file=sys.stderr)

    print(f"cases = {len(cases)}")
    print(f"reset_cases = {len(resets)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
