#!/usr/bin/env python3
# ============================================================================
# flow.py               Trim logic through the stock flow, routed figures
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda.benchkit import children_cpu  # noqa: E402
from phoda.flowreports import FlowReportError, kit_drc_errors, route_violations, setup_warnings, worst_slack  # noqa: E402

FLOW_TIMEOUT_S = 1200


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "bench") / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["bash", str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT,
                              capture_output=True, text=True, timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        print(f"flow: flow.sh ran past {FLOW_TIMEOUT_S} s", file=sys.stderr)
        return 1
    (work / "flow.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-20:])
        print(f"flow: flow.sh exit code {done.returncode}; see {work / 'flow.log'}\n{tail}", file=sys.stderr)
        return 1

    base = "ihp-sg13g2/trim_sar/base"
    try:
        router = route_violations(work / "reports" / base / "5_route_drc.rpt", work / "logs" / base / "5_2_route.log")
        drc = kit_drc_errors(work / "drc")
        slow = worst_slack(work / "sta_slow.rpt")
        fast = worst_slack(work / "sta_fast.rpt")
        checks = [setup_warnings(work / f"check_setup_{corner}.rpt") for corner in ("slow", "fast")]
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Both sessions read the same SDC, so a finding is counted once
    unconstrained = max(endpoints for endpoints, _ in checks)
    warnings = max(others for _, others in checks)

    print(f"router_violations = {router}")
    print(f"drc_errors = {drc}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"check_setup_warnings = {warnings}")
    print(f"violations = {router + drc + unconstrained + warnings}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(f"cpu_s = {children_cpu():.4g}")
    sys.exit(status)
