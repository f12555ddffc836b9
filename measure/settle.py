"""Settling time of the stage output to 0.1 % of its own final value."""

import argparse
import sys

import numpy as np

from measure import MeasureError, crossings, fail, half_level, read_wrdata, resolve, value_at, window_mean

HOLD_MIN = 150e-9
FINAL_WINDOW = 20e-9
BAND = 1e-3
FINAL_MIN = 10e-3


def settle_time(time, vod, ph2):
    """Return (settling time, final value) after the last rise of ph2."""
    level = half_level(ph2, "ph2")
    rises = crossings(time, ph2, level, rising=True)
    if not rises.size:
        raise MeasureError("ph2 never rises")
    start = rises[-1]
    if np.any(crossings(time, ph2, level, rising=False) > start):
        raise MeasureError("ph2 falls again after its last rise, so the clock was not held in ph2")
    if time[-1] - start < HOLD_MIN:
        raise MeasureError(f"only {(time[-1] - start) * 1e9:.1f} ns after the last ph2 rise, "
                           f"the waveform is truncated (needs {HOLD_MIN * 1e9:.0f} ns)")

    final = window_mean(time, vod, time[-1] - FINAL_WINDOW, time[-1])
    if abs(final) < FINAL_MIN:
        raise MeasureError(f"final value {final * 1e3:.3f} mV is too close to zero for a relative band")
    band = BAND * abs(final)

    after = time > start
    t = np.concatenate(([start], time[after]))
    error = np.concatenate(([value_at(time, vod, start)], vod[after])) - final
    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        raise MeasureError("vod is inside the band already at the ph2 rise, so no step was seen")
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("vod never enters the band")

    # interpolate on the edge of the band that vod leaves through
    edge = band if error[last] > 0 else -band
    settled = t[last] + (error[last] - edge) / (error[last] - error[last + 1]) * (t[last + 1] - t[last])
    if settled > time[-1] - FINAL_WINDOW:
        raise MeasureError("vod enters the band only inside the final-value window")
    return settled - start, final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle", description=__doc__)
    parser.add_argument("path", help="wrdata file with vod and ph2, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    try:
        time, (vod, ph2) = read_wrdata(resolve(args.path), 2)
        settle, _ = settle_time(time, vod, ph2)
    except MeasureError as error:
        return fail("measure.settle", error)
    print(f"settle_ns = {settle * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
