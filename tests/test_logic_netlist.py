import pytest

from logic import netlist
from tests.helpers import ROOT

CASES = ROOT / "tests/cases/logic"


def text(name):
    return (CASES / name).read_text()


def test_routed_phases_come_from_their_flops():
    assert netlist.phase_flops(text("phases_routed.v")) == {
        "ph1": "\\ph1$_DFF_PN0_", "ph1e": "\\ph1e$_DFF_PN0_", "ph2": "\\ph2$_DFF_PN0_"}
    assert netlist.flop_failures(text("phases_routed.v")) == []


def test_phase_decoded_after_a_flop_fails():
    assert netlist.flop_failures(text("phases_decoded.v")) == ["ph1e"]


def test_two_phases_from_one_flop_fail():
    assert netlist.flop_failures(text("phases_shared.v")) == ["shared flop"]


def test_netlist_without_cells_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.flop_failures("module gs_phases (clk);\n input clk;\nendmodule\n")
