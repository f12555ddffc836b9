"""Writes model/power_down_by_corner.csv from the transistors' wake and pd_current runs.

tau_wake is the transistors' wake_us at the corner divided by the model's own wake-up per unit of
tau_wake (WAKE_PER_TAU), which the model bench at tt gave, so the model wakes when the transistors
do. ipd is the vdda current of the pd_current bench, the IP's analog supply with the reference
source's output device.
"""

import argparse
import sys
from pathlib import Path

from doc.datasheet_tables import TableError, read_log_figures

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLUMNS = "corner,tau_wake_us,ipd_ua"

# The model's wake-up is not quite proportional to tau_wake (0.187 us at 0.3 us, 1.187 us at
# 2.201 us, model bench at tt), so the ratio is taken near the fitted values.
WAKE_PER_TAU = 1.187 / 2.201


def find_log(folders, bench, corner, log):
    """The one log of `bench` at `corner` among the run folders."""
    found = [path for folder in folders if (path := Path(folder) / "spec" / bench / corner / log).is_file()]
    if len(found) != 1:
        raise TableError(f"{len(found)} runs of the {bench} bench at {corner} among the folders, expected exactly one")
    return found[0]


def figure(path, name):
    figures = read_log_figures(path)
    if name not in figures:
        raise TableError(f"{path}: printed no {name}")
    value = figures[name]
    if not value > 0:
        raise TableError(f"{path}: {name} is {value}, not positive")
    return value


def table(folders, corners=CORNERS):
    lines = [COLUMNS]
    for corner in corners:
        wake_us = figure(find_log(folders, "wake", corner, "post.log"), "wake_us")
        ipd_ua = figure(find_log(folders, "pd_current", corner, "run.log"), "pd_vdda_ua")
        lines.append(f"{corner},{wake_us / WAKE_PER_TAU:.4g},{ipd_ua:.4g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.power_down_table", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim output folders holding the wake and pd_current runs")
    parser.add_argument("--out", default="model/power_down_by_corner.csv")
    args = parser.parse_args(argv)
    try:
        text = table(args.folders)
    except TableError as error:
        print(f"model.power_down_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
