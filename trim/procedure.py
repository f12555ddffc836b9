"""Production offset trim of the OTA."""

import math
import numbers
from dataclasses import dataclass

CODE_MIN = 0
CODE_MAX = 63
ZERO_TRIM = 31.5
# The simulated step, not the design's 0.38 mV: codes 0 and 63 sit 13.8 to 14.6 mV from zero
# trim at tt, 1.2 V and 27 C over the mismatch samples, and the first guess then lands within one
# code up to the edge of the range.
STEP_MV = -0.45
READING_MAX_MV = 100.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    raw_mv: float
    code: int
    offset_mv: float
    readings: tuple


def check_reading(code, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading is {value}")
    if abs(value) > READING_MAX_MV:
        raise TrimError(f"code {code}: reading of {value:g} mV is beyond {READING_MAX_MV:g} mV, "
                        "so the measurement is railed or garbled")
    return value


def check_step(step_mv):
    if isinstance(step_mv, bool) or not isinstance(step_mv, numbers.Real) \
            or not math.isfinite(step_mv) or step_mv == 0:
        raise TrimError(f"step_mv must be a finite non-zero number, not {step_mv!r}")
    return float(step_mv)


def plan(reading_31, reading_32, step_mv=STEP_MV):
    """Return the untrimmed offset and the codes to try, the computed code first.

    The untrimmed offset is the mean of codes 31 and 32, which straddle zero
    trim. The code that cancels it and its two neighbours are tried, so a DNL
    of up to one step costs nothing.
    """
    step_mv = check_step(step_mv)
    raw = 0.5 * (check_reading(31, reading_31) + check_reading(32, reading_32))
    target = min(CODE_MAX, max(CODE_MIN, math.floor(ZERO_TRIM - raw / step_mv + 0.5)))
    return raw, [code for code in (target, target - 1, target + 1) if CODE_MIN <= code <= CODE_MAX]


def trim(measure, step_mv=STEP_MV):
    """Pick the code with the smallest offset, given measure(code) -> input offset in mV."""
    check_step(step_mv)
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = check_reading(code, measure(code))
        return readings[code]

    raw, candidates = plan(read(31), read(32), step_mv)

    # the computed code wins a tie
    code = min(candidates, key=lambda candidate: abs(read(candidate)))
    return TrimResult(raw_mv=raw, code=code, offset_mv=readings[code], readings=tuple(readings.items()))


def span(measure, raw_mv):
    """Return the offsets at codes 0 and 63 less the untrimmed offset, in mV."""
    raw_mv = check_reading("raw", raw_mv)
    low = check_reading(CODE_MIN, measure(CODE_MIN)) - raw_mv
    high = check_reading(CODE_MAX, measure(CODE_MAX)) - raw_mv
    return low, high
