import pytest

from doc.datasheet_tables import TableError
from model.bench import power_down_parameters
from model.power_down_table import CORNERS, WAKE_PER_TAU, main, table

WAKE_US = {"tt": 0.99696, "ss_cold": 0.62, "ss_hot": 0.81, "ff_cold": 1.1, "ff_hot": 1.55}
VDDA_UA = {"tt": 0.308, "ss_cold": 0.251, "ss_hot": 0.407, "ff_cold": 0.274, "ff_hot": 1.319}


def write_runs(base, wake=WAKE_US, vdda=VDDA_UA):
    """One signoff sim folder for each bench and corner, as the design runs leave them."""
    folders = []
    for corner in CORNERS:
        for bench, log, text in (("wake", "post.log", f"wake_us = {wake[corner]}\nservo_ratio = 0.5\n"),
                                 ("pd_current", "run.log", f"pd_current_ua = 9\npd_vdda_ua = {vdda[corner]}\n")):
            folder = base / f"{bench}_{corner}"
            (folder / "spec" / bench / corner).mkdir(parents=True)
            (folder / "spec" / bench / corner / log).write_text(text)
            folders.append(folder)
    return folders


def test_tau_wake_is_the_wake_up_over_the_model_ratio(tmp_path):
    out = tmp_path / "table.csv"
    assert main([str(folder) for folder in write_runs(tmp_path)] + ["--out", str(out)]) == 0
    for corner in CORNERS:
        found = power_down_parameters(out, corner)
        assert found["tau_wake"] == pytest.approx(WAKE_US[corner] / WAKE_PER_TAU * 1e-6, rel=1e-3)
        assert found["ipd"] == pytest.approx(VDDA_UA[corner] * 1e-6, rel=1e-3)
    assert power_down_parameters(out, "tt")["tau_wake"] == pytest.approx(1.85e-6, rel=0.01)


def test_missing_run_fails(tmp_path):
    folders = write_runs(tmp_path)
    (tmp_path / "wake_ff_hot" / "spec" / "wake" / "ff_hot" / "post.log").unlink()
    with pytest.raises(TableError, match="0 runs of the wake bench at ff_hot"):
        table(folders)


def test_two_runs_of_one_corner_fail(tmp_path):
    folders = write_runs(tmp_path)
    with pytest.raises(TableError, match="2 runs of the pd_current bench at tt"):
        table(folders + [folders[1]])


def test_garbled_or_missing_figure_fails(tmp_path):
    folders = write_runs(tmp_path)
    (tmp_path / "wake_tt" / "spec" / "wake" / "tt" / "post.log").write_text("wake_us = fast\n")
    with pytest.raises(TableError, match="not a number"):
        table(folders)
    (tmp_path / "wake_tt" / "spec" / "wake" / "tt" / "post.log").write_text("servo_ratio = 0.5\n")
    with pytest.raises(TableError, match="printed no wake_us"):
        table(folders)


def test_negative_current_fails(tmp_path):
    folders = write_runs(tmp_path, vdda={**VDDA_UA, "ss_hot": -0.4})
    with pytest.raises(TableError, match="not positive"):
        table(folders)
