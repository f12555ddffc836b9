import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from trim.cli import RESIDUAL_MAX_MV, advise, main, parse_readings
from trim.procedure import TrimError, trim

ROOT = Path(__file__).resolve().parents[1]


# The parts below have the design's 0.38 mV step, so the tests give it; the default step is tested
# on its own.
PART_STEP = -0.38


def run(*arguments):
    if not any(argument.startswith("--step-mv") for argument in arguments) and arguments:
        arguments = (*arguments, f"--step-mv={PART_STEP}")
    done = subprocess.run([sys.executable, "-m", "trim", *arguments], cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, figures


def part(raw_mv, step_mv):
    return lambda code: raw_mv + (code - 31.5) * step_mv


# function level

def test_next_codes():
    # 4.02 mV at -0.38 mV a code: 31.5 + 10.58 rounds to 42
    kind, raw, codes = advise({31: 4.21, 32: 3.83}, PART_STEP)
    assert kind == "measure"
    assert raw == pytest.approx(4.02, abs=1e-12)
    assert codes == [41, 42, 43]


@pytest.mark.parametrize("raw, step, codes", [(4.02, -0.38, [41, 42, 43]), (-4.02, -0.38, [20, 21, 22]),
                                              (4.02, 0.38, [20, 21, 22]), (8.04, -0.38, [52, 53, 54]),
                                              (4.02, -0.76, [36, 37, 38])])
def test_next_codes_follow_offset_and_step(raw, step, codes):
    # a factor of 2 or a swapped sign in either input moves the codes
    measure = part(raw, step)
    assert advise({31: measure(31), 32: measure(32)}, step)[2] == codes


@pytest.mark.parametrize("raw, codes", [(0.0, [33]), (-0.2, [30]), (30.0, [62, 63]), (-30.0, [0, 1])])
def test_next_codes_skip_codes_read_already_and_the_ends(raw, codes):
    measure = part(raw, -0.38)
    assert advise({31: measure(31), 32: measure(32)}, PART_STEP)[2] == codes


@pytest.mark.parametrize("readings, code", [({41: 0.75, 42: 0.40, 43: 0.05}, 43), ({41: -0.05, 42: -0.40, 43: -0.75}, 41),
                                            ({41: 0.30, 42: -0.05, 43: -0.30}, 42), ({41: 0.19, 42: -0.19, 43: -0.57}, 42),
                                            ({41: 0.57, 42: 0.19, 43: -0.19}, 42)])
def test_best_of_three_in_either_order(readings, code):
    # the computed code 42 wins the ties of the last two cases
    kind, result = advise({31: 4.21, 32: 3.83, **readings}, PART_STEP)
    assert kind == "done"
    assert result.code == code
    assert result.offset_mv == readings[code]
    assert result.raw_mv == pytest.approx(4.02, abs=1e-12)


def test_same_answer_as_the_bench_procedure():
    measure = part(-3.7, 0.41)
    readings = {code: measure(code) for code in (31, 32)}
    readings.update({code: measure(code) for code in advise(readings, 0.41)[2]})
    assert advise(readings, 0.41)[1] == trim(measure, 0.41)


@pytest.mark.parametrize("argument, message", [("31", "not a reading"), ("31:4.2", "not a reading"),
                                               ("x=4.2", "not a reading"), ("31=4.2=1", "not a number"),
                                               ("31=4,2", "not a number"), ("31=", "not a reading"),
                                               ("-1=4.2", "not a reading"), ("64=4.2", "outside 0 to 63"),
                                               ("31=nan", "not a number"), ("31=inf", "not a number"),
                                               ("31=4_2", "not a number"), ("31=0x1p2", "not a number"),
                                               ("31=\u0664.2", "not a number"), ("\u0663\u0661=4.2", "not a reading"),
                                               ("31=150", "beyond 100 mV"), ("31=1e3", "beyond 100 mV"),
                                               ("31.5=4.2", "not a reading")])
def test_garbled_reading(argument, message):
    with pytest.raises(TrimError, match=message):
        parse_readings([argument])


@pytest.mark.parametrize("text, value", [("4.21", 4.21), ("-4.21", -4.21), ("+.5", 0.5), ("4.", 4.0),
                                         ("-3.8e-1", -0.38), ("0", 0.0)])
def test_number_forms(text, value):
    assert parse_readings([f"31={text}"]) == {31: value}


def test_code_twice():
    with pytest.raises(TrimError, match="code 31 is given twice"):
        parse_readings(["31=4.21", "31=4.20"])


@pytest.mark.parametrize("readings, message", [({31: 4.21}, "missing 32"), ({32: 3.83}, "missing 31"),
                                               ({41: 0.3}, "missing 31 and 32"),
                                               ({31: 4.21, 32: 3.83, 42: -0.2}, "missing 41 43"),
                                               ({31: 4.21, 32: 3.83, 41: 0.3, 42: -0.2, 44: 0.1}, "code 44"),
                                               ({31: 4.21, 32: 3.83, 20: 0.1}, "code 20")])
def test_missing_or_wrong_codes(readings, message):
    with pytest.raises(TrimError, match=message):
        advise(readings, PART_STEP)


@pytest.mark.parametrize("readings, step, message", [
    ({31: 4.0, 32: 4.38}, -0.38, "codes 31 and 32"),
    ({31: 4.21, 32: 3.83}, 0.38, "codes 31 and 32"),
    ({31: 4.21, 32: -3.83}, -0.38, "codes 31 and 32"),
    ({31: 4.21, 32: 4.15}, -0.38, "codes 31 and 32"),
    ({31: 4.21, 32: 3.83, 41: 0.29, 42: -0.12, 43: 0.25}, -0.38, "codes 42 and 43"),
    ({31: 4.21, 32: 3.83, 41: 0.29, 42: -0.12, 43: -3.0}, -0.38, "codes 42 and 43"),
    ({31: 4.21, 32: 3.83, 41: 0.29, 42: 0.27, 43: -0.47}, -0.38, "codes 41 and 42")])
def test_readings_against_the_step(readings, step, message):
    with pytest.raises(TrimError, match=message):
        advise(readings, step)


@pytest.mark.parametrize("carry, passes", [(-0.38 * 0.31, True), (-0.38 * 2.99, True), (-0.38 * 0.29, False),
                                           (-0.38 * 3.01, False), (0.0, False)])
def test_major_carry_bounds(carry, passes):
    readings = {31: 4.21, 32: 4.21 + carry}
    if passes:
        assert advise(readings, PART_STEP)[0] == "measure"
    else:
        with pytest.raises(TrimError, match="steps"):
            advise(readings, PART_STEP)


def test_residual_limit_is_the_specification_row():
    limits = tomllib.loads((ROOT / "signoff" / "gonfalon_swing.limits.toml").read_text())
    row = next(row for row in limits["spec"] if row["name"] == "offset_trimmed")
    assert (row["min"], row["max"]) == (-RESIDUAL_MAX_MV, RESIDUAL_MAX_MV)


# command line

def test_command_next_codes():
    done, figures = run("31=4.21", "32=3.83")
    assert done.returncode == 0, done.stderr
    assert figures == {"offset_raw_mv": "4.02", "measure": "41 42 43"}


def test_command_chosen_code():
    done, figures = run("31=4.21", "32=3.83", "41=0.29", "42=-0.12", "43=-0.47")
    assert done.returncode == 0, done.stderr
    assert figures["code"] == "42"
    assert float(figures["residual_mv"]) == -0.12


def test_command_step():
    done, figures = run("31=3.83", "32=4.21", "--step-mv", "0.38")
    assert done.returncode == 0, done.stderr
    assert figures["measure"] == "20 21 22"


@pytest.mark.parametrize("arguments, message", [(["31=4.21"], "missing 32"), (["31=4.21", "32=abc"], "not a number"),
                                                (["31=4.21", "32=3.83", "42=0.1"], "missing 41 43"),
                                                (["31=4.21", "32=3.83", "70=0.1"], "outside 0 to 63"),
                                                (["31=4.21", "32=3.83", "--step-mv", "0"], "step-mv")])
def test_command_fails(arguments, message):
    done, figures = run(*arguments)
    assert done.returncode == 1
    assert message in done.stderr
    assert figures == {}


@pytest.mark.parametrize("arguments, message", [
    (["31=4.0", "32=4.38", "43=8.56", "42=8.18", "44=8.94"], "codes 31 and 32"),
    (["31=4.21", "32=-3.83", "33=-4.21"], "codes 31 and 32"),
    (["31=4.21", "32=3.83", "21=8.2", "20=8.6", "22=7.8", "--step-mv", "0.38"], "codes 31 and 32"),
    (["31=15", "32=14.62", "63=3.2", "62=3.6"], "part out of trim"),
    (["31=4_2", "32=3.83"], "not a number"),
    (["31=4.21", "32=3.83", "41=0.29", "42=-0.12", "43=0.25"], "codes 42 and 43"),
    (["31=4.21", "32=3.83", "41=1.3", "42=0.41", "43=-0.5"], "part out of trim"),
    (["31=4.21", "32=3.83", "--step-mv", "0.1"], "step-mv"),
    (["31=4.21", "32=3.83", "--step-mv", "-1.5"], "step-mv"),
    (["31=4.21", "32=3.83", "--step-mv", "nan"], "step-mv")])
def test_command_stops_a_bad_part_or_bad_readings(arguments, message):
    done, figures = run(*arguments)
    assert done.returncode == 1
    assert message in done.stderr
    assert figures == {}


def test_command_residual_at_the_limit_passes():
    done, figures = run("31=4.21", "32=3.83", "41=1.3", "42=0.4", "43=-0.5")
    assert done.returncode == 0, done.stderr
    assert figures["code"] == "42"
    assert float(figures["residual_mv"]) == 0.4


@pytest.mark.parametrize("step", ["-0.15", "1.0", "-0.45"])
def test_command_step_range(step):
    done, _ = run("31=4.21", f"32={4.21 + float(step):.4f}", "--step-mv", step)
    assert done.returncode == 0, done.stderr


def test_command_default_step():
    # 4.02 mV at the default -0.45 mV a code: 31.5 + 8.93 rounds to 40
    done = subprocess.run([sys.executable, "-m", "trim", "31=4.245", "32=3.795"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert "measure = 39 40 41" in done.stdout.splitlines()


def test_command_without_readings_fails():
    done, _ = run()
    assert done.returncode == 2
    assert "CODE=MV" in done.stderr


def test_main_returns_status(capsys):
    assert main(["31=4.21", "32=3.83", f"--step-mv={PART_STEP}"]) == 0
    assert main(["31=4.21", "32=garbled", f"--step-mv={PART_STEP}"]) == 1
    assert "garbled" in capsys.readouterr().err
