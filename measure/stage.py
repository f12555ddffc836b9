"""Transfer error, offset and clock gaps of the clocked gain-of-2 stage."""

import argparse
import sys

import numpy as np

from measure import MeasureError, crossings, fail, half_level, read_wrdata, resolve, value_at

GAIN = 2.0
FULL_SCALE = 1.0
PROBE_LEAD = 0.2e-9
GAP_MIN = 2e-9
CYCLES_MIN = 3


def gap(time, first, first_level, second, second_level):
    """Smallest time from a fall of `first` to the following rise of `second`.

    A rise of `second` while `first` is still high counts as a negative gap,
    the overlap up to the fall of `first`.
    """
    falls = crossings(time, first, first_level, rising=False)
    gaps = []
    for rise in crossings(time, second, second_level, rising=True):
        if value_at(time, first, rise) >= first_level:
            later = falls[falls > rise]
            gaps.append(rise - (later[0] if later.size else time[-1]))
        else:
            earlier = falls[falls <= rise]
            if earlier.size:
                gaps.append(rise - earlier[-1])
    return gaps


def nonoverlap(time, ph1e, ph2):
    ph1e_level, ph2_level = half_level(ph1e, "ph1e"), half_level(ph2, "ph2")
    gaps = gap(time, ph1e, ph1e_level, ph2, ph2_level) + gap(time, ph2, ph2_level, ph1e, ph1e_level)
    if not gaps:
        raise MeasureError("no phase fall is followed by a rise of the other phase")
    return min(gaps)


def cycles(time, ph1e, ph2):
    """Return (sampling instant, output instant) of every full cycle."""
    ph1e_level, ph2_level = half_level(ph1e, "ph1e"), half_level(ph2, "ph2")
    samples = crossings(time, ph1e, ph1e_level, rising=False)
    ends = crossings(time, ph2, ph2_level, rising=False)
    starts = crossings(time, ph2, ph2_level, rising=True)

    found = []
    for index, sample in enumerate(samples):
        later = ends[ends > sample]
        if not later.size:
            break
        end = later[0]
        if index + 1 < len(samples) and samples[index + 1] < end:
            raise MeasureError(f"ph1e falls twice before ph2 falls at {end * 1e9:.2f} ns")
        if not np.any((starts > sample) & (starts < end)):
            raise MeasureError(f"ph2 does not rise between {sample * 1e9:.2f} ns and {end * 1e9:.2f} ns")
        found.append((sample, end - PROBE_LEAD))
    return found


def transfer(time, vid, vod, instants):
    sampled = np.array([value_at(time, vid, sample) for sample, _ in instants])
    output = np.array([value_at(time, vod, probe) for _, probe in instants])
    error = output - GAIN * sampled
    offset = float(np.mean(error))
    worst = float(np.max(np.abs(error - offset)))
    return worst / FULL_SCALE * 100, offset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stage", description=__doc__)
    parser.add_argument("path", help="wrdata file with vid, vod, ph1e and ph2, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--skip", type=int, default=1, help="cycles left out at the start (default 1)")
    args = parser.parse_args(argv)
    if args.skip < 0:
        parser.error("--skip must not be negative")

    try:
        time, (vid, vod, ph1e, ph2) = read_wrdata(resolve(args.path), 4)
        gap_s = nonoverlap(time, ph1e, ph2)
        if gap_s < GAP_MIN:
            print(f"gap_ns = {gap_s * 1e9:.4f}")
            raise MeasureError(f"non-overlap gap of {gap_s * 1e9:.3f} ns is under {GAP_MIN * 1e9:.0f} ns, "
                               "so the phases are not a valid clock")
        used = cycles(time, ph1e, ph2)[args.skip:]
        if len(used) < CYCLES_MIN:
            raise MeasureError(f"{len(used)} usable cycles after skipping {args.skip}, needs {CYCLES_MIN}")
        error_pct, offset = transfer(time, vid, vod, used)
    except MeasureError as error:
        return fail("measure.stage", error)

    print(f"error_pct = {error_pct:.6g}")
    print(f"offset_mv = {offset * 1e3:.6g}")
    print(f"gap_ns = {gap_s * 1e9:.4f}")
    print(f"cycles = {len(used)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
