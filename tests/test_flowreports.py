# ============================================================================
# test_flowreports.py   Readers of the trim logic flow's reports
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from phoda.flowreports import FlowReportError, kit_drc_errors, route_violations, setup_warnings, worst_slack  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_log_clean.txt") == 0


def test_route_violations_are_counted():
    assert route_violations(CASES / "flow_route_drc_three.rpt", CASES / "flow_route_log_three.txt") == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(FlowReportError, match="lists 3 violations"):
        route_violations(CASES / "flow_route_drc_three.rpt", CASES / "flow_route_log_clean.txt")


def test_unfinished_route_fails():
    with pytest.raises(FlowReportError, match="did not finish"):
        route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_log_cut.txt")


def test_garbled_route_report_fails():
    with pytest.raises(FlowReportError, match="unexpected line"):
        route_violations(CASES / "flow_route_drc_garbled.rpt", CASES / "flow_route_log_three.txt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_log_clean.txt")


# ----------------------------------------------------------------------------
# Kit DRC
# ----------------------------------------------------------------------------

def drc_folder(tmp_path, database, log="flow_drc_log_done.txt"):
    shutil.copy(CASES / log, tmp_path / "run_drc.log")
    if database:
        shutil.copy(CASES / database, tmp_path / "6_final_trim_sar_full.lyrdb")
    return tmp_path


def test_clean_drc_counts_zero(tmp_path):
    assert kit_drc_errors(drc_folder(tmp_path, "flow_drc_clean.lyrdb")) == 0


def test_drc_items_are_counted(tmp_path):
    assert kit_drc_errors(drc_folder(tmp_path, "flow_drc_two.lyrdb")) == 2


def test_unfinished_drc_fails(tmp_path):
    with pytest.raises(FlowReportError, match="did not finish"):
        kit_drc_errors(drc_folder(tmp_path, "flow_drc_clean.lyrdb", log="flow_drc_log_cut.txt"))


def test_missing_drc_database_fails(tmp_path):
    with pytest.raises(FlowReportError, match="0 result databases"):
        kit_drc_errors(drc_folder(tmp_path, None))


def test_garbled_drc_database_fails(tmp_path):
    with pytest.raises(FlowReportError):
        kit_drc_errors(drc_folder(tmp_path, "flow_drc_garbled.lyrdb"))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_slack_of_a_routed_run():
    assert worst_slack(CASES / "flow_sta_slow.rpt") == pytest.approx(0.3898)


@pytest.mark.parametrize("case, worst", [("flow_sta_setup_worse.rpt", -0.25), ("flow_sta_hold_worse.rpt", -0.05)])
def test_worst_of_setup_and_hold(case, worst):
    assert worst_slack(CASES / case) == pytest.approx(worst)


@pytest.mark.parametrize("case, reason", [
    ("flow_sta_no_min.rpt", "0 lines of worst min slack"),
    ("flow_sta_unconstrained.rpt", "no constrained path"),
    ("flow_sta_garbled.rpt", "not a number"),
    ("flow_sta_unannotated.rpt", "12 unannotated drivers"),
])
def test_bad_timing_report_fails(case, reason):
    with pytest.raises(FlowReportError, match=reason):
        worst_slack(CASES / case)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        worst_slack(tmp_path / "sta_fast.rpt")


# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------

def test_clean_check_setup_counts_zero():
    assert setup_warnings(CASES / "flow_check_setup_clean.rpt") == (0, 0)


def test_check_setup_warnings_are_counted():
    # 2 unconstrained endpoints, then 1 input port, 3 register pins and 1 loop
    assert setup_warnings(CASES / "flow_check_setup_some.rpt") == (2, 5)


@pytest.mark.parametrize("case, reason", [
    ("flow_check_setup_cut.rpt", "no status line"),
    ("flow_check_setup_garbled.rpt", "unexpected line"),
    ("flow_check_setup_status_clean.rpt", "status clean 1 with 1 warnings"),
])
def test_bad_check_setup_report_fails(case, reason):
    with pytest.raises(FlowReportError, match=reason):
        setup_warnings(CASES / case)


def test_warning_without_names_fails(tmp_path):
    report = tmp_path / "check_setup_slow.rpt"
    report.write_text("Warning: There is 1 unconstrained endpoint.\ncheck_setup clean 0\n")
    with pytest.raises(FlowReportError, match="names nothing"):
        setup_warnings(report)


def test_empty_check_setup_report_fails(tmp_path):
    report = tmp_path / "check_setup_slow.rpt"
    report.write_text("")
    with pytest.raises(FlowReportError, match="no status line"):
        setup_warnings(report)


def test_missing_check_setup_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        setup_warnings(tmp_path / "check_setup_fast.rpt")
