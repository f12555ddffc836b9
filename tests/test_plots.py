import math
import subprocess
import sys

import numpy as np
import pytest

from doc.plots import PlotError, limits, settling_view, split_where, worst_corner
from doc.results_table import read_rows
from tests.helpers import ROOT, write_wrdata
from tests.test_settle import STEP_AT, ph2_wave, single_pole

NS = 1e-9
RUN = "plot test run 7"


def run_plots(folder, out, *only):
    return subprocess.run([sys.executable, "-m", "doc.plots", str(folder), "--run", RUN, "--out", str(out),
                           "--only", *only], cwd=ROOT, capture_output=True, text=True)


# values

@pytest.mark.parametrize("where, corner, sample", [("tt", "tt", None), ("ss_hot", "ss_hot", None),
                                                   ("ff_cold sample 3", "ff_cold", 3), ("tt sample 12", "tt", 12)])
def test_split_where(where, corner, sample):
    assert split_where(where) == (corner, sample)


@pytest.mark.parametrize("where", ["", "tt sample", "tt sample x", "tt  sample 3", "tt, sample 3"])
def test_garbled_where_fails(where):
    with pytest.raises(PlotError):
        split_where(where)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_either_order(order):
    values = {"ugf": [("tt", 380.0, "schematic"), ("ss_hot", 276.0, "schematic"),
                      ("ff_hot", 490.0, "schematic")][::order]}
    assert worst_corner(values, "ugf", lowest=True) == "ss_hot"
    assert worst_corner(values, "ugf", lowest=False) == "ff_hot"


def test_worst_corner_needs_values_a_corner():
    with pytest.raises(PlotError, match="no value of row ugf"):
        worst_corner({}, "ugf", lowest=True)
    with pytest.raises(PlotError, match="mismatch samples"):
        worst_corner({"cmrr": [("tt sample 1", 62.0, "schematic")]}, "cmrr", lowest=True)


def test_limits_from_the_locked_rows():
    rows = read_rows(ROOT / "signoff" / "gonfalon_swing.toml", ROOT)
    assert limits(rows, "settling") == (None, 25)
    assert limits(rows, "offset_trimmed") == (-0.4, 0.4)
    with pytest.raises(PlotError, match="no row"):
        limits(rows, "absent")


# settling band

@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settling_view(final):
    # 0.5 V step, 2 ns time constant: inside 0.1 % of 0.25 V after 2 ns ln(2000)
    time = np.arange(0, STEP_AT + 200 * NS, 0.01 * NS)
    vod = single_pole(time, -final, final, 2 * NS)
    since, error, band, settle = settling_view(time, vod, ph2_wave(time))
    assert band == pytest.approx(0.25e-3, rel=1e-6)
    assert settle == pytest.approx(2 * NS * math.log(2000), abs=0.02 * NS)
    assert since[0] == pytest.approx(0, abs=0.06 * NS)
    assert error[0] == pytest.approx(-2 * final, rel=1e-3)
    assert abs(error[-1]) < 1e-9


# whole script on a small run folder

@pytest.fixture
def run_folder(tmp_path):
    spec = tmp_path / "run" / "spec"
    rows = ["row,where,value,unit,netlist", "settling,tt,17.2,ns,schematic", "settling,ss_hot,22.9,ns,schematic"]
    rows += [f"cmrr,{corner} sample {sample},{70 + sample},dB,schematic" for corner in ("tt", "ss_hot")
             for sample in (1, 2)]
    rows += [f"cmrr_dc,tt sample {sample},{80 + sample},dB,schematic" for sample in (1, 2)]
    rows += ["offset_raw,tt sample 1,3.1,mV,schematic", "offset_trimmed,tt sample 1,0.12,mV,schematic",
             "offset_held,ss_hot sample 1,0.9,mV,schematic"]
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join(rows) + "\n")

    time = np.arange(0, STEP_AT + 200 * NS, 0.02 * NS)
    for corner, tau in (("tt", 1.5 * NS), ("ss_hot", 3 * NS)):
        (spec / "settle" / corner).mkdir(parents=True)
        write_wrdata(spec / "settle" / corner / "settle.txt", time, single_pole(time, -0.25, 0.25, tau),
                     ph2_wave(time), single_scale=False)
    vod = np.linspace(-1.0, 1.0, 81)
    (spec / "swing" / "ss_cold").mkdir(parents=True)
    (spec / "swing" / "ss_cold" / "swing.txt").write_text(
        "".join(f"{v:.6e} {90 - 40 * v * v:.6e} 0.6\n" for v in vod))
    return tmp_path / "run"


def test_plots_name_the_run(run_folder, tmp_path):
    done = run_plots(run_folder, tmp_path / "plots", "settling", "swing", "mismatch")
    assert done.returncode == 0, done.stderr
    for name in ("settling", "swing", "mismatch"):
        png = (tmp_path / "plots" / f"{name}.png").read_bytes()
        assert png.startswith(b"\x89PNG")
        assert RUN.encode() in png
        assert len(png) < 60_000


def test_missing_waveform_fails(run_folder, tmp_path):
    done = run_plots(run_folder, tmp_path / "plots", "startup", "swing")
    assert done.returncode == 1
    assert "startup" in done.stderr and "no value of row startup" in done.stderr
    assert (tmp_path / "plots" / "swing.png").is_file()
    (run_folder / "spec" / "swing" / "ss_cold" / "swing.txt").unlink()
    done = run_plots(run_folder, tmp_path / "plots", "swing")
    assert done.returncode == 1
    assert "swing.txt: no such file" in done.stderr


def test_garbled_waveform_fails(run_folder, tmp_path):
    (run_folder / "spec" / "swing" / "ss_cold" / "swing.txt").write_text("0.0 90.0 0.6\n0.1 garbled 0.6\n")
    done = run_plots(run_folder, tmp_path / "plots", "swing")
    assert done.returncode == 1
    assert "not a row of numbers" in done.stderr


def test_missing_values_fail(run_folder, tmp_path):
    (run_folder / "spec" / "values.csv").unlink()
    done = run_plots(run_folder, tmp_path / "plots", "swing")
    assert done.returncode == 1
    assert "values.csv" in done.stderr
