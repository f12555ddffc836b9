import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from trim.bench import BenchError, assemble, parse, read_body, trim_condition
from trim.procedure import STEP_MV, TrimError, span, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def linear_part(raw_mv, step_mv, dnl_mv=0.0):
    """Offset of a part whose code 32 and above carry an extra dnl_mv."""
    calls = []

    def measure(code):
        calls.append(code)
        return raw_mv + (code - 31.5) * step_mv + (dnl_mv if code >= 32 else 0.0)

    measure.calls = calls
    return measure


# procedure

@pytest.mark.parametrize("raw, step, code", [(4.2, -0.38, 43), (-3.7, -0.38, 22), (4.2, 0.41, 21), (-3.7, 0.41, 41)])
def test_linear_part(raw, step, code):
    part = linear_part(raw, step)
    result = trim(part, step)
    assert result.raw_mv == pytest.approx(raw, abs=1e-12)
    assert result.code == code
    assert result.offset_mv == pytest.approx(raw + (code - 31.5) * step, abs=1e-12)
    assert abs(result.offset_mv) < abs(step) / 2
    assert dict(result.readings)[code] == result.offset_mv
    assert sorted(part.calls) == sorted(set(part.calls))


@pytest.mark.parametrize("dnl, code", [(0.38, 38), (-0.5, 35)])
def test_dnl_at_mid_code(dnl, code):
    # the raw estimate is off by half the DNL, a neighbour takes it back
    result = trim(linear_part(2.0, -0.38, dnl), -0.38)
    assert result.code == code
    assert abs(result.offset_mv) <= 0.38


@pytest.mark.parametrize("raw, step, code", [(20.0, -0.38, 63), (-20.0, -0.38, 0), (20.0, 0.38, 0), (-20.0, 0.38, 63)])
def test_clamps_at_the_ends(raw, step, code):
    part = linear_part(raw, step)
    result = trim(part, step)
    assert result.code == code
    assert all(0 <= measured <= 63 for measured in part.calls)


@pytest.mark.parametrize("readings, code", [({41: 0.30, 42: -0.20, 43: 0.10}, 43), ({41: 0.10, 42: -0.20, 43: 0.30}, 41),
                                            ({41: 0.25, 42: -0.05, 43: 0.25}, 42), ({41: -0.15, 42: 0.15, 43: 0.9}, 42)])
def test_best_of_three_in_either_order(readings, code):
    # The benches take a simulated part as it comes, so the procedure keeps the best code even
    # where the readings do not follow the step. The computed code 42 wins the tie of the last case.
    result = trim({31: 4.21, 32: 3.83, **readings}.__getitem__, -0.38)
    assert result.code == code
    assert result.offset_mv == readings[code]


def test_default_step():
    # 4.02 mV at the default -0.45 mV a code: 31.5 + 8.93 rounds to 40
    part = linear_part(4.02, -0.45)
    result = trim(part)
    assert STEP_MV == -0.45
    assert result.code == 40
    assert sorted(part.calls) == [31, 32, 39, 40, 41]


def test_part_out_of_trim_is_reported():
    # the sign-off row judges the residual, so the procedure returns it
    result = trim(linear_part(20.0, -0.38), -0.38)
    assert result.code == 63
    assert result.offset_mv == pytest.approx(20.0 - 31.5 * 0.38, abs=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 500.0, -100.5, "1.0", None, True])
def test_bad_reading_raises(bad):
    def measure(code):
        return bad if code == 32 else 1.0

    with pytest.raises(TrimError, match="code 32"):
        trim(measure)


def test_measure_error_propagates():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError, match="simulation failed"):
        trim(measure)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_bad_step_raises(step):
    with pytest.raises(TrimError, match="step_mv"):
        trim(linear_part(1.0, -0.38), step)


@pytest.mark.parametrize("step, low, high", [(-0.38, 11.97, -11.97), (0.41, -12.915, 12.915)])
def test_span(step, low, high):
    assert span(linear_part(3.0, step), 3.0) == pytest.approx((low, high), abs=1e-9)


def test_span_rejects_railed_end():
    with pytest.raises(TrimError, match="code 63"):
        span(lambda code: 120.0 if code == 63 else 0.0, 0.0)


# deck handling

def test_trim_condition_keeps_the_die():
    original = (CASES / "trim_header_hot.sp").read_text().splitlines()
    rewritten = trim_condition("\n".join(original)).splitlines()
    assert len(rewritten) == len(original)
    changed = {before: after for before, after in zip(original, rewritten) if before != after}
    assert changed == {".temp 105": ".temp 27", ".param vdd=1.08": ".param vdd=1.2", ".param vddd=1.08": ".param vddd=1.2"}


@pytest.mark.parametrize("drop", [".temp", ".param vdd=", ".param vddd="])
def test_trim_condition_needs_every_line(drop):
    header = (CASES / "trim_header_hot.sp").read_text().splitlines()
    with pytest.raises(BenchError, match="0 times"):
        trim_condition("\n".join(line for line in header if not line.startswith(drop)))


