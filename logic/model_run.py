"""Phase rules at the switch gates and the stage transfer, from the model run's waveforms."""

import argparse
import sys

import numpy as np

from measure import MeasureError, crossings, fail, half_level, read_wrdata, resolve, value_at
from measure.stage import cycles

GAIN = 2.0
FULL_SCALE = 1.0
ERROR_MAX = 0.001 * FULL_SCALE
GAP_MIN = 2e-9
EARLY_LEAD_MIN = 1e-9
CLOCK_PERIOD = 3.90625e-9
HOLD_CLOCKS_MIN = 4

SAMPLE_GATES = ("ph1", "ph1_n", "ph1e", "ph1e_n")
AMPLIFY_GATES = ("ph2", "ph2_n")
COLUMNS = ("vin", "vod", "hold") + SAMPLE_GATES + AMPLIFY_GATES


class Gate:
    """A switch gate; a complement (name ending in _n) turns its switch on when low."""

    def __init__(self, name, time, values):
        self.name = name
        self.time = time
        self.values = values
        self.level = half_level(values, name)
        active_low = name.endswith("_n")
        self.on_edges = crossings(time, values, self.level, rising=not active_low)
        self.off_edges = crossings(time, values, self.level, rising=active_low)
        self.active_low = active_low

    def is_on(self, instant):
        high = value_at(self.time, self.values, instant) >= self.level
        return high != self.active_low

    def last_off(self, instant):
        earlier = self.off_edges[self.off_edges <= instant]
        return earlier[-1] if earlier.size else None


def phase_conflicts(opening, others):
    """Overlaps and short gaps at each turn-on of an `opening` gate against the `others`."""
    overlaps, short_gaps, gaps = 0, 0, []
    for gate in opening:
        for turn_on in gate.on_edges:
            if any(other.is_on(turn_on) for other in others):
                overlaps += 1
                continue
            offs = [other.last_off(turn_on) for other in others]
            offs = [off for off in offs if off is not None]
            if offs:
                gap = turn_on - max(offs)
                gaps.append(gap)
                if gap < GAP_MIN:
                    short_gaps += 1
    return overlaps, short_gaps, gaps


def early_phase_late(late, early):
    """Falls of ph1 (or rises of ph1_n) that ph1e does not lead by EARLY_LEAD_MIN."""
    misses = 0
    for turn_off in late.off_edges:
        lead_from = early.last_off(turn_off)
        if early.is_on(turn_off) or lead_from is None or turn_off - lead_from < EARLY_LEAD_MIN:
            misses += 1
    return misses


def hold_moves(time, hold, gates):
    """Gate edges while hold is high; exactly one hold of a few clocks is expected."""
    level = half_level(hold, "hold")
    rises = crossings(time, hold, level, rising=True)
    falls = crossings(time, hold, level, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"expected one hold pulse, found {rises.size} rises and {falls.size} falls")
    start, stop = rises[0], falls[0]
    if stop - start < HOLD_CLOCKS_MIN * CLOCK_PERIOD:
        raise MeasureError(f"hold lasts {(stop - start) * 1e9:.2f} ns, under {HOLD_CLOCKS_MIN} clocks")
    moves = 0
    for gate in gates:
        edges = np.concatenate((gate.on_edges, gate.off_edges))
        moves += int(np.count_nonzero((edges > start) & (edges < stop)))
    return moves


def transfer_misses(time, vin, vod, ph1e, ph2):
    """Conversions whose output at the end of ph2 is off twice the sampled input by over ERROR_MAX."""
    instants = cycles(time, ph1e, ph2)
    errors = np.array([value_at(time, vod, probe) - GAIN * value_at(time, vin, sample)
                       for sample, probe in instants])
    return int(np.count_nonzero(np.abs(errors) > ERROR_MAX)), errors


def measure(time, vectors, expected_cycles):
    signals = dict(zip(COLUMNS, vectors))
    gates = {name: Gate(name, time, signals[name]) for name in SAMPLE_GATES + AMPLIFY_GATES}
    sample = [gates[name] for name in SAMPLE_GATES]
    amplify = [gates[name] for name in AMPLIFY_GATES]

    overlaps, short_gaps, gaps = 0, 0, []
    for opening, others in ((sample, amplify), (amplify, sample)):
        more_overlaps, more_gaps, more = phase_conflicts(opening, others)
        overlaps, short_gaps, gaps = overlaps + more_overlaps, short_gaps + more_gaps, gaps + more
    if not gaps and not overlaps:
        raise MeasureError("no phase opens after another one closed")

    late_early = (early_phase_late(gates["ph1"], gates["ph1e"])
                  + early_phase_late(gates["ph1_n"], gates["ph1e_n"]))
    moves = hold_moves(time, signals["hold"], sample + amplify)
    misses, errors = transfer_misses(time, signals["vin"], signals["vod"], signals["ph1e"], signals["ph2"])
    missing = max(expected_cycles - len(errors), 0)

    return {
        "failures": overlaps + short_gaps + late_early + moves + misses + missing,
        "overlaps": overlaps,
        "short_gaps": short_gaps,
        "early_phase_late": late_early,
        "hold_moves": moves,
        "transfer_misses": misses,
        "missing_cycles": missing,
        "cycles": len(errors),
        "gap_ns": min(gaps) * 1e9 if gaps else 0.0,
        "worst_error_pct": float(np.max(np.abs(errors))) / FULL_SCALE * 100 if errors.size else 0.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.model_run", description=__doc__)
    parser.add_argument("path", help="wrdata file: vin, vod, hold and the six gates, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--cycles", type=int, required=True, help="conversions that the run must show")
    args = parser.parse_args(argv)

    try:
        time, vectors = read_wrdata(resolve(args.path), len(COLUMNS))
        figures = measure(time, vectors, args.cycles)
    except MeasureError as error:
        return fail("logic.model_run", error)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
