import math

import numpy as np
import pytest

from measure import MeasureError
from model.bench import BenchError, model_wrapper, read_body, unity_frequency
from model.extract import ExtractError, fit_compression, fit_open_loop, read_columns, read_figures, response
from model.thd import amplitude, end_of_amplify, harmonic_bins, thd_db
from tests.helpers import ROOT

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
