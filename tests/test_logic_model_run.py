import numpy as np
import pytest

from logic import model_run
from measure import MeasureError
from tests.helpers import ROOT, run_measure, write_wrdata

NS = 1e-9
PERIOD = 3.90625 * NS
START = 11.72 * NS
EDGE = 0.05 * NS
SKEW = 0.02 * NS
VDD = 1.2
INPUTS = [0.1, -0.24, 0.24, -0.125, 0.18, -0.2, 0.05]
HELD_CONVERSION, HELD_STATE, HELD_CLOCKS = 5, 10, 8


def states(hold_freezes=True):
    sequence = []
    for conversion in range(len(INPUTS)):
        for state in range(16):
            sequence.append((conversion, state))
            if conversion == HELD_CONVERSION and state == HELD_STATE and hold_freezes:
                sequence += [(conversion, state)] * HELD_CLOCKS
    return sequence


def step_wave(time, levels, skew=0.0, low=0.0, high=VDD):
    """A clocked waveform from one level per clock period, with linear edges."""
    points = [(0.0, levels[0] and high or low)]
    for index, level in enumerate(levels):
        value = high if level else low
        at = START + index * PERIOD + skew
        if points[-1][1] != value:
            points += [(at, points[-1][1]), (at + EDGE, value)]
    points.append((time[-1], points[-1][1]))
    x, y = zip(*points)
    return np.interp(time, x, y)


def waveforms(early_last=5, amplify_first=8, hold_freezes=True, errors=None):
    errors = errors or {}
    sequence = states(hold_freezes)
    time = np.arange(0.0, START + (len(sequence) + 2) * PERIOD, 0.02 * NS)
    phases = {
        "ph1": [state <= 6 for _, state in sequence],
        "ph1e": [state <= early_last for _, state in sequence],
        "ph2": [amplify_first <= state <= 14 for _, state in sequence],
    }
    gates = {}
    for name, levels in phases.items():
        gates[name] = step_wave(time, levels)
        gates[name + "_n"] = step_wave(time, [not level for level in levels], skew=SKEW)

    # input changed 45 ns into each conversion, output at twice the sample in ph2
    vin = np.full_like(time, INPUTS[0])
    vod = np.zeros_like(time)
    conversion_start = {}
    for index, (conversion, state) in enumerate(sequence):
        conversion_start.setdefault(conversion, START + index * PERIOD)
    for conversion, value in enumerate(INPUTS[1:], 1):
        vin[time >= conversion_start[conversion - 1] + 45 * NS] = value
    amplify = gates["ph2"] > VDD / 2
    for index, (conversion, state) in enumerate(sequence):
        inside = (time >= START + index * PERIOD) & (time < START + (index + 1) * PERIOD) & amplify
        vod[inside] = 2 * INPUTS[conversion] + errors.get(conversion, 0.0)

    held = START + (sequence.index((HELD_CONVERSION, HELD_STATE)) + 0.5) * PERIOD
    hold = np.where((time > held) & (time < held + HELD_CLOCKS * PERIOD), VDD, 0.0)
    vectors = [vin, vod, hold] + [gates[name] for name in model_run.SAMPLE_GATES + model_run.AMPLIFY_GATES]
    return time, vectors


def test_clean_run_has_no_failure():
    figures = model_run.measure(*waveforms(), 7)
    assert figures["failures"] == 0
    assert figures["cycles"] == 7
    assert figures["gap_ns"] == pytest.approx(3.90625 - 0.02, abs=0.002)
    assert figures["worst_error_pct"] < 1e-6


def test_ph1e_falling_with_ph1_fails_every_conversion():
    figures = model_run.measure(*waveforms(early_last=6), 7)
    assert figures["early_phase_late"] == 2 * 7
    assert figures["failures"] == 2 * 7


def test_missing_gap_fails():
    figures = model_run.measure(*waveforms(amplify_first=7), 7)
    assert figures["overlaps"] + figures["short_gaps"] >= 7
    assert figures["failures"] >= 7


def test_hold_that_does_not_freeze_fails():
    figures = model_run.measure(*waveforms(hold_freezes=False), 7)
    assert figures["hold_moves"] > 0


@pytest.mark.parametrize("error", [1.5e-3, -1.5e-3])
def test_output_off_by_over_a_millivolt_fails(error):
    figures = model_run.measure(*waveforms(errors={2: error, 4: 0.5e-3}), 7)
    assert figures["transfer_misses"] == 1
    assert figures["worst_error_pct"] == pytest.approx(0.15)


def test_missing_conversions_count():
    figures = model_run.measure(*waveforms(), 9)
    assert figures["missing_cycles"] == 2
    assert figures["failures"] == 2


def test_run_without_hold_fails():
    time, vectors = waveforms()
    vectors[2] = np.zeros_like(time)
    vectors[2][-1] = VDD
    with pytest.raises(MeasureError, match="hold"):
        model_run.measure(time, vectors, 7)


def test_command_reads_the_waveform(tmp_path):
    time, vectors = waveforms(early_last=6)
    path = write_wrdata(tmp_path / "logic_model.txt", time, *vectors, single_scale=True)
    done, figures = run_measure("logic.model_run", path, "--cycles", 7)
    assert done.returncode == 0
    assert figures["failures"] == 14


def test_missing_and_garbled_waveform_fail(tmp_path):
    done, _ = run_measure("logic.model_run", tmp_path / "absent.txt", "--cycles", 7)
    assert done.returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0 2.0\n 1e-9 nan 3.0\n")
    done, figures = run_measure("logic.model_run", garbled, "--cycles", 7)
    assert done.returncode != 0
    assert figures == {}
