import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure.stage import cycles, nonoverlap, transfer
from tests.helpers import run_measure

NS = 1e-9
PERIOD = 62.5 * NS
DT = 0.02 * NS
VDDD = 1.2


def ramps(time, edges, high=VDDD, edge=0.2 * NS):
    """Clock from (rise, fall) pairs."""
    points = [(-1.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    points.append((1.0, 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)


def vid_wave(time):
    return 0.2 * np.sin(2 * np.pi * time / (173 * NS)) + 0.05


def stage_file(path, count=9, errors=None, ph1e_fall=28 * NS, ph2_rise=31 * NS, ph2_fall=59.5 * NS,
               ph1e_rise=1 * NS):
    """Ideal gain-of-2 stage plus an extra output error per cycle, in volts."""
    errors = errors or {}
    time = np.arange(0, count * PERIOD, DT)
    starts = [index * PERIOD for index in range(count)]
    ph1e = ramps(time, [(start + ph1e_rise, start + ph1e_fall) for start in starts])
    ph2 = ramps(time, [(start + ph2_rise, start + ph2_fall) for start in starts])
    vid = vid_wave(time)

    # output is reset in ph1 and reaches its value 5 ns into ph2
    points = [(-1.0, 0.0)]
    for index, start in enumerate(starts):
        target = 2 * float(vid_wave(np.array(start + ph1e_fall))) + errors.get(index, 0.0)
        points += [(start + ph2_rise, 0.0), (start + ph2_rise + 5 * NS, target),
                   (start + ph2_fall, target), (start + ph2_fall + 1 * NS, 0.0)]
    points.append((1.0, 0.0))
    x, y = zip(*points)
    vod = np.interp(time, x, y)

    with open(path, "w") as stream:
        for row in zip(time, vid, vod, ph1e, ph2):
            t, values = row[0], row[1:]
            stream.write(" ".join(f"{t:.10e} {value:.10e}" for value in values) + "\n")
    return path


def run(path, *options):
    return run_measure("measure.stage", path, *options)


# known answers

def test_ideal_stage(tmp_path):
    done, figures = run(stage_file(tmp_path / "ideal.txt"))
    assert done.returncode == 0, done.stderr
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(3.0, abs=1e-3)
    assert figures["cycles"] == 8


def test_one_cycle_with_one_millivolt(tmp_path):
    # eight cycles used, mean 1/8 mV, worst deviation 7/8 mV of 1 V
    done, figures = run(stage_file(tmp_path / "one.txt", errors={4: 1e-3}))
    assert done.returncode == 0, done.stderr
    assert figures["cycles"] == 8
    assert figures["offset_mv"] == pytest.approx(0.125, abs=1e-5)
    assert figures["error_pct"] == pytest.approx(0.0875, abs=1e-5)


@pytest.mark.parametrize("errors", [{1: 0.6e-3, 8: -1.0e-3}, {1: -1.0e-3, 8: 0.6e-3},
                                    {1: 1.0e-3, 8: -0.6e-3}, {1: -0.6e-3, 8: 1.0e-3}])
def test_worst_error_in_either_order(tmp_path, errors):
    # mean is 0.4/8 mV, the larger error deviates 0.95 mV from it
    done, figures = run(stage_file(tmp_path / "worst.txt", errors=errors))
    assert done.returncode == 0, done.stderr
    assert figures["error_pct"] == pytest.approx(0.095, abs=1e-5)
    assert abs(figures["offset_mv"]) == pytest.approx(0.05, abs=1e-5)


def test_first_cycle_is_skipped(tmp_path):
    path = stage_file(tmp_path / "skip.txt", errors={0: 5e-3})
    done, figures = run(path)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-6)
    # with nothing skipped: mean 5/9 mV, worst deviation 40/9 mV
    done, figures = run(path, "--skip", "0")
    assert figures["cycles"] == 9
    assert figures["error_pct"] == pytest.approx(40 / 9 * 0.1, abs=1e-5)


def test_instants_are_the_falling_edges(tmp_path):
    time, (vid, vod, ph1e, ph2) = read_wrdata(stage_file(tmp_path / "edges.txt"), 4)
    found = cycles(time, ph1e, ph2)
    assert len(found) == 9
    for index, (sample, probe) in enumerate(found):
        assert sample == pytest.approx(index * PERIOD + 28 * NS, abs=1e-13)
        assert probe == pytest.approx(index * PERIOD + 59.3 * NS, abs=1e-13)


def test_rising_edges_give_another_answer(tmp_path):
    # the same waveform measured on the wrong edges must not pass as ideal
    time, (vid, vod, ph1e, ph2) = read_wrdata(stage_file(tmp_path / "swapped.txt"), 4)
    falling = cycles(time, ph1e, ph2)[1:]
    rising = [(sample - 27 * NS, probe - 28.5 * NS) for sample, probe in falling]
    assert transfer(time, vid, vod, falling)[0] == pytest.approx(0, abs=1e-6)
    assert transfer(time, vid, vod, rising)[0] > 10


@pytest.mark.parametrize("ph2_rise, ph1e_rise", [(31 * NS, 1 * NS), (32 * NS, 0 * NS)])
def test_gap_is_the_smaller_side(tmp_path, ph2_rise, ph1e_rise):
    # 3 and 4 ns, then 4 and 3 ns
    time, (vid, vod, ph1e, ph2) = read_wrdata(
        stage_file(tmp_path / "gap.txt", ph2_rise=ph2_rise, ph1e_rise=ph1e_rise), 4)
    assert nonoverlap(time, ph1e, ph2) == pytest.approx(3 * NS, abs=1e-13)


# failures

def test_short_gap_fails(tmp_path):
    done, figures = run(stage_file(tmp_path / "narrow.txt", ph2_rise=29 * NS))
    assert done.returncode != 0
    assert figures == {"gap_ns": pytest.approx(1.0, abs=1e-3)}
    assert "gap" in done.stderr


def test_overlap_fails(tmp_path):
    done, figures = run(stage_file(tmp_path / "overlap.txt", ph2_rise=26 * NS))
    assert done.returncode != 0
    assert figures["gap_ns"] == pytest.approx(-2.0, abs=1e-3)


def test_too_few_cycles_fails(tmp_path):
    done, figures = run(stage_file(tmp_path / "few.txt", count=3))
    assert done.returncode != 0
    assert "usable cycles" in done.stderr
    assert "error_pct" not in figures


def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = stage_file(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    done, figures = run(path)
    assert done.returncode != 0
    assert figures == {}


def test_settle_layout_is_refused(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 0.1 0 1.2\n1e-9 0.2 1e-9 1.2\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 4)