def test_body_and_deck():
    body = read_body(CASES / "trim_body.sp")
    assert body[0] == f".include {CASES / 'trim_sources.sp'}"
    assert body[1] == ".include /dev/null"
    assert not any("title" in line or line.strip().lower() == ".end" for line in body)
    deck = assemble("offset, corner, code 7", "/h.sp", "/n.sp", 7, body).splitlines()
    assert deck[:4] == ["* offset, corner, code 7", ".include /h.sp", ".include /n.sp", ".param trim_code=7"]
    assert deck[4:-1] == body
    assert deck[-1] == ".end"


def test_body_setting_trim_code_fails(tmp_path):
    (tmp_path / "body.sp").write_text("* title\n.param trim_code=3\n.end\n")
    with pytest.raises(BenchError, match="trim_code"):
        read_body(tmp_path / "body.sp")


@pytest.mark.parametrize("output, code, message", [
    ("Circuit: x\noffset_mv = 1.5e+00\n", 0, None),
    ("Circuit: x\n", 0, "0 offset_mv"),
    ("offset_mv = 1.5\noffset_mv = 1.5\n", 0, "2 offset_mv"),
    ("offset_mv = 1.5\n", 1, "exited with 1"),
    ("offset_mv = 1.5\nError: no such vector\n", 0, "Error"),
    ("offset_mv = 1,5\n", 0, "not a number"),
])
def test_parse(output, code, message):
    if message is None:
        assert parse(output, code, "deck") == 1.5
    else:
        with pytest.raises(BenchError, match=message):
            parse(output, code, "deck")


# whole bench with a fake ngspice

@pytest.fixture
def bench(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(run_dir),
               SIGNOFF_HEADER=str(CASES / "trim_header_hot.sp"), SIGNOFF_NETLIST=str(CASES / "trim_netlist.sp"),
               FAKE_LOG=str(tmp_path / "calls.txt"))

    def run(mode, fake_mode="good"):
        env["FAKE_NGSPICE"] = fake_mode
        done = subprocess.run([sys.executable, "-m", "trim.bench", mode, "tests/cases/trim_body.sp"], cwd=ROOT,
                              env=env, capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        return done, {name: float(value) for name, value in figures.items()}

    run.dir = run_dir
    run.env = env
    return run


def test_trim_mode(bench):
    # fake part: 3.78 mV at 105 C and -0.38 mV a code
    done, figures = bench("trim")
    assert done.returncode == 0, done.stderr
    assert figures["offset_raw_mv"] == pytest.approx(3.78, abs=1e-9)
    assert figures["code"] == 41
    assert figures["offset_mv"] == pytest.approx(3.78 - 9.5 * 0.38, abs=1e-9)
    assert figures["span_low_mv"] == pytest.approx(11.97, abs=1e-9)
    assert figures["span_high_mv"] == pytest.approx(-11.97, abs=1e-9)
    init = (bench.dir / ".spiceinit").read_text().splitlines()
    assert init[0] == "set num_threads=1"
    assert [Path(line.split()[1]).name for line in init[1:]] == ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                                  "mosvar.osdi"]


def test_hold_mode_trims_at_27_c(bench):
    # 3.0 mV at 27 C picks code 39, which holds 3.78 - 2.85 mV at 105 C
    done, figures = bench("hold")
    assert done.returncode == 0, done.stderr
    assert figures["code"] == 39
    assert figures["trimmed_mv"] == pytest.approx(0.15, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0.93, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(-0.38, abs=1e-9)
    assert figures["span_low_mv"] == pytest.approx(11.97, abs=1e-9)
    assert figures["span_high_mv"] == pytest.approx(-11.97, abs=1e-9)
    calls = Path(bench.env["FAKE_LOG"]).read_text().split()
    assert "39@27" in calls and "39@105" in calls and "40@105" in calls
    assert "0@27" in calls and "63@27" in calls and "0@105" not in calls


@pytest.mark.parametrize("fake_mode, message", [("silent", "0 offset_mv"), ("twice", "2 offset_mv"),
                                                ("exit1", "exited with 1"), ("error", "Error")])
@pytest.mark.parametrize("mode", ["trim", "hold"])
def test_failed_simulation_fails(bench, mode, fake_mode, message):
    done, figures = bench(mode, fake_mode)
    assert done.returncode != 0
    assert message in done.stderr
    assert figures == {}


def test_missing_header_fails(bench):
    bench.env["SIGNOFF_HEADER"] = str(bench.dir / "absent.sp")
    done, figures = bench("trim")
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_missing_ngspice_fails(bench):
    bench.env["PATH"] = str(bench.dir)
    done, _ = bench("trim")
    assert done.returncode != 0
    assert "ngspice" in done.stderr
