"""Runs the flow script on gs_phases and prints its slack and violations from the reports."""

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
CLOCK_PERIOD = re.compile(r"^set clk_period (\d+(?:\.\d+)?)$", re.MULTILINE)
# STA reports 1e39 where no constrained path ends
NO_PATH_SLACK = 1e29
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def clock_period():
    match = CLOCK_PERIOD.search(read(ROOT / "flow/constraint.sdc"))
    if not match:
        raise ReportError("the constraints give no clk_period")
    return float(match.group(1))


def slack_value(text, corner, check, period):
    """Slack in ns from its printed form, negative whenever it was printed with a minus sign."""
    value = float(text)

    # A slack a little below zero can print as -0.0000, which would pass a check of >= 0, so
    # it becomes the smallest negative number instead.
    if text.startswith("-") and value == 0:
        value = -math.ulp(0.0)

    if abs(value) >= NO_PATH_SLACK or value > period:
        raise ReportError(f"{check} slack at {corner} is {text} ns, so no constrained path ends "
                          f"there (clock period {period} ns)")
    return value


def corner_slacks(text, period=None):
    """Slack in ns by (corner, check) from the flow's per-corner report."""
    if period is None:
        period = clock_period()
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("unconstrained"):
            raise ReportError(f"the flow found registers with no clock: {line.split(None, 1)[-1]}")
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"line {number} of the slack report is not understood: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slacks:
            raise ReportError(f"{check} slack at {corner} is reported twice")
        slacks[(corner, check)] = slack_value(value, corner, check, period)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("the slack report has no " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"the routing log has no {what}")
    return int(counts[-1])


def route_violations(log):
    """Detailed router's violations after its last iteration."""
    return last_count(ROUTE_VIOLATIONS, log, "count of detailed routing violations")


def antenna_violations(log):
    """Nets that break the antenna rules in the final check after routing."""
    return last_count(ANTENNA_NETS, log, "antenna check")


def drc_markers(text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not a report database: {error}") from error
    if database.tag != "report-database" or database.find("items") is None:
        raise ReportError("the DRC report has no item list")
    markers = 0
    for item in database.find("items").iter("item"):
        multiplicity = item.findtext("multiplicity", "1")
        markers += int(multiplicity)
    return markers


def figures(work):
    reports = work / "reports/ihp-sg13g2/gs_phases/base"
    logs = work / "logs/ihp-sg13g2/gs_phases/base"
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    route_log = read(logs / "5_2_route.log")
    violations = (route_violations(route_log) + antenna_violations(route_log)
                  + drc_markers(read(reports / "6_drc.lyrdb")))
    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "violations": violations,
    }


def run_flow(work):
    environment = dict(os.environ, FLOW_WORK=str(work))
    log = work.parent / f"{work.name}.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"the flow script failed with exit code {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow work directory (default: under $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read an existing run")
    arguments = parser.parse_args(argv)

    work = arguments.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give --work or run under signoff")
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work = work.resolve()

    try:
        if not arguments.reports_only:
            run_flow(work)
        results = figures(work)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
