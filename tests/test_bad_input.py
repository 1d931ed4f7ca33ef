"""Bad input stops with a clear error that names the file and the cause."""
import pytest

from ubs import cells, release, spec
from ubs.layout import arrange
from ubs.signoff import SignoffError, lvs, pex
from ubs.spice import SpiceError, run_deck

CASES = cells.ROOT / "tests" / "cases" / "bad_cells"


@pytest.fixture
def bad_cells(monkeypatch):
    monkeypatch.setattr(cells, "CELLS", CASES)


def test_malformed_cell_definition(bad_cells):
    with pytest.raises(ValueError, match=r"ubs_badyaml/cell\.yaml: malformed cell definition"):
        cells.load("ubs_badyaml")


def test_unknown_cell(bad_cells):
    with pytest.raises(FileNotFoundError, match=r"ubs_nosuch/cell\.yaml: no such cell definition"):
        cells.load("ubs_nosuch")


def test_malformed_recipe(bad_cells):
    with pytest.raises(ValueError, match=r"ubs_badrecipe/recipe\.py: malformed recipe \(SyntaxError"):
        cells.load("ubs_badrecipe").recipe()


def test_malformed_spec(tmp_path):
    bad = tmp_path / "spec.yaml"
    bad.write_text("corners: [\n")
    with pytest.raises(ValueError, match=rf"{bad}: unreadable or incomplete spec"):
        spec.load(bad)


def test_malformed_netlist_for_lvs(tmp_path):
    gds = arrange.kit_cell_gds("sg13g2_inv_1", tmp_path / "inv.gds")
    net = tmp_path / "bad.cdl"
    net.write_text("* no subckt here\n")
    with pytest.raises(SignoffError, match=rf"{net}: has no .SUBCKT sg13g2_inv_1"):
        lvs.run(gds, net, "sg13g2_inv_1", tmp_path / "lvs")


def test_malformed_release_manifest(tmp_path):
    bad = tmp_path / "release.yaml"
    bad.write_text("release: 1\ncells: {ubs_x: {stage: nowhere}}\n")
    with pytest.raises(ValueError, match=rf"{bad}: unreadable or incomplete release manifest"):
        release.load(bad)


def test_unknown_stage_named():
    with pytest.raises(ValueError, match="no stage 'nowhere'"):
        release.cells_in_stage("nowhere")


def test_malformed_netlist_for_ngspice(tmp_path):
    with pytest.raises(SpiceError, match=r"bad_deck\.sp"):
        run_deck("* broken\nX1 a b nosuchmodel\n.tran 1p 1n\n.end\n", tmp_path, "bad_deck", expect=["v"])


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SignoffError, match="magic"):
        pex.magic_version()


def test_profile_records_each_run(tmp_path, monkeypatch):
    """UBS_PROFILE=FILE: each tool run's CPU seconds, folder and command, one line each (make bench's breakdown)."""
    from ubs import jobs
    log = tmp_path / "profile.txt"
    monkeypatch.setenv("UBS_PROFILE", str(log))
    assert jobs.run(["true"], cwd=tmp_path).returncode == 0
    assert jobs.run(["false"], cwd=tmp_path).returncode == 1          # the tool's own exit code comes through
    rows = [line.split("\t") for line in log.read_text().splitlines()]
    assert [r[2:] for r in rows] == [[str(tmp_path), "true"], [str(tmp_path), "false"]]
    assert all(float(r[0]) >= 0 and float(r[1]) >= 0 for r in rows)


def test_sampled_build_refuses_to_install(capsys):
    """A sampled build's Liberty is completed from the committed views: installing it over them is refused."""
    from ubs import build
    assert build.main(["ubs_xor2c_1", "--sampled", "--install"]) == 2
    assert "cannot install" in capsys.readouterr().err
