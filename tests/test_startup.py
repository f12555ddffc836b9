import math

import numpy as np
import pytest

from measure import MeasureError
from measure.startup import samples, servo_ratio, startup
from tests.helpers import run_measure, write_wrdata

NS = 1e-9
US = 1e-6
PERIOD = 62.5 * NS
PH2_RISE = 31 * NS
PH2_FALL = 59.5 * NS
EDGE = 0.2 * NS
DT = 0.1 * NS
RAMP = 1 * US
VDDD = 1.2
TAIL = 40e-6


def timeline(duration=2.5 * US):
    return np.arange(0, duration + DT / 2, DT)


def ph2_wave(time, ramp=RAMP):
    """Clock whose high level ramps from 0 to VDDD with the supply."""
    points = [(-1.0, 0.0)]
    for start in np.arange(0, time[-1], PERIOD):
        rise, fall = start + PH2_RISE, start + PH2_FALL
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0), (fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0)]
    points.append((1.0, 0.0))
    x, y = zip(*points)
    return VDDD * np.clip(time / ramp, 0, 1) * np.interp(time, x, y)


def probes(duration=2.5 * US, ramp=RAMP):
    """Sample instants: the falls that reach half of VDDD, less 0.2 ns."""
    falls = np.arange(0, duration, PERIOD) + PH2_FALL
    falls = falls[(falls + EDGE / 2 < duration) & (VDDD * np.clip(falls / ramp, 0, 1) > VDDD / 2)]
    return falls - 0.2 * NS


def approach(time, final, tau):
    return final * (1 - np.exp(-time / tau))


def write(path, time, *vectors, single_scale=True):
    return write_wrdata(path, time, *vectors, single_scale=single_scale)


def exponential_file(path, cm_tau, tail_tau, cm_final=0.6, tail_final=TAIL, single_scale=True):
    time = timeline()
    return write(path, time, approach(time, cm_final, cm_tau), approach(time, tail_final, tail_tau),
                 ph2_wave(time), single_scale=single_scale)


def run_cli(*args, env=None):
    return run_measure("measure.startup", *args, env=env)


def first_probe_after(instant):
    later = probes()[probes() >= instant]
    return later[0]


def measure(time, cm, tail, ramp=RAMP, **options):
    return startup(*samples(time, cm, tail, ph2_wave(time, ramp)), **options)


# known answers

@pytest.mark.parametrize("cm_tau, tail_tau", [(0.3 * US, 0.15 * US), (0.15 * US, 0.3 * US)])
def test_later_of_the_two_settle_instants(tmp_path, cm_tau, tail_tau):
    # 10 mV of 0.6 V after ln(60) time constants, 5 % after ln(20)
    settled = max(cm_tau * math.log(60), tail_tau * math.log(20))
    done, figures = run_cli(exponential_file(tmp_path / "startup.txt", cm_tau, tail_tau))
    assert done.returncode == 0, done.stderr
    assert figures["startup_us"] == pytest.approx(first_probe_after(settled) / US, abs=PERIOD / US)
    last = probes()[-1]
    assert figures["final_cm_v"] == pytest.approx(approach(last, 0.6, cm_tau), abs=2e-6)
    assert figures["final_tail_ua"] == pytest.approx(approach(last, TAIL, tail_tau) * 1e6, rel=1e-5)
    assert figures["samples"] == len(probes())


def test_tail_overshoot_counts_after_its_last_violation():
    time = timeline()
    # bump of 15 % at 1.5 us, back under 5 % at 1.5 us + 0.1 us * sqrt(2 ln 3)
    bump = 0.15 * TAIL * np.exp(-0.5 * ((time - 1.5 * US) / (0.1 * US)) ** 2)
    start, _, _ = measure(time, approach(time, 0.6, 0.15 * US), approach(time, TAIL, 0.15 * US) + bump)
    back = 1.5 * US + 0.1 * US * math.sqrt(2 * math.log(3))
    assert start > 1.5 * US
    assert start == pytest.approx(first_probe_after(back), abs=PERIOD)


