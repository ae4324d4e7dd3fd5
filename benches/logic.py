#!/usr/bin/env python3
# ============================================================================
# logic.py              Self-checking trim logic bench in Icarus
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IMAGE = ROOT / "build" / "rtl" / "tb_trim_sar_cases.vvp"


def main():
    if not IMAGE.is_file():
        print(f"logic: {IMAGE} missing, run make rtl", file=sys.stderr)
        return 1
    done = subprocess.run(["vvp", "-n", str(IMAGE)], capture_output=True, text=True, timeout=300)
    text = done.stdout
    if done.returncode != 0:
        print(f"logic: vvp exit code {done.returncode}\n{done.stderr}", file=sys.stderr)
        return 1

    passed = len(re.findall(r"(?m)^PASS \S+", text))
    failed = re.findall(r"(?m)^FAIL (.*)$", text)
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", text)
    unknown = re.search(r"(?m)^unknown_outputs = (\d+)$", text)
    if not summary or not unknown:
        print("logic: the bench printed no summary or no unknown_outputs line", file=sys.stderr)
        return 1
    if (int(summary[1]), int(summary[2])) != (passed, len(failed)):
        print("logic: case lines and summary disagree", file=sys.stderr)
        return 1

    for line in failed:
        print(f"case failed: {line}", file=sys.stderr)
    print(f"cases = {passed + len(failed)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
