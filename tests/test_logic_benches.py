import re
import shutil
import subprocess

import pytest

from logic.bench import BenchError, count, hold_conversions
from tests.helpers import ROOT

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

RTL = ROOT / "rtl/gs_phases.sv"
PD_BENCH = "tests/logic/gs_phases_pd_tb.sv"
HOLD = hold_conversions(RTL.read_text())


def run_bench(tmp_path, rtl_text, bench, figure, hold=None):
    rtl = tmp_path / "gs_phases.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / "bench.vvp"
    overrides = [] if hold is None else [f"-Pgs_phases_pd_tb.HoldConversions={hold}"]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image), str(rtl), str(ROOT / bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    values = re.findall(rf"^{figure} = (\d+)$", done.stdout, re.MULTILINE)
    assert len(values) == 1
    return int(values[0])


def test_rtl_passes_every_bench(tmp_path):
    assert run_bench(tmp_path, RTL.read_text(), "tests/logic/gs_phases_tb.sv", "failures") == 0
    assert run_bench(tmp_path, RTL.read_text(), "tests/logic/gs_phases_reset_tb.sv", "reset_unknowns") == 0
    assert run_bench(tmp_path, RTL.read_text(), PD_BENCH, "failures", HOLD) == 0


@pytest.mark.parametrize("slip", [
    ("LastEarlySample = 4'd5", "LastEarlySample = 4'd6"),
    ("FirstAmplify = 4'd8", "FirstAmplify = 4'd7"),
    ("assign state_next = hold ? state : state + 4'd1;", "assign state_next = state + 4'd1;"),
    ("      ph2         <= 1'b0;\n", ""),
])
def test_decode_and_hold_slips_fail_the_bench(tmp_path, slip):
    text = RTL.read_text()
    assert slip[0] in text
    assert run_bench(tmp_path, text.replace(slip[0], slip[1]), "tests/logic/gs_phases_tb.sv", "failures") > 0


def test_phase_left_out_of_reset_is_unknown(tmp_path):
    text = RTL.read_text().replace("      ph2         <= 1'b0;\n", "")
    assert run_bench(tmp_path, text, "tests/logic/gs_phases_reset_tb.sv", "reset_unknowns") > 0


def test_bench_count_needs_exactly_one_line():
    assert count("FAIL 4000: ph1e decoded wrong\nfailures = 3\n", "failures", "rtl") == 3
    with pytest.raises(BenchError):
        count("FAIL 4000: ph1e decoded wrong\n", "failures", "rtl")
    with pytest.raises(BenchError):
        count("failures = 0\nfailures = 2\n", "failures", "rtl")
    with pytest.raises(BenchError):
        count("failures = x\n", "failures", "rtl")


# power-down and the servo hold


@pytest.mark.parametrize("slip", [
    ("assign clear_n = rst_n & ~pd;", "assign clear_n = rst_n;"),
    ("servo_hold  <= conversions_next <= HoldEnd;", "servo_hold  <= conversions_next < HoldEnd;"),
    ("CountWidth'(HoldConversions);", "CountWidth'(HoldConversions + 1);"),
    ("      servo_hold  <= 1'b1;\n", "      servo_hold  <= 1'b0;\n"),
    (" && conversions <= HoldEnd)", ")"),
    ("      state       <= 4'd15;", "      state       <= 4'd0;"),
    ("LastEarlySample = 4'd5", "LastEarlySample = 4'd6"),
])
def test_power_down_slips_fail_the_bench(tmp_path, slip):
    text = RTL.read_text()
    assert slip[0] in text
    assert run_bench(tmp_path, text.replace(slip[0], slip[1]), PD_BENCH, "failures", HOLD) > 0


def test_power_down_bench_checks_the_count_it_is_given(tmp_path):
    other = HOLD + 5
    text, replaced = re.subn(rf"HoldConversions = {HOLD}\b", f"HoldConversions = {other}", RTL.read_text())
    assert replaced == 1
    assert run_bench(tmp_path, text, PD_BENCH, "failures", other) == 0
    assert run_bench(tmp_path, text, PD_BENCH, "failures", HOLD) > 0
    assert run_bench(tmp_path, RTL.read_text(), PD_BENCH, "failures", HOLD + 1) > 0


@pytest.mark.parametrize("slip", [
    ("assign clear_n = rst_n & ~pd;", "assign clear_n = rst_n;"),
    ("      servo_hold  <= 1'b1;\n", ""),
])
def test_power_down_left_out_of_the_clear_is_unknown(tmp_path, slip):
    text = RTL.read_text()
    assert slip[0] in text
    assert run_bench(tmp_path, text.replace(slip[0], slip[1]), "tests/logic/gs_phases_reset_tb.sv",
                     "reset_unknowns") > 0


def test_hold_count_is_read_from_the_default():
    assert hold_conversions("module m #(\n    parameter int HoldConversions = 23\n) ();") == 23
    with pytest.raises(BenchError):
        hold_conversions("module m #(parameter int Hold = 16) ();")
    with pytest.raises(BenchError):
        hold_conversions("module m #(parameter int HoldConversions = HOLD) ();")
    with pytest.raises(BenchError):
        hold_conversions("parameter int HoldConversions = 16,\nparameter int HoldConversions = 8)")
    with pytest.raises(BenchError):
        hold_conversions("parameter int HoldConversions = 0)")
