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


def test_slack_of_no_constrained_path_fails():
    # every slack at 1e39, as with the clock on a port the design does not have
    with pytest.raises(ReportError, match="no constrained path"):
        flow.corner_slacks(text("corner_slack_no_clock.rpt"))


@pytest.mark.parametrize("slack", ["3.95", "1e+30", "-1e+39",
                                   "1000000043329398871556523614962693701632.0000"])
def test_slack_beyond_one_period_fails(slack):
    report = text("corner_slack.rpt").replace("fast setup 2.5595", f"fast setup {slack}")
    with pytest.raises(ReportError, match="fast"):
        flow.corner_slacks(report)


def test_unclocked_registers_fail():
    with pytest.raises(ReportError, match="no clock"):
        flow.corner_slacks(text("corner_slack_unclocked.rpt"))


@pytest.mark.parametrize("slack", ["-0.0000", "-0", "-1e-5", "-4e-05"])
def test_slack_printed_with_a_minus_sign_is_negative(slack):
    report = text("corner_slack.rpt").replace("fast hold 0.1499", f"fast hold {slack}")
    assert flow.worst_slack(flow.corner_slacks(report), "hold") < 0


def test_slack_in_six_digits():
    report = text("corner_slack.rpt").replace("slow setup 1.7843", "slow setup 1.78431")
    assert flow.worst_slack(flow.corner_slacks(report), "setup") == 1.78431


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


def test_command_fails_with_no_constrained_path(tmp_path):
    work = work_tree(tmp_path, slack="corner_slack_no_clock.rpt")
    done, figures = run_measure("logic.flow", "--work", work, "--reports-only")
    assert done.returncode != 0
    assert figures == {}
    assert "no constrained path" in done.stderr


def test_command_prints_the_figures(tmp_path):
    done, figures = run_measure("logic.flow", "--work", work_tree(tmp_path), "--reports-only")
    assert done.returncode == 0
    assert figures == {"setup_slack_ns": 1.7843, "hold_slack_ns": 0.1499, "violations": 6}
