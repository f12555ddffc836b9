import pytest

from doc.references import CASES, write_case
from doc.results_table import TableError
from tests.helpers import ROOT


def test_case_moves_its_reference_only(tmp_path):
    copy = write_case("reference_8ua", CASES["reference_8ua"], tmp_path, ROOT / "signoff" / "gonfalon_swing.toml", ROOT)
    benches = tmp_path / "reference_8ua" / "benches"
    assert "i = 8u*" in (benches / "fixtures" / "reference.sp").read_text()
    assert "Vvcm vcm_source 0 0.6\n" in (benches / "fixtures" / "clocked.sp").read_text()
    assert f'deck = "{benches.as_posix()}/stage.sp"' in copy.read_text()
    assert (tmp_path / "reference_8ua" / "ip" / "gs_analog.sp").exists()


def test_vcm_case_moves_both_fixtures(tmp_path):
    write_case("vcm_640mv", CASES["vcm_640mv"], tmp_path, ROOT / "signoff" / "gonfalon_swing.toml", ROOT)
    fixtures = tmp_path / "vcm_640mv" / "benches" / "fixtures"
    assert "Vvcm vcm_source 0 0.64\n" in (fixtures / "clocked.sp").read_text()
    assert "{0.64/vdd}" in (fixtures / "static.sp").read_text()
    assert "Ein_p in_p_source 0 vol='0.6 + v(vin)/2'" in (fixtures / "clocked.sp").read_text()


def test_change_that_does_not_match_fails(tmp_path):
    changes = [(("fixtures/reference.sp", "i = 99u*"), "i = 8u*")]
    with pytest.raises(TableError):
        write_case("nokit", changes, tmp_path, ROOT / "signoff" / "gonfalon_swing.toml", ROOT)
