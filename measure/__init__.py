"""Figures from the waveforms that the gonfalon_swing benches write with wrdata."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def resolve(path):
    path = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        path = Path(base) / path
    return path


def read_wrdata(path, count):
    """Return the time and `count` vectors of a wrdata file.

    Both layouts are accepted: a time column before every vector (the default)
    or one time column in front (wr_singlescale).
    """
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
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(rows[-1]) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns where the file starts with {len(rows[0])}")
    if not rows:
        raise MeasureError(f"{path}: empty")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    width = data.shape[1]
    if width == 2 * count:
        time = data[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], time):
                raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
        vectors = [data[:, 2 * index + 1] for index in range(count)]
    elif width == count + 1 and count > 1:
        time = data[:, 0]
        vectors = [data[:, index + 1] for index in range(count)]
    else:
        raise MeasureError(f"{path}: {width} columns, expected {2 * count} (time before each of {count} vectors)")

    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasureError(f"{path}: no time span")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice repeats a time point at some breakpoints, keep the later one
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [vector[keep] for vector in vectors]


def half_level(values, name):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.3:
        raise MeasureError(f"{name} swings only {high - low:.3g} V, so it is not a clock")
    return 0.5 * (low + high)


def crossings(time, values, level, rising):
    before, after = values[:-1], values[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.3f} ns lies outside the waveform")
    return float(np.interp(instant, time, values))


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def fail(program, error):
    print(f"{program}: {error}", file=sys.stderr)
    return 1
