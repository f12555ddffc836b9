"""Wake-up and recovery time of the clocked stage after each fall of pd, and the servo's ratio on waking."""

import argparse
import sys

import numpy as np

from measure import MeasureError, crossings, fail, read_wrdata, resolve, value_at
from measure.stage import FULL_SCALE, GAIN, cycles
from measure.startup import CM_WINDOW_MV, TARGET_CM, servo_ratio

ERROR_WINDOW_PCT = 0.1
REFERENCE_CONVERSIONS = 4
CONFIRM_MIN = 4
CLOCK_SWING_MIN = 0.3


def stretches(time, pd, ph2):
    """Return (fall, end) of pd for every fall: the stretch runs to the next rise of pd.

    The threshold is half the high level of ph2, which is the level of vddd.
    """
    high = float(np.max(ph2))
    if high - float(np.min(ph2)) < CLOCK_SWING_MIN:
        raise MeasureError(f"ph2 swings only {high - float(np.min(ph2)):.3g} V, so it is not a clock")
    falls = crossings(time, pd, 0.5 * high, rising=False)
    rises = crossings(time, pd, 0.5 * high, rising=True)
    if not falls.size:
        raise MeasureError("pd never falls, so there is no wake-up to measure")
    if rises.size and rises[-1] > falls[-1]:
        raise MeasureError(f"pd rises at {rises[-1] * 1e6:.4f} us and never falls again")

    found = []
    for fall in falls:
        later = rises[rises > fall]
        found.append((float(fall), float(later[0]) if later.size else float(time[-1])))
    return found


def conversions(time, vid, vod, cm, ph1e, ph2, start, end):
    """Return the probe instants, errors e_k = vod_k - GAIN vid_k and cm samples of the
    conversions that lie wholly between start and end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no waveform points between {start * 1e6:.4f} and {end * 1e6:.4f} us")
    window = time[inside]
    instants = cycles(window, ph1e[inside], ph2[inside])
    probes = np.array([probe for _, probe in instants])
    errors = np.array([value_at(time, vod, probe) - GAIN * value_at(time, vid, sample)
                       for sample, probe in instants])
    cm_samples = np.array([value_at(time, cm, probe) for probe in probes])
    return probes, errors, cm_samples


def recovery(fall, probes, errors, cm_samples, target_cm=TARGET_CM, cm_window=CM_WINDOW_MV * 1e-3,
             error_window=ERROR_WINDOW_PCT / 100 * FULL_SCALE):
    """Return (time from fall, index) of the first conversion from which every later one of the
    stretch is inside both windows; the error is taken against the mean of its last conversions."""
    count = len(probes)
    if count < CONFIRM_MIN:
        raise MeasureError(f"{count} conversions after the fall of pd at {fall * 1e6:.4f} us, "
                           f"needs {CONFIRM_MIN}")
    reference = float(np.mean(errors[-REFERENCE_CONVERSIONS:]))
    inside = (np.abs(errors - reference) <= error_window) & (np.abs(cm_samples - target_cm) <= cm_window)
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    if count - first < CONFIRM_MIN:
        raise MeasureError(f"only the last {count - first} conversions after the fall of pd at "
                           f"{fall * 1e6:.4f} us are inside the windows, needs {CONFIRM_MIN}, so the "
                           f"wake-up is undecided (last cm {cm_samples[-1]:.6f} V, last error "
                           f"{(errors[-1] - reference) * 1e3:.4g} mV from the settled error)")
    return float(probes[first] - fall), int(first)


def wake_times(time, vid, vod, cm, ph1e, ph2, pd):
    """Return the wake-up time after each fall of pd, the conversions counted, and the cm
    samples of the first stretch."""
    times = []
    total = 0
    for index, (fall, end) in enumerate(stretches(time, pd, ph2)):
        probes, errors, cm_samples = conversions(time, vid, vod, cm, ph1e, ph2, fall, end)
        times.append(recovery(fall, probes, errors, cm_samples)[0])
        total += len(probes)
        if index == 0:
            first_cm = cm_samples
    return times, total, first_cm


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake", description=__doc__)
    parser.add_argument("path", help="wrdata file with vid, vod, cm, ph1e, ph2 and pd, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_wrdata(resolve(args.path), 6)
        times, total, first_cm = wake_times(time, *vectors)
        ratio, pairs = servo_ratio(first_cm)
    except MeasureError as error:
        return fail("measure.wake", error)

    print(f"wake_us = {times[0] * 1e6:.6f}")
    if len(times) > 1:
        print(f"recovery_us = {max(times[1:]) * 1e6:.6f}")
        for number, value in enumerate(times[1:], 1):
            print(f"recovery_us_{number} = {value * 1e6:.6f}")
    print(f"servo_ratio = {ratio:.6f}")
    print(f"servo_pairs = {pairs}")
    print(f"conversions = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
