# ============================================================================
# flowreports.py        Readers of the trim logic flow's reports
# ============================================================================

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FlowReportError(RuntimeError):
    """A report that is missing, cut short or not in the expected form."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(drc_report, route_log):
    """Violations left by the detailed router.

    The router's DRC report holds one 'violation type:' entry for each, and
    its log ends each pass with 'Number of violations = N.'. The report must
    agree with the last pass of a finished run.
    """
    report = read_text(drc_report)
    log = read_text(route_log)
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log)
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count of the detailed router")
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log):
        raise FlowReportError(f"{route_log}: the detailed router did not finish")
    entries = len(re.findall(r"(?m)^\s*violation type:", report))
    stray = [line for line in report.splitlines() if line.strip() and not re.match(
        r"\s*(violation type:|srcs:|bbox\s*=|comment:|congestion information:)", line)]
    if stray:
        raise FlowReportError(f"{drc_report}: unexpected line {stray[0].strip()!r}")
    if entries != int(counts[-1]):
        raise FlowReportError(f"{drc_report} lists {entries} violations, its log {counts[-1]}")
    return entries


# ----------------------------------------------------------------------------
# Kit DRC
# ----------------------------------------------------------------------------

def kit_drc_errors(folder):
    """Items in the merged result database of the kit's KLayout DRC run in folder."""
    folder = Path(folder)
    log = read_text(folder / "run_drc.log")
    if "Traceback" in log or not re.search(r"Total DRC Run time: [0-9.]+ seconds", log):
        raise FlowReportError(f"{folder / 'run_drc.log'}: the DRC run did not finish")
    databases = sorted(folder.glob("*_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if len(databases) != 1:
        raise FlowReportError(f"{folder}: {len(databases)} result databases, one expected")
    try:
        root = ElementTree.parse(databases[0]).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{databases[0]}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowReportError(f"{databases[0]}: not a KLayout result database")
    return len(items.findall("item"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def worst_slack(sta_report):
    """Worst of setup and hold slack in ns from one corner's OpenSTA report.

    The report must show every driver annotated with parasitics and exactly
    one worst slack of each kind.
    """
    text = read_text(sta_report)
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"(?m)^Found (\d+) {kind} drivers\.$", text)
        if not match:
            raise FlowReportError(f"{sta_report}: no count of {kind} drivers")
        if int(match[1]) != 0:
            raise FlowReportError(f"{sta_report}: {match[1]} {kind} drivers")
    if re.search(r"(?m)^(Error|\[ERROR)", text):
        raise FlowReportError(f"{sta_report}: OpenSTA reported an error")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
        if len(found) != 1:
            raise FlowReportError(f"{sta_report}: {len(found)} lines of worst {kind} slack, one expected")
        try:
            value = float(found[0])
        except ValueError as error:
            raise FlowReportError(f"{sta_report}: worst {kind} slack {found[0]!r} is not a number") from error
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowReportError(f"{sta_report}: worst {kind} slack {found[0]} means no constrained path")
        slacks[kind] = value
    return min(slacks.values())


# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

SETUP_WARNING = re.compile(r"Warning: There (?:is|are) (\d+) (.+)\.")
SETUP_STATUS = re.compile(r"check_setup clean ([01])")


def setup_warnings(check_report):
    """Unconstrained endpoints and other findings of OpenSTA's check_setup.

    The file holds check_setup -verbose, where each warning line gives a
    count and is followed by the indented pins, clocks or loops it names,
    and then the status line 'check_setup clean 0' or '... 1'. Returns the
    number of unconstrained endpoints and the summed counts of every other
    warning (unclocked registers, missing input delays, loops and so on).
    """
    lines = [line.rstrip() for line in read_text(check_report).splitlines() if line.strip()]
    status = SETUP_STATUS.fullmatch(lines[-1]) if lines else None
    if not status:
        raise FlowReportError(f"{check_report}: no status line at the end, so check_setup did not finish")

    unconstrained = 0
    others = 0
    warnings = 0
    listed = None
    for line in lines[:-1]:
        if match := SETUP_WARNING.fullmatch(line):
            if listed == 0:
                raise FlowReportError(f"{check_report}: a warning names nothing before {line!r}")
            if re.fullmatch(r"unconstrained endpoints?", match[2]):
                unconstrained += int(match[1])
            else:
                others += int(match[1])
            warnings += 1
            listed = 0
        elif line.startswith("  ") and listed is not None:
            listed += 1
        else:
            raise FlowReportError(f"{check_report}: unexpected line {line.strip()!r}")
    if listed == 0:
        raise FlowReportError(f"{check_report}: the last warning names nothing")
    if (status[1] == "1") != (warnings == 0):
        raise FlowReportError(f"{check_report}: status clean {status[1]} with {warnings} warnings listed")
    return unconstrained, others
