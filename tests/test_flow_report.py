import shutil

import pytest

from logic import flow
from logic.flow import ReportError
from tests.helpers import ROOT, run_measure

CASES = ROOT / "tests/cases/flow"


def text(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, slack="corner_slack.rpt", log="route.log", drc="drc.lyrdb"):
    reports = tmp_path / "reports/ihp-sg13g2/gs_phases/base"
    logs = tmp_path / "logs/ihp-sg13g2/gs_phases/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slack, reports / "6_corner_slack.rpt"), (log, logs / "5_2_route.log"),
                         (drc, reports / "6_drc.lyrdb")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


# slack
def test_worst_slack_of_the_routed_run():
    slacks = flow.corner_slacks(text("corner_slack.rpt"))
    assert flow.worst_slack(slacks, "setup") == 1.7843
    assert flow.worst_slack(slacks, "hold") == 0.1499


def test_worst_slack_in_either_corner_order():
    # slow first with the worse setup, fast first with the worse hold
    slacks = flow.corner_slacks(text("corner_slack_negative.rpt"))
    assert flow.worst_slack(slacks, "setup") == -0.2250
    assert flow.worst_slack(slacks, "hold") == -0.0310
    swapped = "\n".join(reversed(text("corner_slack_negative.rpt").splitlines()))
    assert flow.corner_slacks(swapped) == slacks


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="line 3"):
        flow.corner_slacks(text("corner_slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="setup at fast"):
        flow.corner_slacks(text("corner_slack_one_corner.rpt"))


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        flow.corner_slacks("")


def test_repeated_slack_fails():
    with pytest.raises(ReportError, match="twice"):
        flow.corner_slacks(text("corner_slack.rpt") + "fast hold 0.2000\n")


# violations
def test_last_router_and_antenna_counts():
    log = text("route.log")
    assert flow.route_violations(log) == 2
    assert flow.antenna_violations(log) == 1


def test_unfinished_route_log_fails():
    with pytest.raises(ReportError, match="detailed routing"):
        flow.route_violations(text("route_unfinished.log"))
    with pytest.raises(ReportError, match="antenna"):
        flow.antenna_violations(text("route_unfinished.log"))


def test_drc_markers_with_multiplicity():
    assert flow.drc_markers(text("drc.lyrdb")) == 3
    assert flow.drc_markers(text("drc_clean.lyrdb")) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(ReportError):
        flow.drc_markers(text("drc_truncated.lyrdb"))


def test_other_xml_is_no_drc_report():
    with pytest.raises(ReportError):
        flow.drc_markers("<?xml version='1.0'?><checks><item/></checks>")


# whole reading
def test_figures_add_every_violation(tmp_path):
    results = flow.figures(work_tree(tmp_path))
    assert results == {"setup_slack_ns": 1.7843, "hold_slack_ns": 0.1499, "violations": 6}


@pytest.mark.parametrize("left_out", ["slack", "log", "drc"])
def test_missing_report_fails_the_command(tmp_path, left_out):
    work = work_tree(tmp_path, **{left_out: None})
    done, figures = run_measure("logic.flow", "--work", work, "--reports-only")
    assert done.returncode != 0
    assert figures == {}
    assert "cannot read" in done.stderr


def test_command_prints_the_figures(tmp_path):
    done, figures = run_measure("logic.flow", "--work", work_tree(tmp_path), "--reports-only")
    assert done.returncode == 0
    assert figures == {"setup_slack_ns": 1.7843, "hold_slack_ns": 0.1499, "violations": 6}
