import math
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from model.bench import (POWER_DOWN_TABLE, BenchError, model_wrapper, power_down_figures, power_down_parameters,
                         read_body, unity_frequency)
from model.extract import ExtractError, fit_compression, fit_open_loop, read_columns, read_figures, response
from model.thd import amplitude, end_of_amplify, harmonic_bins, thd_db
from tests.helpers import ROOT
from tests.test_wake import US, Record, settling

CASES = ROOT / "tests" / "cases"
NS = 1e-9


def two_pi(*frequencies):
    return [2 * math.pi * frequency for frequency in frequencies]


def known_response(a0=20000.0, f1=15e3, f2=2.5e9, fz=430e6, fp=620e6):
    freq = np.geomspace(10, 10e9, 181)
    theta = np.log([a0] + two_pi(f1, f2, fz, fp))
    return freq, response(theta, 2 * math.pi * freq)


# open-loop fit

def test_fit_returns_a_known_response():
    freq, gain = known_response()
    fit = fit_open_loop(freq, gain)
    assert fit["gain_db"] == pytest.approx(20 * math.log10(20000), abs=0.01)
    assert fit["f1_hz"] == pytest.approx(15e3, rel=0.01)
    poles = sorted((fit["f2_hz"], fit["fp_hz"]))
    assert poles[0] == pytest.approx(620e6, rel=0.03)
    assert poles[1] == pytest.approx(2.5e9, rel=0.03)
    assert fit["fz_hz"] == pytest.approx(430e6, rel=0.03)
    assert fit["gbw_hz"] == pytest.approx(20000 * 15e3 * 620 / 430, rel=0.02)


def test_fit_sees_a_pole_moved_by_two():
    freq, gain = known_response(f1=30e3)
    assert fit_open_loop(freq, gain)["f1_hz"] == pytest.approx(30e3, rel=0.01)


def test_fit_refuses_an_inverted_or_flat_response():
    freq, gain = known_response()
    with pytest.raises(ExtractError):
        fit_open_loop(freq, np.full_like(gain, 5.0))
    with pytest.raises(ExtractError):
        fit_open_loop(freq[::-1], gain[::-1])
    gain[40] = np.nan
    with pytest.raises(ExtractError):
        fit_open_loop(freq, gain)


def test_unity_frequency_of_a_single_pole():
    freq = np.geomspace(1e3, 10e9, 141)
    gain = 1e4 / (1 + 1j * freq / 30e3)
    assert unity_frequency(freq, gain) == pytest.approx(300e6, rel=0.01)
    with pytest.raises(BenchError):
        unity_frequency(freq[:50], gain[:50])


# compression

def compression_sweep(vknee, order, gain0_db=87.0):
    vod = np.concatenate((np.arange(0, 0.71, 0.02), -np.arange(0.02, 0.71, 0.02)))
    gain_db = gain0_db - 20 * np.log10(1 + (np.abs(vod) / vknee) ** (2 * order))
    return vod, gain_db


@pytest.mark.parametrize("vknee, order", [(0.58, 3.3), (0.3, 1.5)])
def test_compression_returns_knee_and_order(vknee, order):
    vod, gain_db = compression_sweep(vknee, order)
    knee, fitted = fit_compression(vod, gain_db, 87.0)
    assert knee == pytest.approx(vknee, rel=1e-3)
    assert fitted == pytest.approx(order, rel=1e-3)


def test_compression_needs_points_in_the_knee():
    vod, gain_db = compression_sweep(5.0, 3.0)
    with pytest.raises(ExtractError):
        fit_compression(vod, gain_db, 87.0)


# THD

def coherent(count, cycles, second=0.0, third=0.0, peak=0.5):
    phase = 2 * math.pi * cycles * np.arange(count) / count
    return peak * (np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase))