def test_ramping_clock_gives_only_the_edges_above_half_its_maximum():
    time = timeline()
    instants, _, _ = samples(time, np.full_like(time, 0.6), np.full_like(time, TAIL), ph2_wave(time))
    expected = probes()
    # 497 ns fall peaks at 0.596 V
    assert expected[0] == pytest.approx(559.3 * NS, abs=1e-15)
    assert len(instants) == len(expected)
    # a fall while the level ramps crosses up to half an edge early
    assert np.all(np.abs(instants - expected) <= EDGE / 2)
    after = expected > RAMP
    assert np.all(np.abs(instants[after] - expected[after]) < 1e-15)


def test_hold_counts_the_final_samples():
    time = timeline()
    # last three samples good
    step = 0.5 * (probes()[-4] + probes()[-3])
    cm = np.where(time < step, 0.63, 0.6)
    tail = np.full_like(time, TAIL)
    assert measure(time, cm, tail, hold=3)[0] == pytest.approx(probes()[-3], abs=1e-15)
    with pytest.raises(MeasureError, match="undecided"):
        measure(time, cm, tail, hold=4)


@pytest.mark.parametrize("option, value", [("--cm-window-mv", "20"), ("--target-cm", "0.615")])
def test_options_move_the_window(tmp_path, option, value):
    path = exponential_file(tmp_path / "high.txt", 0.15 * US, 0.15 * US, cm_final=0.615)
    done, figures = run_cli(path, option, value)
    assert done.returncode == 0, done.stderr
    assert figures["final_cm_v"] == pytest.approx(0.615, abs=1e-4)


def test_six_samples_are_enough():
    # full clock level from 1 ns
    time = timeline(0.4 * US)
    start, _, _ = measure(time, np.full_like(time, 0.6), np.full_like(time, TAIL), ramp=1 * NS)
    assert len(probes(0.4 * US, ramp=1 * NS)) == 6
    assert start == pytest.approx(59.3 * NS, abs=1e-15)


# servo ratio

def geometric(first_mv, ratio, count, final=0.6):
    return final + first_mv * 1e-3 * ratio ** np.arange(count)


def test_geometric_decay_gives_its_ratio():
    # 40 mV falling by half: 20, 10, 5 and 2.5 mV, so three pairs start at or above 3 mV
    ratio, pairs = servo_ratio(geometric(40, 0.5, 30))
    assert ratio == pytest.approx(0.5, abs=1e-6)
    assert pairs == 3


def test_decay_from_below_gives_the_same_ratio():
    ratio, _ = servo_ratio(geometric(-25, 0.8, 60))
    assert ratio == pytest.approx(0.8, abs=1e-6)


def test_ringing_gives_a_negative_ratio():
    ratio, _ = servo_ratio(geometric(25, -0.6, 40))
    assert ratio == pytest.approx(-0.6, abs=1e-6)


def test_one_overshoot_outweighs_a_slower_decay():
    # 20 mV decaying by 0.9 to under 10 mV, then one step across zero
    error_mv = list(20 * 0.9 ** np.arange(8)) + [-4.0, -2.0, -1.0, -0.5, 0.0]
    ratio, _ = servo_ratio(0.6 + np.array(error_mv) * 1e-3)
    assert ratio == pytest.approx(-4.0 / (20 * 0.9 ** 7), abs=1e-6)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_slowest_decay_is_taken_in_either_order(order):
    first, second = order
    head = 28 * first ** np.arange(3)
    tail = head[-1] * second * second ** np.arange(80)
    ratio, _ = servo_ratio(0.6 + np.concatenate((head, tail)) * 1e-3)
    assert ratio == pytest.approx(0.8, abs=1e-6)


def test_ramp_through_the_window_is_left_out():
    # the ramp passes -25 mV and overshoots to +40 mV before the decay
    ramp = [0.0, 0.2, 0.4, 0.575, 0.64]
    ratio, pairs = servo_ratio(np.concatenate((ramp, geometric(20, 0.5, 30))))
    assert ratio == pytest.approx(0.5, abs=1e-6)
    assert pairs == 3


