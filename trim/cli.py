"""Offset trim on the test floor: from the readings so far, the codes to measure next or the chosen code."""

import argparse
import math
import re
import sys

from trim.procedure import CODE_MAX, CODE_MIN, STEP_MV, TrimError, check_reading, plan, trim

READING = re.compile(r"^\s*(\d+)\s*=\s*(\S+)\s*$")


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
        try:
            value = float(match.group(2))
        except ValueError:
            raise TrimError(f"{argument!r}: {match.group(2)!r} is not a number of millivolts") from None
        readings[code] = check_reading(code, value)
    return readings


def advise(readings, step_mv=STEP_MV):
    """Return ('measure', raw_mv, codes) while readings are missing, else ('done', result)."""
    missing = [code for code in (31, 32) if code not in readings]
    if missing:
        raise TrimError("readings at codes 31 and 32 come first, missing " + " and ".join(map(str, missing)))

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

    return "done", trim(readings.__getitem__, step_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__)
    parser.add_argument("readings", nargs="+", metavar="CODE=MV",
                        help="input offset measured at a code, in mV (31 and 32 first)")
    parser.add_argument("--step-mv", type=float, default=STEP_MV,
                        help=f"offset change per code in mV (default {STEP_MV})")
    args = parser.parse_args(argv)

    try:
        if not math.isfinite(args.step_mv) or args.step_mv == 0:
            raise TrimError(f"--step-mv must be a finite non-zero number, not {args.step_mv}")
        answer = advise(parse_readings(args.readings), args.step_mv)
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
