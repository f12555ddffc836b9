import math

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure.settle import settle_time
from tests.helpers import ROOT, run_measure, write_wrdata

NS = 1e-9
STEP_AT = 156 * NS
DT = 0.01 * NS


def clock(time, rises, falls, high=1.2, edge=0.1 * NS):
    points = [(-1.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high)]
    for fall in falls:
        points += [(fall - edge / 2, high), (fall + edge / 2, 0.0)]
    points.sort()
    if points[-1][1] == high:
        points.append((1.0, high))
    else:
        points.append((1.0, 0.0))
    x, y = zip(*points)
    return np.interp(time, x, y)


def ph2_wave(time, last_rise=STEP_AT):
    # two earlier clock cycles, then held in ph2
    rises = [last_rise - 125 * NS, last_rise - 62.5 * NS, last_rise]
    falls = [rise + 28 * NS for rise in rises[:-1]]
    return clock(time, rises, falls)


def single_pole(time, start, final, tau, at=STEP_AT):
    elapsed = np.clip(time - at, 0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def write(path, time, *vectors, single_scale=False):
    return write_wrdata(path, time, *vectors, single_scale=single_scale)


def timeline(hold=200 * NS):
    return np.arange(0, STEP_AT + hold + DT / 2, DT)


def run_cli(*args, cwd=ROOT, env=None):
    return run_measure("measure.settle", *args, cwd=cwd, env=env)[0]


# known answers

@pytest.mark.parametrize("start, final", [(-0.25, 0.25), (0.25, -0.25)])
def test_single_pole_reaches_band_at_7_6_tau(start, final):
    time = timeline()
    settle, measured_final = settle_time(time, single_pole(time, start, final, 3.5 * NS), ph2_wave(time))
    assert settle / NS == pytest.approx(3.5 * math.log(2000), abs=0.1)
    assert measured_final == pytest.approx(final, abs=1e-6)


def test_slower_pole_takes_twice_as_long():
    time = timeline()
    settle, _ = settle_time(time, single_pole(time, -0.25, 0.25, 7 * NS), ph2_wave(time))
    assert settle / NS == pytest.approx(7 * math.log(2000), abs=0.1)


def ringing(time, final, amplitude=0.5, tau=8 * NS, frequency=100e6):
    elapsed = np.clip(time - STEP_AT, 0, None)
    return final - amplitude * np.exp(-elapsed / tau) * np.cos(2 * np.pi * frequency * elapsed)


def ringing_answer(final, amplitude=0.5, tau=8 * NS, frequency=100e6):
    # the envelope falls under the band at 59.35 ns, so the last exit follows the peak at 55 ns
    band = 1e-3 * abs(final)

    def outside(elapsed):
        return abs(amplitude * math.exp(-elapsed / tau) * math.cos(2 * math.pi * frequency * elapsed)) - band

    low, high = 55 * NS, 57.5 * NS
    assert outside(low) > 0 > outside(high)
    assert amplitude * math.exp(-60 * NS / tau) < band
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if outside(middle) > 0 else (low, middle)
    return low


@pytest.mark.parametrize("final", [0.3, -0.3])
def test_ringing_last_exit(final):
    time = timeline()
    settle, _ = settle_time(time, ringing(time, final), ph2_wave(time))
    assert settle == pytest.approx(ringing_answer(final), abs=0.02 * NS)


def test_earlier_ph2_rises_are_ignored():
    time = timeline()
    vod = single_pole(time, -0.25, 0.25, 3.5 * NS)
    # a disturbance during the earlier ph2 phases must not count
    vod[time < STEP_AT - 40 * NS] = 0.6
    settle, _ = settle_time(time, vod, ph2_wave(time))
    assert settle / NS == pytest.approx(26.60, abs=0.1)


# the command line

def test_cli_reads_relative_to_signoff_dir(tmp_path):
    time = timeline()
    write(tmp_path / "settle.txt", time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2_wave(time))
    done = run_cli("settle.txt", env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "settle_ns"
    assert float(value) == pytest.approx(26.60, abs=0.1)


def test_single_scale_layout_gives_same_answer(tmp_path):
    time = timeline()
    vod, ph2 = single_pole(time, -0.25, 0.25, 3.5 * NS), ph2_wave(time)
    write(tmp_path / "single.txt", time, vod, ph2, single_scale=True)
    read_time, (read_vod, read_ph2) = read_wrdata(tmp_path / "single.txt", 2)
    settle, _ = settle_time(read_time, read_vod, read_ph2)
    assert settle / NS == pytest.approx(26.60, abs=0.1)


# failures

def test_truncated_hold_fails(tmp_path):
    time = timeline(hold=140 * NS)
    path = write(tmp_path / "short.txt", time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2_wave(time))
    done = run_cli(str(path))
    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert "settle_ns" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run_cli(str(tmp_path / "absent.txt"))
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert done.stdout == ""


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    done = run_cli(str(tmp_path / "empty.txt"))
    assert done.returncode != 0
    assert "empty" in done.stderr


def test_garbled_line_fails(tmp_path):
    time = timeline()
    path = write(tmp_path / "garbled.txt", time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2_wave(time))
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000][:30] + " x9 " + lines[5000][34:]
    path.write_text("\n".join(lines) + "\n")
    done = run_cli(str(path))
    assert done.returncode != 0
    assert ":5001:" in done.stderr


def test_short_row_fails(tmp_path):
    time = timeline()
    path = write(tmp_path / "short_row.txt", time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2_wave(time))
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 2)


def test_wrong_column_count_fails(tmp_path):
    time = timeline()
    vod = single_pole(time, -0.25, 0.25, 3.5 * NS)
    path = write(tmp_path / "three.txt", time, vod, vod, ph2_wave(time))
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, 2)


def test_no_ph2_rise_fails():
    time = timeline()
    ph2 = 1.2 * (time < 10 * NS)
    with pytest.raises(MeasureError, match="never rises"):
        settle_time(time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2)


def test_ph2_not_held_fails():
    time = timeline()
    ph2 = clock(time, [STEP_AT], [STEP_AT + 190 * NS])
    with pytest.raises(MeasureError, match="not held"):
        settle_time(time, single_pole(time, -0.25, 0.25, 3.5 * NS), ph2)


def test_never_settling_fails():
    time = timeline()
    vod = 0.25 + 0.01 * np.sin(2 * np.pi * time / (5 * NS))
    with pytest.raises(MeasureError, match="band"):
        settle_time(time, vod, ph2_wave(time))


def test_final_near_zero_fails():
    time = timeline()
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, single_pole(time, -0.25, 0.005, 3.5 * NS), ph2_wave(time))


def test_no_step_fails():
    time = timeline()
    with pytest.raises(MeasureError, match="no step"):
        settle_time(time, np.full_like(time, 0.25), ph2_wave(time))
