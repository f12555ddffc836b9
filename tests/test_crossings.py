import tomllib

import pytest

from doc.crossings import CROSSINGS, table_lines, write_configs
from doc.results_table import TableError
from tests.helpers import ROOT

CASES = ROOT / "tests" / "cases" / "results"


def test_configs_add_the_crossings(tmp_path):
    copy = write_configs(tmp_path, ROOT / "signoff" / "gonfalon_swing.toml",
                         ROOT / "signoff" / "gonfalon_swing.limits.toml")
    limits = tomllib.loads((tmp_path / "gonfalon_swing.limits.toml").read_text())
    names = [corner["name"] for corner in limits["corner"]]
    assert names[:5] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert names[5:] == list(CROSSINGS)
    fast_slow = next(corner for corner in limits["corner"] if corner["name"] == "ff_low_hot_slowpass")
    assert (fast_slow["process"], fast_slow["vdd"], fast_slow["temp"], fast_slow["res"]) == ("ff", 1.08, 105, "wcs")
    swing = next(row for row in limits["spec"] if row["name"] == "swing")
    assert swing["corners"] == ["ss_cold", *CROSSINGS]
    project = tomllib.loads(copy.read_text())
    assert project["include"] == (tmp_path / "gonfalon_swing.limits.toml").as_posix()


def test_config_without_the_include_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('include = "signoff/nokit.limits.toml"\n')
    with pytest.raises(TableError):
        write_configs(tmp_path / "out", config, ROOT / "signoff" / "gonfalon_swing.limits.toml")


def test_table_marks_met_missed_and_failed(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,ff_low_hot_fastpass,70.0,dB,schematic\n"
        "settling,ff_low_hot_fastpass,20.0,ns,schematic\n")
    lines = table_lines(CASES / "config.toml", [("ac", "ff_low_hot_fastpass", folder),
                                                ("settle", "ff_low_hot_fastpass", folder),
                                                ("swing", "ss_cold_fastpass", tmp_path / "missing")],
                        CASES.parent)
    assert any("| gain |" in line and "| missed" in line for line in lines)
    assert any("| settling |" in line and "| met" in line for line in lines)
    assert any(line.startswith("| swing | ss_cold_fastpass | every row | no value") for line in lines)
