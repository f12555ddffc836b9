"""Model parameters from the transistor OTA's operating point, open-loop response and gain sweep."""

import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FIT_FLOOR = 0.3
KNEE_RANGE = (0.05, 10.0)


class ExtractError(Exception):
    pass


def read_figures(text, names):
    """Return {name: value} for each name printed exactly once as "name = number"."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ExtractError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ExtractError(f"{match.group(1)} = {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise ExtractError(f"{match.group(1)} = {match.group(2)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"not printed: {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Rows of exactly `count` finite numbers from a wrdata file, as columns."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != count:
            raise ExtractError(f"{path}:{number}: {len(row)} columns, expected {count}")
        if not all(math.isfinite(value) for value in row):
            raise ExtractError(f"{path}:{number}: holds nan or inf")
        rows.append(row)
    if len(rows) < 5:
        raise ExtractError(f"{path}: {len(rows)} rows, too few")
    return [np.array(column) for column in zip(*rows)]


# open-loop response

def response(theta, omega):
    """A0 (1 + s/wz1) (1 + s/wz2) ... / ((1 + s/w1) (1 + s/w2) (1 + s/wp1) (1 + s/wp2) ...).

    theta is the log of (A0, w1, w2, wz1, wp1, wz2, wp2, ...), one zero and pole for each doublet.
    """
    values = np.exp(theta)
    s = 1j * omega
    result = values[0] / ((1 + s / values[1]) * (1 + s / values[2]))
    for zero, pole in zip(values[3::2], values[4::2]):
        result = result * (1 + s / zero) / (1 + s / pole)
    return result


def _residual(theta, omega, gain):
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        ratio = np.log(response(theta, omega) / gain)
    if not np.all(np.isfinite(ratio)):
        return np.full(2 * omega.size, 1e3)
    return np.concatenate((ratio.real, ratio.imag))


def _levenberg_marquardt(theta, omega, gain, iterations=200):
    damping = 1e-3
    residual = _residual(theta, omega, gain)
    cost = residual @ residual
    for _ in range(iterations):
        jacobian = np.empty((residual.size, theta.size))
        for index in range(theta.size):
            step = np.zeros_like(theta)
            step[index] = 1e-6
            jacobian[:, index] = (_residual(theta + step, omega, gain) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = theta + delta
            trial_residual = _residual(trial, omega, gain)
            trial_cost = trial_residual @ trial_residual
            if trial_cost < cost:
                theta, residual, damping = trial, trial_residual, max(damping / 3, 1e-9)
                improved = cost - trial_cost
                cost = trial_cost
                break
            damping *= 4
            if damping > 1e9:
                return theta, cost
        if improved < 1e-12 * max(cost, 1e-30):
            break
    return theta, cost


def fit_open_loop(freq, gain):
    """Fit the differential open-loop gain, down to FIT_FLOOR of unity magnitude.

    Returns a dict of gain_db, f1_hz (dominant pole), f2_hz (non-dominant pole), fz_hz and
    fp_hz (the doublet's zero and pole), gbw_hz (A0 f1 fp/fz) and rms_error (of the log fit).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size != gain.size or freq.size < 20:
        raise ExtractError(f"{freq.size} frequencies, too few for a fit")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ExtractError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ExtractError("gain holds zero, nan or inf")
    a0 = magnitude[0]
    if a0 < 10:
        raise ExtractError(f"low-frequency gain {a0:.3g} is not an amplifier's")
    below = np.flatnonzero(magnitude < a0 / math.sqrt(2))
    if not below.size or below[0] < 3:
        raise ExtractError("the dominant pole is not inside the sweep")
    unity = np.flatnonzero(magnitude < 1)
    if not unity.size:
        raise ExtractError("the gain never falls below unity")
    under = np.flatnonzero(magnitude < FIT_FLOOR)
    end = under[0] if under.size else freq.size
    omega = 2 * math.pi * freq[:end]
    target = gain[:end]

    f1 = freq[below[0]]
    funity = freq[unity[0]]
    best = None
    for f2 in (2 * funity, 5 * funity, 10 * funity):
        for fdoublet in np.geomspace(10 * f1, 3 * funity, 7):
            for ratio in (0.7, 1.4):
                start = np.log([a0, 2 * math.pi * f1, 2 * math.pi * f2,
                                2 * math.pi * fdoublet, 2 * math.pi * fdoublet * ratio])
                theta, cost = _levenberg_marquardt(start, omega, target)
                if best is None or cost < best[1]:
                    best = (theta, cost)
    theta, cost = best
    a0, w1, w2, wz, wp = np.exp(theta)
    rms = math.sqrt(cost / (2 * omega.size))
    return {"gain_db": 20 * math.log10(a0), "f1_hz": w1 / (2 * math.pi), "f2_hz": w2 / (2 * math.pi),
            "fz_hz": wz / (2 * math.pi), "fp_hz": wp / (2 * math.pi),
            "gbw_hz": a0 * w1 * wp / wz / (2 * math.pi), "rms_error": rms}


# gain compression

def fit_compression(vod, gain_db, gain0_db):
    """Fit A0/A(vod) = 1 + (vod/vknee)^(2 order) to an incremental gain sweep.

    Uses the points whose compression A0/A - 1 lies within KNEE_RANGE. Returns (vknee, order).
    """
    vod = np.abs(np.asarray(vod, dtype=float))
    gain_db = np.asarray(gain_db, dtype=float)
    excess = 10 ** ((gain0_db - gain_db) / 20) - 1
    keep = (excess >= KNEE_RANGE[0]) & (excess <= KNEE_RANGE[1]) & (vod > 0)
    if np.count_nonzero(keep) < 3:
        raise ExtractError(f"{np.count_nonzero(keep)} points of the gain sweep lie in the compression range, needs 3")
    if np.ptp(vod[keep]) < 0.02:
        raise ExtractError("the compression points span under 20 mV")
    slope, intercept = np.polyfit(np.log(vod[keep]), np.log(excess[keep]), 1)
    if slope <= 0:
        raise ExtractError(f"gain rises with the output swing (slope {slope:.3g})")
    order = slope / 2
    vknee = math.exp(-intercept / slope)
    return vknee, order
