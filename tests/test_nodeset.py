import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("nodeset", Path(__file__).parents[1] / "benches" / "fixtures" / "nodeset.py")
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)


def test_known_listing():
    lines = nodeset.nodesets(nodeset.read_listing(CASES / "oplist_small.txt"), 1.2)
    assert lines == [
        ".nodeset v(boost_top)={vdd + 0.6000}",
        ".nodeset v(inp)=0.4244",
        ".nodeset v(pcs_p)={vdd - 0.0834}",
    ]


def test_garbled_listing_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("inp = 0.42\noutp = nan-ish\n")
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_listing(path)
    path.write_text("inp 0.42\n")
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_listing(path)


def test_missing_or_empty_listing_fails(tmp_path):
    with pytest.raises(nodeset.NodesetError):
        nodeset.read_listing(tmp_path / "absent.txt")
    with pytest.raises(nodeset.NodesetError):
        nodeset.nodesets({"vdda": 1.2}, 1.2)


def test_command_writes_header_and_lines(tmp_path):
    output = tmp_path / "nodeset.sp"
    assert nodeset.main([str(CASES / "oplist_small.txt"), str(output)]) == 0
    text = output.read_text().splitlines()
    assert text[0].startswith("* ")
    assert ".nodeset v(inp)=0.4244" in text
    assert nodeset.main([str(tmp_path / "absent.txt"), str(output)]) == 1