def test_thd_of_known_harmonics():
    samples = coherent(32, 7, second=1e-3, third=2e-3)
    assert thd_db(samples, 7) == pytest.approx(10 * math.log10(1e-6 + 4e-6), abs=0.01)
    assert amplitude(samples, 7) == pytest.approx(0.5, rel=1e-6)


def test_thd_of_a_pure_sine_is_far_down():
    assert thd_db(coherent(32, 7), 7) < -200


def test_thd_refuses_a_record_that_is_not_coherent():
    with pytest.raises(MeasureError):
        thd_db(coherent(32, 8), 8)
    with pytest.raises(MeasureError):
        thd_db(coherent(32, 7), 6)
    with pytest.raises(MeasureError):
        thd_db(np.append(coherent(31, 7), np.nan), 7)


def test_harmonics_fold_into_the_first_zone():
    assert harmonic_bins(7, 32, 5) == [14, 11, 4, 3]


def test_samples_are_taken_before_each_fall_of_ph2():
    time = np.arange(0, 200 * NS, 0.05 * NS)
    ph2 = np.where((time % (62.5 * NS)) > 31.25 * NS, 1.2, 0.0)
    vod = time / NS
    samples = end_of_amplify(time, vod, ph2)
    falls = np.array([62.5, 125.0, 187.5])
    assert samples == pytest.approx(falls - 0.2 - 0.025, abs=0.03)
    with pytest.raises(MeasureError):
        end_of_amplify(time, vod, np.zeros_like(time))


# parsing

def test_figures_are_read_once_each():
    text = "Doing analysis\nop_gm_s = 0.0048\nop_tail_a = 5.9e-4\n"
    assert read_figures(text, ("op_gm_s", "op_tail_a")) == {"op_gm_s": 0.0048, "op_tail_a": 5.9e-4}


