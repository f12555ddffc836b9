"""THD of the stage output from a coherent record, one sample at the end of every ph2."""

import math

import numpy as np

from measure import MeasureError, crossings, half_level, value_at

PROBE_LEAD = 0.2e-9
HARMONICS = 9


def end_of_amplify(time, vod, ph2, lead=PROBE_LEAD):
    """vod `lead` before every fall of ph2."""
    level = half_level(ph2, "ph2")
    falls = crossings(time, ph2, level, rising=False)
    falls = falls[falls - lead > time[0]]
    if not falls.size:
        raise MeasureError("ph2 never falls")
    return np.array([value_at(time, vod, fall - lead) for fall in falls])


def harmonic_bins(cycles, count, harmonics=HARMONICS):
    """Bins of harmonics 2 to `harmonics`, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % count
        bins.append(min(folded, count - folded))
    return bins


def thd_db(samples, cycles, harmonics=HARMONICS):
    """THD of a coherent record, rectangular window: harmonics 2 to `harmonics` against the fundamental."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8:
        raise MeasureError(f"{count} samples, too few")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds nan or inf")
    if cycles % 2 == 0 or math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not an odd count coprime with the record")
    bins = harmonic_bins(cycles, count, harmonics)
    if 0 in bins or cycles in bins or len(set(bins)) != len(bins):
        raise MeasureError(f"harmonics 2 to {harmonics} of {cycles} cycles in {count} samples fold onto "
                           "each other, the fundamental or DC")

    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    distortion = sum(spectrum[index] for index in bins)
    return 10 * math.log10(max(distortion, 1e-30 * fundamental) / fundamental)


def amplitude(samples, cycles):
    """Peak amplitude of the fundamental."""
    samples = np.asarray(samples, dtype=float)
    return 2 * abs(np.fft.rfft(samples)[cycles]) / samples.size
