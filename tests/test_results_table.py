import shutil

import pytest

from doc.results_table import BEGIN, END, TableError, describe, main, replace_block, table
from tests.helpers import ROOT

CASES = ROOT / "tests" / "cases" / "results"
RUN = "signoff run of the test case"


def lines_of(block):
    return {line.split(" | ")[0].lstrip("| "): line for line in block.splitlines() if line.startswith("| ")}


# known table

def test_known_table():
    block = table(CASES / "config.toml", CASES / "values.csv", RUN, CASES.parent)
    assert block.startswith(BEGIN) and block.rstrip().endswith(END)
    assert RUN in block
    rows = lines_of(block)
    assert rows["gain"] == "| gain | at least 75 dB | 67.5 dB (2 values, 67.5 to 84.9) | ff_hot | schematic | missed |"
    assert rows["settling"] == "| settling | at most 25 ns | 24 ns (2 values, 19.5 to 24) | ss_hot | extracted | met |"
    assert rows["offset"] == ("| offset | -0.4 to 0.4 mV | -0.45 mV (2 values, -0.45 to 0.31) | tt sample 2 "
                              "| schematic | missed |")
    assert rows["cmrr_dc"] == "| cmrr_dc | at least 70 dB | 72 dB | tt | schematic | stretch, met |"
    assert rows["out_cm"] == "| out_cm | none | no value |  |  | no value in the run |"


# the worst figure, whatever the order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum(order):
    entries = [("tt", 80.0, "schematic"), ("ss_hot", 76.0, "schematic")][::order]
    line = describe({"name": "gain", "min": 75, "unit": "dB"}, entries)
    assert line[3] == "ss_hot" and line[2].startswith("76 dB")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum(order):
    entries = [("tt", 19.0, "schematic"), ("ss_hot", 23.0, "schematic")][::order]
    line = describe({"name": "settling", "max": 25, "unit": "ns"}, entries)
    assert line[3] == "ss_hot" and line[5] == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_sided_limits(order):
    # +0.35 is nearer its bound than -0.2, though -0.2 is the lower value
    entries = [("tt sample 1", -0.2, "schematic"), ("tt sample 2", 0.35, "schematic")][::order]
    line = describe({"name": "offset", "min": -0.4, "max": 0.4, "unit": "mV"}, entries)
    assert line[3] == "tt sample 2" and line[5] == "met"


# bad input fails

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(TableError):
        table(CASES / "config.toml", tmp_path / "values.csv", RUN, CASES.parent)
    assert main([str(tmp_path / "values.csv"), "--config", str(CASES / "config.toml"), "--run", RUN]) == 1


@pytest.mark.parametrize("bad", [
    "gain,tt,84.9,dB\n",
    "gain,tt,eighty,dB,schematic\n",
    "gain,,84.9,dB,schematic\n",
])
def test_garbled_line_fails(tmp_path, bad):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + bad)
    with pytest.raises(TableError):
        table(CASES / "config.toml", values, RUN, CASES.parent)


def test_missing_header_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("gain,tt,84.9,dB,schematic\n")
    with pytest.raises(TableError):
        table(CASES / "config.toml", values, RUN, CASES.parent)


def test_unknown_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nnoise,tt,1.0,uV,schematic\n")
    with pytest.raises(TableError):
        table(CASES / "config.toml", values, RUN, CASES.parent)


def test_readme_block_is_replaced_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{BEGIN}\nold\n{END}\n\nafter\n")
    shutil.copy(CASES / "values.csv", tmp_path / "values.csv")
    assert main([str(tmp_path / "values.csv"), "--config", str(CASES / "config.toml"), "--run", RUN,
                 "--readme", str(readme), "--root", str(CASES.parent)]) == 0
    text = readme.read_text()
    assert "old" not in text and text.count(BEGIN) == 1 and text.endswith("after\n")
    with pytest.raises(TableError):
        replace_block("no block here\n", "x")