@pytest.mark.parametrize("text", ["op_gm_s = 0.0048\n", "op_gm_s = 0.0048\nop_tail_a = nan\n",
                                  "op_gm_s = 0.0048\nop_tail_a = 1\nop_tail_a = 2\n",
                                  "op_gm_s = 0.0048\nop_tail_a = 1e-3x\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ExtractError):
        read_figures(text, ("op_gm_s", "op_tail_a"))


def test_columns_of_a_wrdata_file():
    freq, real, imaginary = read_columns(CASES / "model_open_loop.txt", 3)
    assert freq[0] == 10 and real[0] == pytest.approx(22728.5483)
    with pytest.raises(ExtractError):
        read_columns(CASES / "model_open_loop.txt", 2)
    with pytest.raises(ExtractError):
        read_columns(CASES / "model_garbled.txt", 3)
    with pytest.raises(ExtractError):
        read_columns(CASES / "no_such_file.txt", 3)


def test_recorded_response_fits_within_a_few_percent():
    freq, real, imaginary = read_columns(CASES / "model_open_loop.txt", 3)
    fit = fit_open_loop(freq, real + 1j * imaginary)
    assert fit["gain_db"] == pytest.approx(87.13, abs=0.05)
    assert fit["rms_error"] < 0.05


def test_wrapper_passes_every_parameter():
    lines = model_wrapper({"gain_db": 87.1, "gm": 4.8e-3})
    assert lines[0].startswith(".subckt gs_analog vdda vddd vss")
    assert lines[2] == "+ gain_db=87.1 gm=0.0048"


def test_body_drops_the_transistor_ota():
    gs_analog = (ROOT / "ip" / "gs_analog.sp").resolve()
    body = read_body("benches/settle.sp", drop=(gs_analog,))
    assert not any("gs_analog.sp" in line for line in body)
    assert any(line.startswith(f".include {ROOT / 'benches' / 'fixtures' / 'stage.sp'}") for line in body)
    with pytest.raises(BenchError):
        read_body("benches/no_such_deck.sp")


# power-down

TABLE_HEADER = "corner,tau_wake_us,ipd_ua\n"


def write_table(tmp_path, text):
    path = tmp_path / "power_down_by_corner.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("rows", [["tt,0.3,0.1", "ff_hot,1.25,2.5"], ["ff_hot,1.25,2.5", "tt,0.3,0.1"]])
def test_power_down_parameters_of_each_corner(tmp_path, rows):
    path = write_table(tmp_path, TABLE_HEADER + "\n".join(rows) + "\n")
    assert power_down_parameters(path, "tt") == pytest.approx({"ipd": 0.1e-6, "tau_wake": 0.3e-6})
    assert power_down_parameters(path, "ff_hot") == pytest.approx({"ipd": 2.5e-6, "tau_wake": 1.25e-6})


def test_power_down_table_covers_every_corner():
    limits = tomllib.loads((ROOT / "signoff/gonfalon_swing.limits.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    assert len(corners) == 5
    for corner in corners:
        values = power_down_parameters(POWER_DOWN_TABLE, corner)
        assert values["tau_wake"] > 0 and values["ipd"] >= 0


@pytest.mark.parametrize("text, corner", [
    (TABLE_HEADER + "tt,0.3,0.1\n", "ss_cold"),
    (TABLE_HEADER + "tt,0.3,0.1\ntt,0.4,0.1\n", "tt"),
    (TABLE_HEADER + "tt,0.3us,0.1\n", "tt"),
    (TABLE_HEADER + "tt,0.3\n", "tt"),
    (TABLE_HEADER + "tt,0,0.1\n", "tt"),
    (TABLE_HEADER + "tt,0.3,-0.1\n", "tt"),
    (TABLE_HEADER + "tt,nan,0.1\n", "tt"),
    ("corner,tau_us,ipd_ua\ntt,0.3,0.1\n", "tt"),
    ("", "tt"),
])
def test_power_down_table_that_cannot_be_read_fails(tmp_path, text, corner):
    with pytest.raises(BenchError):
        power_down_parameters(write_table(tmp_path, text), corner)
    with pytest.raises(BenchError):
        power_down_parameters(tmp_path / "no_such_table.csv", "tt")


def wake_record(tmp_path, fall, error_index, cm_index, before, after):
    """A clocked record from the wake tests on a 0.1 ns grid, with a supply current column."""
    error, cm = settling([error_index], [cm_index])
    record = Record([fall], [], 1.5 * US, error, cm)
    time_points, vectors = read_wrdata(record.write(tmp_path / "wake.txt"), 6)
    grid = np.union1d(time_points, np.linspace(0, 1.5 * US, 15001))
    vectors = [np.interp(grid, time_points, vector) for vector in vectors]
    return record, grid, vectors + [np.where(grid < fall + 1e-9, before, after)]


@pytest.mark.parametrize("error_index, cm_index, before", [(5, 2, 0.4e-6), (2, 6, 3e-6)])
def test_model_wake_and_power_down_current(tmp_path, error_index, cm_index, before):
    fall = 0.3 * US
    record, time_points, vectors = wake_record(tmp_path, fall, error_index, cm_index, before, 1.3e-3)
    wake, current = power_down_figures(time_points, vectors, 0.3 * US)
    assert wake == pytest.approx(record.probe(0, max(error_index, cm_index)) - fall, abs=1e-9)
    assert current == pytest.approx(before, rel=1e-3)


def test_power_down_current_leaves_out_the_start(tmp_path):
    # a 50 uA start more than 10 ns before the fall of pd is not counted
    fall = 0.3 * US
    _, time_points, vectors = wake_record(tmp_path, fall, 3, 3, 0.4e-6, 1.3e-3)
    vectors[6] = np.where(time_points < fall - 12e-9, 50e-6, vectors[6])
    assert power_down_figures(time_points, vectors, 0.3 * US)[1] == pytest.approx(0.4e-6, rel=1e-3)


def test_record_that_stops_soon_after_the_wake_up_fails(tmp_path):
    # wake-up at conversion 5, 0.37 us after the fall, and the record ends 1.2 us after it
    fall = 0.3 * US
    _, time_points, vectors = wake_record(tmp_path, fall, 5, 2, 0.4e-6, 1.3e-3)
    assert power_down_figures(time_points, vectors, 1.1 * US)[0] == pytest.approx(0.37 * US, abs=0.01 * US)
    with pytest.raises(MeasureError, match="record ends"):
        power_down_figures(time_points, vectors, 1.3 * US)


def test_model_wake_record_that_cannot_be_read_fails(tmp_path):
    _, time_points, vectors = wake_record(tmp_path, 8e-9, 3, 3, 0.4e-6, 1.3e-3)
    with pytest.raises(MeasureError, match="too early"):
        power_down_figures(time_points, vectors, 0.3 * US)
    _, time_points, vectors = wake_record(tmp_path, 0.3 * US, 3, 3, 0.4e-6, 1.3e-3)
    vectors[5] = np.full_like(time_points, 1.2)
    with pytest.raises(MeasureError):
        power_down_figures(time_points, vectors, 0.3 * US)
    with pytest.raises(MeasureError):
        read_wrdata(ROOT / "tests/cases/wake/wake_garbled.txt", 7)


POWER_DOWN_DECK = """* gs_ota in power-down and waking
.control
pre_osdi gs_ota.osdi
set num_threads=1
tran 2n 5u
wrdata power_down.txt i(vdda) v(outp) v(outn) v(vcmi)
quit
.endc
Vdda vdda 0 1.2
Vddd vddd 0 1.2
Vpd pd 0 PWL(0 1.2 1u 1.2 1.001u 0 4u 0 4.001u 1.2)
Vinp inp 0 0.42
Vinn inn 0 0.42
Vcm vcm 0 0.6
Rib vdda ibias 78k
Cl_p outp 0 1p
Cl_n outn 0 1p
Nota vdda vddd 0 inp inn outp outn vcm vcmi ibias 0 0 0 0 0 0 pd gs_ota_card
.model gs_ota_card gs_ota idda=1.28m ipd=0.2u tau_wake=0.3u
.end
"""


@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="OpenVAF or ngspice is not installed")
def test_compiled_model_powers_down_and_wakes(tmp_path):
    subprocess.run(["openvaf", str(ROOT / "model" / "gs_ota.va"), "-o", str(tmp_path / "gs_ota.osdi")],
                   check=True, capture_output=True)
    (tmp_path / "power_down.sp").write_text(POWER_DOWN_DECK)
    subprocess.run(["ngspice", "-b", "power_down.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "power_down.txt")
    time = data[:, 0]

    def at(column, instant):
        return float(np.interp(instant, time, data[:, column]))

    # supply current: ipd and the reference resistor's 1.2 nA in pd, first order after pd falls
    supply = 1
    assert -at(supply, 0.9e-6) == pytest.approx(0.2e-6, rel=0.02)
    awake = -at(supply, 3.9e-6)
    assert awake == pytest.approx(1.28e-3 + 10e-6, rel=0.02)
    assert -at(supply, 1.001e-6 + 0.3e-6) == pytest.approx((1 - math.exp(-1)) * awake, rel=0.03)
    assert -at(supply, 1.001e-6 + 0.6e-6) == pytest.approx((1 - math.exp(-2)) * awake, rel=0.03)
    assert -at(supply, 4.1e-6) == pytest.approx(0.2e-6, rel=0.02)

    # outputs and vcmi released in pd, held once awake, and left where they were when pd rises again
    cm = (data[:, 3] + data[:, 5]) / 2
    assert abs(float(np.interp(0.9e-6, time, cm))) < 1e-3
    assert abs(at(7, 0.9e-6)) < 1e-3
    assert float(np.interp(3.9e-6, time, cm)) == pytest.approx(0.6, abs=1e-3)
    assert at(7, 3.9e-6) == pytest.approx(0.42, abs=1e-3)
    assert float(np.interp(4.9e-6, time, cm)) == pytest.approx(0.6, abs=1e-3)
