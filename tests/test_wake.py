import numpy as np
import pytest

from measure import MeasureError
from measure.stage import PROBE_LEAD
from measure.wake import recovery, stretches
from tests.helpers import ROOT, run_measure, write_wrdata

CASES = ROOT / "tests/cases/wake"
NS = 1e-9
US = 1e-6
STATE = 62.5 * NS / 16
EDGE = 0.1 * NS
VDDD = 1.2
OFFSET = 1.5e-3


def steps(changes, start_level):
    """Points of a waveform that moves to each level of `changes` over one edge time."""
    points = [(-1.0, start_level)]
    level = start_level
    for instant, new in sorted(changes):
        points += [(instant, level), (instant + EDGE, new)]
        level = new
    points.append((1.0, level))
    return points


class Record:
    """A stage record: pd high from the start, each stretch of pd low clocked from the next state edge.

    error(stretch, k) and cm(stretch, k) give the transfer error and output common mode of
    conversion k of a stretch.
    """

    def __init__(self, falls, rises, duration, error, cm):
        self.falls, self.rises, self.duration = falls, rises, duration
        self.changes = {name: [] for name in ("vid", "vod", "cm", "ph1e", "ph2", "pd")}
        self.starts = []
        for fall in falls:
            self.changes["pd"].append((fall, 0.0))
        for rise in rises:
            self.changes["pd"].append((rise, VDDD))
            self.changes["vod"].append((rise + 1 * NS, 0.0))
            self.changes["cm"].append((rise + 1 * NS, 0.1))
        for stretch, fall in enumerate(falls):
            later = [rise for rise in rises if rise > fall]
            end = later[0] if later else duration
            start = np.ceil(fall / STATE + 1e-6) * STATE
            starts = []
            k = 0
            while start < end:
                vid = 0.2 * np.sin(1.7 * k + stretch)
                self.changes["vid"].append((start, vid))
                self.changes["ph1e"] += [(start, VDDD), (min(start + 6 * STATE, end), 0.0)]
                if start + 8 * STATE < end:
                    self.changes["ph2"] += [(start + 8 * STATE, VDDD), (min(start + 15 * STATE, end), 0.0)]
                if start + 7 * STATE < end:
                    self.changes["vod"].append((start + 7 * STATE, 2 * vid + OFFSET + error(stretch, k)))
                    self.changes["cm"].append((start + 7 * STATE, cm(stretch, k)))
                if start + 15 * STATE + EDGE < end:
                    starts.append(start)
                start += 16 * STATE
                k += 1
            self.starts.append(starts)

    def probe(self, stretch, k):
        return self.starts[stretch][k] + 15 * STATE + EDGE / 2 - PROBE_LEAD

    def write(self, path, single_scale=True):
        initial = {"vid": 0.0, "vod": 0.0, "cm": 0.1, "ph1e": 0.0, "ph2": 0.0, "pd": VDDD}
        waves = {name: steps(changes, initial[name]) for name, changes in self.changes.items()}
        time = np.unique(np.concatenate([[0.0, self.duration]] + [[t for t, _ in points[1:-1]] for points in waves.values()]))
        time = time[(time >= 0) & (time <= self.duration)]
        vectors = [np.interp(time, *zip(*waves[name])) for name in ("vid", "vod", "cm", "ph1e", "ph2", "pd")]
        return write_wrdata(path, time, *vectors, single_scale=single_scale)


def settling(error_index, cm_index, ratio=(0.5,)):
    """Error of 2.5 mV up to error_index, and cm approaching 0.6 V by a ratio a conversion, inside
    10 mV from cm_index on; the last ratio given holds for the later stretches."""
    def error(stretch, k):
        return 2.5e-3 if k < error_index[stretch] else 0.3e-3 * (-1) ** k

    def cm(stretch, k):
        # 9.5 mV off at cm_index, 19 mV one conversion earlier
        decay = ratio[min(stretch, len(ratio) - 1)]
        return 0.6 - 9.5e-3 / abs(decay) ** cm_index[stretch] * decay ** k
    return error, cm


def run_cli(path):
    return run_measure("measure.wake", path)


# known answers

@pytest.mark.parametrize("error_index, cm_index", [(5, 8), (9, 3)])
def test_wake_is_the_later_of_error_and_common_mode(tmp_path, error_index, cm_index):
    error, cm = settling([error_index], [cm_index])
    record = Record([0.3 * US], [], 2.5 * US, error, cm)
    done, figures = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode == 0, done.stderr
    settled = max(error_index, cm_index)
    expected = record.probe(0, settled) - 0.3 * US
    assert figures["wake_us"] == pytest.approx(expected / US, abs=1e-3)
    assert "recovery_us" not in figures
    assert figures["conversions"] == len(record.starts[0])


