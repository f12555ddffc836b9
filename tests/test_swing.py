import numpy as np
import pytest

from measure import MeasureError
from measure.swing import read_sweep, swing
from tests.helpers import run_measure

STEP = 0.025

# 25 mV steps halfway between the 25 mV multiples, so no point sits on a crossing
VOD = (np.arange(-40, 40) + 0.5) * STEP


def parabola(vod, top=80.0):
    # 60 dB at exactly +-0.6 V
    return top - 20 * (vod / 0.6) ** 2


def parabola_edge(inside, outside, min_gain_db=60.0):
    # the chord of the parabola between the two points meets the threshold here
    square = 0.36 * (80 - min_gain_db) / 20
    return inside + (square - inside ** 2) / (inside + outside)


def asymmetric(vod):
    # peak 75 dB at 0.1 V, 60 dB at -0.2 V and 0.6 V
    return np.where(vod < 0.1, 75 - 50 * (0.1 - vod), 75 - 30 * (vod - 0.1))


def bowl(vod):
    return 0.6 + 0.1 * vod ** 2


def write(path, vod, gain_db, cm, descending=False):
    rows = sorted(zip(vod, gain_db, cm), reverse=descending)
    path.write_text("".join(f" {v:.10e}  {g:.10e}  {c:.10e}\n" for v, g, c in rows))
    return path


def at(vod, value):
    return int(np.argmin(np.abs(vod - value)))


def run_cli(*args, env=None):
    return run_measure("measure.swing", *args, env=env)


# known answers

def test_parabola_edges_are_interpolated():
    low, high, spread = swing(VOD, parabola(VOD), bowl(VOD))
    assert low == pytest.approx(parabola_edge(-0.5875, -0.6125), abs=1e-9)
    assert high == pytest.approx(parabola_edge(0.5875, 0.6125), abs=1e-9)
    assert high - low == pytest.approx(1.2, abs=10e-3)
    # cm of the points inside only, +-0.0125 to +-0.5875 V
    assert spread == pytest.approx(0.1 * (0.5875 ** 2 - 0.0125 ** 2), abs=1e-12)


def test_cli_reads_relative_to_signoff_dir(tmp_path):
    write(tmp_path / "swing.txt", VOD, parabola(VOD), bowl(VOD))
    done, figures = run_cli("swing.txt", env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    low, high = parabola_edge(-0.5875, -0.6125), parabola_edge(0.5875, 0.6125)
    assert figures == {"swing_vpp": pytest.approx(high - low, abs=2e-6),
                       "swing_low_v": pytest.approx(low, abs=2e-6),
                       "swing_high_v": pytest.approx(high, abs=2e-6),
                       "cm_spread_mv": pytest.approx(100 * (0.5875 ** 2 - 0.0125 ** 2), abs=2e-4)}


def test_threshold_option(tmp_path):
    # 70 dB at +-0.4243 V, between 0.4125 and 0.4375
    done, figures = run_cli(write(tmp_path / "swing.txt", VOD, parabola(VOD), bowl(VOD)), "--min-gain-db", "70")
    assert done.returncode == 0, done.stderr
    assert figures["swing_high_v"] == pytest.approx(parabola_edge(0.4125, 0.4375, 70), abs=2e-6)
    assert figures["swing_low_v"] == pytest.approx(parabola_edge(-0.4125, -0.4375, 70), abs=2e-6)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("cm_slope", [0.05, -0.05])
def test_asymmetric_edges_in_either_order(tmp_path, descending, cm_slope):
    path = write(tmp_path / "swing.txt", VOD, asymmetric(VOD), 0.6 + cm_slope * VOD, descending)
    done, figures = run_cli(path)
    assert done.returncode == 0, done.stderr
    assert figures["swing_low_v"] == pytest.approx(-0.2, abs=2e-6)
    assert figures["swing_high_v"] == pytest.approx(0.6, abs=2e-6)
    assert figures["swing_vpp"] == pytest.approx(0.8, abs=2e-6)
    # points from -0.1875 to 0.5875 V
    assert figures["cm_spread_mv"] == pytest.approx(38.75, abs=2e-4)


def test_dip_ends_the_run():
    gain_db = parabola(VOD)
    # each dip mirrors its inner neighbour about 60 dB, so the edge is halfway
    for inner, dip in [(-0.2375, -0.2625), (0.3625, 0.3875)]:
        gain_db[at(VOD, dip)] = 120 - gain_db[at(VOD, inner)]
    low, high, _ = swing(VOD, gain_db, bowl(VOD))
    assert low == pytest.approx(-0.25, abs=1e-9)
    assert high == pytest.approx(0.375, abs=1e-9)


def test_read_sweep_keeps_line_order(tmp_path):
    vod, gain_db, cm = read_sweep(write(tmp_path / "swing.txt", VOD, parabola(VOD), bowl(VOD), descending=True))
    assert vod[0] == pytest.approx(0.9875) and vod[-1] == pytest.approx(-0.9875)
    assert gain_db[0] == pytest.approx(parabola(0.9875))
    assert cm[-1] == pytest.approx(bowl(-0.9875))


# failures

@pytest.mark.parametrize("keep, side", [(VOD > -0.55, "low edge"), (VOD < 0.55, "high edge")])
def test_run_reaching_the_sweep_end_fails(tmp_path, keep, side):
    done, figures = run_cli(write(tmp_path / "narrow.txt", VOD[keep], parabola(VOD[keep]), bowl(VOD[keep])))
    assert done.returncode != 0
    assert f"{side} is undecided" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("center", [-0.0125, 0.0125])
def test_center_below_threshold_fails(tmp_path, center):
    gain_db = parabola(VOD)
    gain_db[at(VOD, center)] = 59.0
    done, figures = run_cli(write(tmp_path / "center.txt", VOD, gain_db, bowl(VOD)))
    assert done.returncode != 0
    assert "nearest 0" in done.stderr
    assert figures == {}


@pytest.mark.parametrize("garble", [
    lambda line: line.replace("e-", "q-", 1),
    lambda line: " ".join(line.split()[:2]),
    lambda line: line + " 0.6",
    lambda line: " ".join([line.split()[0], "nan", line.split()[2]]),
])
def test_garbled_line_fails(tmp_path, garble):
    path = write(tmp_path / "garbled.txt", VOD, parabola(VOD), bowl(VOD))
    lines = path.read_text().splitlines()
    lines[30] = garble(lines[30])
    path.write_text("\n".join(lines) + "\n")
    done, figures = run_cli(path)
    assert done.returncode != 0
    assert ":31:" in done.stderr
    assert figures == {}


def test_missing_file_fails(tmp_path):
    done, figures = run_cli(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert done.stdout == ""


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    done, _ = run_cli(tmp_path / "empty.txt")
    assert done.returncode != 0
    assert "empty" in done.stderr


def test_too_few_points_fails():
    vod = np.array([-0.9, -0.1, 0.1, 0.9])
    with pytest.raises(MeasureError, match="4 points"):
        swing(vod, parabola(vod), bowl(vod))


def test_shared_vod_fails():
    vod = np.append(VOD, VOD[at(VOD, 0.3125)])
    with pytest.raises(MeasureError, match="share vod = 0.3125"):
        swing(vod, parabola(vod), bowl(vod))


def test_nan_threshold_is_refused(tmp_path):
    done, figures = run_cli(write(tmp_path / "swing.txt", VOD, parabola(VOD), bowl(VOD)), "--min-gain-db", "nan")
    assert done.returncode != 0
    assert "finite" in done.stderr
    assert figures == {}