def test_exponential_common_mode_gives_the_period_ratio(tmp_path):
    done, figures = run_cli(exponential_file(tmp_path / "startup.txt", 0.15 * US, 0.15 * US))
    assert done.returncode == 0, done.stderr
    assert figures["servo_ratio"] == pytest.approx(math.exp(-PERIOD / (0.15 * US)), abs=1e-3)


def test_flat_common_mode_has_no_ratio():
    with pytest.raises(MeasureError, match="servo ratio is not measured"):
        servo_ratio(np.full(40, 0.6))


def test_empty_ratio_window_fails():
    with pytest.raises(MeasureError, match="empty"):
        servo_ratio(geometric(40, 0.5, 30), low=30e-3, high=3e-3)


# the command line

def test_cli_reads_relative_to_signoff_dir(tmp_path):
    exponential_file(tmp_path / "startup.txt", 0.3 * US, 0.15 * US)
    done, figures = run_cli("startup.txt", env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["startup_us", "final_cm_v", "final_tail_ua", "samples", "servo_ratio", "servo_pairs"]


def test_both_layouts_give_the_same_answer(tmp_path):
    _, single = run_cli(exponential_file(tmp_path / "single.txt", 0.3 * US, 0.15 * US))
    _, each = run_cli(exponential_file(tmp_path / "each.txt", 0.3 * US, 0.15 * US, single_scale=False))
    assert single and single == each


@pytest.mark.parametrize("option, value", [("--hold", "0"), ("--cm-window-mv", "0"), ("--tail-window-pct", "-5"),
                                           ("--target-cm", "nan"), ("--ratio-low-mv", "40"),
                                           ("--ratio-high-mv", "inf")])
def test_bad_option_is_refused(tmp_path, option, value):
    done, figures = run_cli(tmp_path / "unused.txt", option, value)
    assert done.returncode != 0
    assert option in done.stderr
    assert figures == {}


# failures

def test_common_mode_off_target_is_undecided(tmp_path):
    done, figures = run_cli(exponential_file(tmp_path / "high.txt", 0.15 * US, 0.15 * US, cm_final=0.615))
    assert done.returncode != 0
    assert "undecided" in done.stderr
    assert figures == {}


def test_five_samples_fail():
    time = timeline(0.35 * US)
    assert len(probes(0.35 * US, ramp=1 * NS)) == 5
    with pytest.raises(MeasureError, match="5 ph2 falls"):
        measure(time, np.full_like(time, 0.6), np.full_like(time, TAIL), ramp=1 * NS)


def test_negative_tail_fails(tmp_path):
    done, figures = run_cli(exponential_file(tmp_path / "negative.txt", 0.3 * US, 0.15 * US, tail_final=-TAIL))
    assert done.returncode != 0
    assert "not positive" in done.stderr
    assert figures == {}


def test_flat_clock_fails():
    time = timeline()
    with pytest.raises(MeasureError, match="not a clock"):
        samples(time, np.full_like(time, 0.6), np.full_like(time, TAIL), np.full_like(time, 0.1))


def test_missing_file_fails(tmp_path):
    done, figures = run_cli(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert figures == {}


def test_garbled_line_fails(tmp_path):
    path = exponential_file(tmp_path / "garbled.txt", 0.3 * US, 0.15 * US)
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "q-", 1)
    path.write_text("\n".join(lines) + "\n")
    done, figures = run_cli(path)
    assert done.returncode != 0
    assert ":5001:" in done.stderr
    assert figures == {}


def test_two_vectors_fail(tmp_path):
    time = timeline()
    path = write(tmp_path / "two.txt", time, np.full_like(time, 0.6), ph2_wave(time))
    done, figures = run_cli(path)
    assert done.returncode != 0
    assert "columns" in done.stderr
    assert figures == {}
