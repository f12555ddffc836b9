import subprocess
import sys
from pathlib import Path

import pytest

from trim.cli import advise, main, parse_readings
from trim.procedure import TrimError, trim

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "trim", *arguments], cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, figures


def part(raw_mv, step_mv):
    return lambda code: raw_mv + (code - 31.5) * step_mv


# function level

def test_next_codes():
    # 4.02 mV at -0.38 mV a code: 31.5 + 10.58 rounds to 42
    kind, raw, codes = advise({31: 4.21, 32: 3.83})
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
    assert advise({31: measure(31), 32: measure(32)})[2] == codes


@pytest.mark.parametrize("readings, code", [({41: 0.30, 42: -0.20, 43: 0.10}, 43), ({41: 0.10, 42: -0.20, 43: 0.30}, 41),
                                            ({41: 0.25, 42: -0.05, 43: 0.25}, 42), ({41: -0.15, 42: 0.15, 43: 0.9}, 42)])
def test_best_of_three_in_either_order(readings, code):
    # the computed code 42 wins the tie of the last case
    kind, result = advise({31: 4.21, 32: 3.83, **readings})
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
                                               ("31=nan", "code 31"), ("31=150", "beyond 100 mV"),
                                               ("31.5=4.2", "not a reading")])
def test_garbled_reading(argument, message):
    with pytest.raises(TrimError, match=message):
        parse_readings([argument])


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
        advise(readings)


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
    done, figures = run("31=4.21", "32=3.83", "--step-mv", "0.38")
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


def test_command_without_readings_fails():
    done, _ = run()
    assert done.returncode == 2
    assert "CODE=MV" in done.stderr


def test_main_returns_status(capsys):
    assert main(["31=4.21", "32=3.83"]) == 0
    assert main(["31=4.21", "32=garbled"]) == 1
    assert "garbled" in capsys.readouterr().err
