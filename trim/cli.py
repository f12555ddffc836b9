"""Offset trim on the test floor: from the readings so far, the codes to measure next or the chosen code."""

import argparse
import math
import re
import sys

from trim.procedure import CODE_MAX, CODE_MIN, STEP_MV, TrimError, check_reading, check_step, plan, trim

READING = re.compile(r"^\s*([0-9]+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$")

# offset after trim at 1.2 V and 27 C
RESIDUAL_MAX_MV = 0.4

# a characterized lot's step, within about 2.5 times the design's 0.38 mV either way
STEP_RANGE_MV = (0.15, 1.0)

# Each code must move the offset by 0.3 to 3 steps in the step's direction. This is wide enough
# for the DNL of the major carry (31 to 32), and it stops swapped or mistyped readings and a
# wrong --step-mv, which would otherwise pick a code far from the best one without a word.
SLOPE_RANGE = (0.3, 3.0)


def parse_readings(arguments):
    """Return {code: offset in mV} from arguments such as '31=4.21'."""
    readings = {}
    for argument in arguments:
        match = READING.match(argument)
        if not match:
            raise TrimError(f"{argument!r} is not a reading, write CODE=MV (for example 31=4.21)")
        code = int(match.group(1))
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"{argument!r}: code {code} is outside {CODE_MIN} to {CODE_MAX}")
        if code in readings:
            raise TrimError(f"code {code} is given twice")
        # float() alone would take 4_2, nan or non-ASCII digits
        if not NUMBER.match(match.group(2)):
            raise TrimError(f"{argument!r}: {match.group(2)!r} is not a number of millivolts")
        readings[code] = check_reading(code, float(match.group(2)))
    return readings


def check_step_range(step_mv):
    low, high = STEP_RANGE_MV
    if not math.isfinite(step_mv) or not low <= abs(step_mv) <= high:
        raise TrimError(f"--step-mv must be {low:g} to {high:g} mV in size (either sign), not {step_mv:g}")
    return step_mv


def check_slope(readings, lower, step_mv):
    """Stop unless the offset moves from code lower to lower + 1 by about one step, in its direction."""
    change = readings[lower + 1] - readings[lower]
    steps = change / step_mv
    low, high = SLOPE_RANGE
    if not low <= steps <= high:
        raise TrimError(f"codes {lower} and {lower + 1} read {readings[lower]:g} and {readings[lower + 1]:g} mV, "
                        f"a change of {change:+g} mV against a step of {step_mv:+g} mV ({steps:.2g} steps, "
                        f"expected {low:g} to {high:g}), so the readings or the step are wrong")


def advise(readings, step_mv=STEP_MV):
    """Return ('measure', raw_mv, codes) while readings are missing, else ('done', result)."""
    step_mv = check_step(step_mv)
    missing = [code for code in (31, 32) if code not in readings]
    if missing:
        raise TrimError("readings at codes 31 and 32 come first, missing " + " and ".join(map(str, missing)))
    check_slope(readings, 31, step_mv)

    raw, candidates = plan(readings[31], readings[32], step_mv)
    expected = {31, 32} | set(candidates)
    stray = sorted(set(readings) - expected)
    if stray:
        raise TrimError(f"reading at code {stray[0]}, which this part does not need: after 31 and 32 it takes "
                        + " ".join(map(str, candidates)))

    pending = [code for code in candidates if code not in readings]
    if len(pending) == len(set(candidates) - {31, 32}):
        if pending:
            return "measure", raw, sorted(pending)
    elif pending:
        raise TrimError(f"codes {' '.join(map(str, candidates))} are measured together, missing "
                        + " ".join(map(str, pending)))

    for lower in sorted(candidates)[:-1]:
        check_slope(readings, lower, step_mv)
    return "done", trim(readings.__getitem__, step_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__)
    parser.add_argument("readings", nargs="+", metavar="CODE=MV",
                        help="input offset measured at a code, in mV (31 and 32 first)")
    parser.add_argument("--step-mv", type=float, default=STEP_MV,
                        help=f"offset change per code in mV (default {STEP_MV})")
    args = parser.parse_args(argv)

    try:
        answer = advise(parse_readings(args.readings), check_step_range(args.step_mv))
        if answer[0] == "done" and abs(answer[1].offset_mv) > RESIDUAL_MAX_MV:
            result = answer[1]
            raise TrimError(f"part out of trim: the best code {result.code} leaves {result.offset_mv:g} mV, over "
                            f"{RESIDUAL_MAX_MV:g} mV (untrimmed offset {result.raw_mv:.6g} mV)")
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if answer[0] == "measure":
        print(f"offset_raw_mv = {answer[1]:.6g}")
        print("measure = " + " ".join(str(code) for code in answer[2]))
    else:
        result = answer[1]
        print(f"offset_raw_mv = {result.raw_mv:.6g}")
        print(f"code = {result.code}")
        print(f"residual_mv = {result.offset_mv:.6g}")
    return 0
