"""Start-up time of the clocked stage after a supply ramp that begins at t = 0, and the servo's decay ratio."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, crossings, fail, read_wrdata, resolve, value_at
from measure.stage import PROBE_LEAD

TARGET_CM = 0.6
CM_WINDOW_MV = 10.0
TAIL_WINDOW_PCT = 5.0
HOLD = 4
SAMPLES_MIN = 6
CLOCK_SWING_MIN = 0.3
RATIO_LOW_MV = 3.0
RATIO_HIGH_MV = 30.0


def samples(time, cm, tail, ph2):
    """Return the instants, cm and tail of the settled amplify-phase samples.

    The threshold is half the maximum of ph2 over the whole file, since the
    clock's high level ramps up with the supply.
    """
    low, high = float(np.min(ph2)), float(np.max(ph2))
    if high - low < CLOCK_SWING_MIN:
        raise MeasureError(f"ph2 swings only {high - low:.3g} V, so it is not a clock")
    instants = crossings(time, ph2, 0.5 * high, rising=False) - PROBE_LEAD
    return (instants, np.array([value_at(time, cm, instant) for instant in instants]),
            np.array([value_at(time, tail, instant) for instant in instants]))


def startup(instants, cm, tail, target_cm=TARGET_CM, cm_window=CM_WINDOW_MV * 1e-3,
            tail_window=TAIL_WINDOW_PCT / 100, hold=HOLD):
    """Return (start-up instant, final cm, final tail) of the samples.

    The start-up instant is the earliest sample from which every later one
    is inside both windows; `tail_window` is a fraction of the final tail.
    """
    if len(instants) < SAMPLES_MIN:
        raise MeasureError(f"{len(instants)} ph2 falls, needs {SAMPLES_MIN}")
    final = float(tail[-1])
    if not final > 0:
        raise MeasureError(f"final tail current is {final * 1e6:.6g} uA, not positive")

    # after the last violation
    inside = (np.abs(cm - target_cm) <= cm_window) & (np.abs(tail - final) <= tail_window * final)
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    if len(instants) - first < hold:
        raise MeasureError(f"only the last {len(instants) - first} samples are inside the windows, needs {hold}, "
                           f"so the start-up is undecided (last cm {cm[-1]:.6f} V, target {target_cm:g} V)")
    return float(instants[first]), float(cm[-1]), final


def servo_ratio(cm, low=RATIO_LOW_MV * 1e-3, high=RATIO_HIGH_MV * 1e-3):
    """Return (worst ratio, pairs) of the common-mode error from one sample to the next.

    The error is taken against the last sample. Only the final approach counts: the pairs
    after the last sample whose error exceeds `high`, whose first error is at least `low`.
    A sign change is an overshoot, and then the most negative ratio is returned; otherwise
    the largest, which is the slowest decay.
    """
    if not 0 < low < high:
        raise MeasureError(f"ratio window {low * 1e3:g} to {high * 1e3:g} mV is empty")
    error = np.asarray(cm, dtype=float) - float(cm[-1])
    above = np.flatnonzero(np.abs(error) > high)
    first = above[-1] + 1 if above.size else 0
    ratios = [error[k + 1] / error[k] for k in range(first, len(error) - 1) if abs(error[k]) >= low]
    if not ratios:
        raise MeasureError(f"no sample of the final approach has an error of {low * 1e3:g} to {high * 1e3:g} mV, "
                           "so the servo ratio is not measured")
    ratios = np.array(ratios)
    worst = float(np.min(ratios)) if np.any(ratios < 0) else float(np.max(ratios))
    return worst, len(ratios)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup", description=__doc__)
    parser.add_argument("path", help="wrdata file with cm, tail and ph2, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--target-cm", type=float, default=TARGET_CM,
                        help=f"output common mode to settle to, in V (default {TARGET_CM:g})")
    parser.add_argument("--cm-window-mv", type=float, default=CM_WINDOW_MV,
                        help=f"allowed common-mode error in mV (default {CM_WINDOW_MV:g})")
    parser.add_argument("--tail-window-pct", type=float, default=TAIL_WINDOW_PCT,
                        help=f"allowed tail current error in %% of the final value (default {TAIL_WINDOW_PCT:g})")
    parser.add_argument("--hold", type=int, default=HOLD,
                        help=f"final samples that must be inside the windows (default {HOLD})")
    parser.add_argument("--ratio-low-mv", type=float, default=RATIO_LOW_MV,
                        help=f"smallest error that enters the servo ratio, in mV (default {RATIO_LOW_MV:g})")
    parser.add_argument("--ratio-high-mv", type=float, default=RATIO_HIGH_MV,
                        help=f"the final approach starts below this error, in mV (default {RATIO_HIGH_MV:g})")
    args = parser.parse_args(argv)
    # option checks
    if not math.isfinite(args.target_cm):
        parser.error("--target-cm must be a finite number")
    for option, value in (("--cm-window-mv", args.cm_window_mv), ("--tail-window-pct", args.tail_window_pct)):
        if not (math.isfinite(value) and value > 0):
            parser.error(f"{option} must be a positive finite number")
    if args.hold < 1:
        parser.error("--hold must be at least 1")
    if not (math.isfinite(args.ratio_low_mv) and math.isfinite(args.ratio_high_mv)
            and 0 < args.ratio_low_mv < args.ratio_high_mv):
        parser.error("--ratio-low-mv and --ratio-high-mv must be finite with 0 < low < high")

    try:
        time, (cm, tail, ph2) = read_wrdata(resolve(args.path), 3)
        instants, cm_samples, tail_samples = samples(time, cm, tail, ph2)
        start, final_cm, final_tail = startup(instants, cm_samples, tail_samples, args.target_cm,
                                              args.cm_window_mv * 1e-3, args.tail_window_pct / 100, args.hold)
        ratio, pairs = servo_ratio(cm_samples, args.ratio_low_mv * 1e-3, args.ratio_high_mv * 1e-3)
    except MeasureError as error:
        return fail("measure.startup", error)

    print(f"startup_us = {start * 1e6:.6f}")
    print(f"final_cm_v = {final_cm:.6f}")
    print(f"final_tail_ua = {final_tail * 1e6:.6g}")
    print(f"samples = {len(instants)}")
    print(f"servo_ratio = {ratio:.6f}")
    print(f"servo_pairs = {pairs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
