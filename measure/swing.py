"""Differential output swing over which the incremental gain stays at or above a threshold."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, fail, resolve

MIN_GAIN_DB = 60.0
POINTS_MIN = 5


def read_sweep(path):
    """Return vod, gain_db and cm of a sweep file, in the order of its lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    with path.open() as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(row) != 3:
                raise MeasureError(f"{path}:{number}: {len(row)} columns, expected 3 (vod, gain_db, cm)")
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: holds nan or inf")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty")

    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def edge(vod, gain_db, inside, outside, min_gain_db):
    fraction = (gain_db[inside] - min_gain_db) / (gain_db[inside] - gain_db[outside])
    return float(vod[inside] + fraction * (vod[outside] - vod[inside]))


def swing(vod, gain_db, cm, min_gain_db=MIN_GAIN_DB):
    """Return (low edge, high edge, cm spread) of the run of gain around vod = 0."""
    if len(vod) < POINTS_MIN:
        raise MeasureError(f"{len(vod)} points, needs {POINTS_MIN}")
    order = np.argsort(vod, kind="stable")
    vod, gain_db, cm = vod[order], gain_db[order], cm[order]
    repeated = np.flatnonzero(np.diff(vod) == 0)
    if repeated.size:
        raise MeasureError(f"two points share vod = {vod[repeated[0]]:.6g} V")

    above = gain_db >= min_gain_db
    # a tie, such as -a and +a, has both points inside or the run is undecided
    nearest = np.flatnonzero(np.abs(vod) == np.min(np.abs(vod)))
    below = [index for index in nearest if not above[index]]
    if below:
        raise MeasureError(f"gain is {gain_db[below[0]]:.3f} dB at vod = {vod[below[0]]:.6g} V, the point nearest 0, "
                           f"under {min_gain_db:g} dB")

    # walk out from the center
    low = nearest[0]
    while low > 0 and above[low - 1]:
        low -= 1
    high = nearest[-1]
    while high < len(vod) - 1 and above[high + 1]:
        high += 1
    if low == 0:
        raise MeasureError(f"gain stays at or above {min_gain_db:g} dB down to the sweep end at vod = {vod[0]:.6g} V, "
                           "so the low edge is undecided")
    if high == len(vod) - 1:
        raise MeasureError(f"gain stays at or above {min_gain_db:g} dB up to the sweep end at vod = {vod[-1]:.6g} V, "
                           "so the high edge is undecided")

    spread = float(np.max(cm[low:high + 1]) - np.min(cm[low:high + 1]))
    return edge(vod, gain_db, low, low - 1, min_gain_db), edge(vod, gain_db, high, high + 1, min_gain_db), spread


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.swing", description=__doc__)
    parser.add_argument("path", help="file of vod, gain_db and cm lines, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--min-gain-db", type=float, default=MIN_GAIN_DB,
                        help=f"gain threshold in dB (default {MIN_GAIN_DB:g})")
    args = parser.parse_args(argv)
    if not math.isfinite(args.min_gain_db):
        parser.error("--min-gain-db must be a finite number")

    try:
        low, high, spread = swing(*read_sweep(resolve(args.path)), args.min_gain_db)
    except MeasureError as error:
        return fail("measure.swing", error)

    print(f"swing_vpp = {high - low:.6f}")
    print(f"swing_low_v = {low:.6f}")
    print(f"swing_high_v = {high:.6f}")
    print(f"cm_spread_mv = {spread * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