def test_wake_figure_in_both_wrdata_layouts(tmp_path):
    error, cm = settling([6], [4])
    record = Record([0.31 * US], [], 1.5 * US, error, cm)
    _, single = run_cli(record.write(tmp_path / "single.txt"))
    _, paired = run_cli(record.write(tmp_path / "paired.txt", single_scale=False))
    assert single == paired
    assert single["wake_us"] == pytest.approx((record.probe(0, 6) - 0.31 * US) / US, abs=1e-3)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_worst_recovery_in_either_order(tmp_path, order):
    # wake, then a 1 us power-down in mid-record, then a pulse shorter than a conversion
    falls = [0.2 * US, 1.9 * US, 2.935 * US]
    rises = [0.9 * US, 2.91 * US]
    error, cm = settling([4, order[0], order[1]], [2, 2, 2])
    record = Record(falls, rises, 3.8 * US, error, cm)
    done, figures = run_cli(record.write(tmp_path / "recover.txt"))
    assert done.returncode == 0, done.stderr
    expected = [(record.probe(index, settled) - falls[index]) / US for index, settled in enumerate((4,) + order)]
    assert figures["wake_us"] == pytest.approx(expected[0], abs=1e-3)
    assert figures["recovery_us_1"] == pytest.approx(expected[1], abs=1e-3)
    assert figures["recovery_us_2"] == pytest.approx(expected[2], abs=1e-3)
    assert figures["recovery_us"] == pytest.approx(max(expected[1:]), abs=1e-3)
    assert figures["conversions"] == sum(len(starts) for starts in record.starts)


@pytest.mark.parametrize("ratio", [0.5, -0.5])
def test_servo_ratio_of_the_first_approach(tmp_path, ratio):
    # the later stretch decays with the opposite sign
    error, cm = settling([3, 3], [6, 5], ratio=(ratio, -ratio))
    record = Record([0.2 * US, 1.6 * US], [1.3 * US], 2.4 * US, error, cm)
    done, figures = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode == 0, done.stderr
    assert figures["servo_ratio"] == pytest.approx(ratio, abs=0.02)


def test_recovery_of_known_samples():
    probes = 1e-6 + 62.5e-9 * np.arange(10)
    errors = np.array([5, -4, 3, 1.05, 0.4, -0.5, 0.2, -0.1, 0.3, 0.0]) * 1e-3
    cm = np.full(10, 0.6)
    assert recovery(0.9e-6, probes, errors, cm) == (pytest.approx(probes[3] - 0.9e-6), 3)
    cm[5] = 0.589
    assert recovery(0.9e-6, probes, errors, cm)[1] == 6
    cm[5] = 0.611
    assert recovery(0.9e-6, probes, errors, cm)[1] == 6


# records that must fail

def test_fewer_than_four_confirming_conversions_fail():
    probes = 62.5e-9 * np.arange(8)
    errors = np.array([5, 4, 3, 2, 0, 0, 0, 0]) * 1e-3
    cm = np.array([0.6] * 4 + [0.58, 0.6, 0.6, 0.6])
    with pytest.raises(MeasureError, match="undecided"):
        recovery(0.0, probes, errors, cm)
    with pytest.raises(MeasureError, match="needs 4"):
        recovery(0.0, probes[:3], errors[:3], cm[:3])


def test_record_that_ends_unsettled_fails(tmp_path):
    # an error that drifts by 0.7 mV a conversion leaves only the last two inside 1 mV of their mean
    _, cm = settling([0], [2])
    record = Record([0.3 * US], [], 2.0 * US, lambda stretch, k: 0.7e-3 * k, cm)
    done, _ = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode != 0
    assert "undecided" in done.stderr


def test_record_with_no_pd_fall_fails(tmp_path):
    error, cm = settling([3], [3])
    record = Record([0.3 * US], [], 1.5 * US, error, cm)
    record.changes["pd"] = []
    done, _ = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode != 0
    assert "never falls" in done.stderr


def test_pd_that_stays_high_at_the_end_fails(tmp_path):
    error, cm = settling([3, 3], [3, 3])
    record = Record([0.3 * US], [1.5 * US], 2.0 * US, error, cm)
    done, _ = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode != 0
    assert "never falls again" in done.stderr


def test_stretch_with_too_few_conversions_fails(tmp_path):
    error, cm = settling([3], [3])
    record = Record([1.8 * US], [], 2.0 * US, error, cm)
    done, _ = run_cli(record.write(tmp_path / "wake.txt"))
    assert done.returncode != 0
    assert "needs 4" in done.stderr


def test_pd_edges_at_half_the_clock_level():
    time = np.linspace(0, 4e-6, 4001)
    ph2 = np.where((time % 62.5e-9) > 31e-9, VDDD, 0.0)
    pd = np.where((time < 1e-6) | ((time > 2e-6) & (time < 3e-6)), VDDD, 0.0)
    found = stretches(time, pd, ph2)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1e-6, abs=2e-9) and found[0][1] == pytest.approx(2e-6, abs=2e-9)
    assert found[1][0] == pytest.approx(3e-6, abs=2e-9) and found[1][1] == time[-1]
    with pytest.raises(MeasureError, match="not a clock"):
        stretches(time, pd, np.zeros_like(time))


@pytest.mark.parametrize("name, message", [("wake_garbled.txt", "not a row of numbers"),
                                           ("wake_six_columns.txt", "6 columns"),
                                           ("no_such_file.txt", "no such file")])
def test_garbled_or_missing_file_fails(name, message):
    done, _ = run_cli(CASES / name)
    assert done.returncode != 0
    assert message in done.stderr
