"""ubs_mbedec_1 layout: the kit's DRC and LVS, originality, and the damage they must catch."""
import re

import pytest

from ubs import cells, kit
from ubs.layout import arrange
from ubs.signoff import drc, lvs

import damage

UNMET = cells.ROOT / "UNMET.md"


def test_width_meets_target_or_is_listed_unmet(mbedec):
    cell, _, report = mbedec
    if report["sites"] > cell.target_sites:
        assert re.search(rf"{cell.name}.*{report['sites']} sites", UNMET.read_text()), \
            f"{cell.name} is {report['sites']} sites (target {cell.target_sites}) and UNMET.md does not say so"


def test_drc_clean_in_every_arrangement(mbedec):
    cell, _, report = mbedec
    assert set(report["drc"]) == {f"{cell.name}__between_fills", f"{cell.name}__row_flipped",
                                  f"{cell.name}__two_rows"}
    assert all(counts == {} for counts in report["drc"].values()), report["drc"]


def test_lvs_and_originality(mbedec):
    _, _, report = mbedec
    assert report["lvs"] == "LVS match"
    assert report["equal_kit_cells"] == []


def test_ports_agree_everywhere(mbedec):
    cell, out, _ = mbedec
    assert cells.cdl_ports(cell.cdl, cell.name) == list(cell.ports)
    assert re.search(rf"^\.subckt {cell.name} {' '.join(cell.ports)}$",
                     (out / "pex" / f"{cell.name}.pex.spice").read_text(), re.M | re.I)


# ---- damage on copies: each must be caught

def drc_between_fills(gds, name, run):
    arr = arrange.between_fills(gds, name, run / "arr")
    return drc.run(arr.gds, arr.top, run / "drc")


def lvs_of(cell, gds, run):
    return lvs.run(gds, cell.cdl, cell.name, run / "lvs")


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.b"), ("GatPoly", "Gat.b"), ("Activ", "Act.b")])
def test_spacing_at_rule_passes_and_5nm_below_fails(mbedec, tmp_path, layer, rule):
    cell, out, report = mbedec
    value = kit.rule(rule)
    at_rule, _ = damage.pairs_at(out / f"{cell.name}.gds", cell.name, layer, value)
    assert at_rule, f"the cell has no {layer} gap exactly at {rule}, so 'at the rule passes' is not shown"
    assert report["drc"][f"{cell.name}__between_fills"] == {}
    bad = damage.narrow_spacing(out / f"{cell.name}.gds", cell.name, layer, value, 0.005, tmp_path / "d.gds")
    res = drc_between_fills(bad, cell.name, tmp_path)
    assert res.counts.get(rule, 0) >= 1, res.summary


@pytest.fixture
def probes(mbedec):
    cell, _, _ = mbedec
    found = {}
    cell.recipe().build(found)
    return found


def test_only_gate_contact_removed_fails_lvs(mbedec, probes, tmp_path):
    cell, out, _ = mbedec
    g = probes["n3_only_gate_contact"]
    bad = damage.remove_in(out / f"{cell.name}.gds", cell.name, "Cont", (g.x0, g.y0, g.x1, g.y1), tmp_path / "c.gds")
    assert not lvs_of(cell, bad, tmp_path).match


def test_x1_x2p_swapped_fails_lvs(mbedec, tmp_path):
    cell, out, _ = mbedec
    bad = damage.swap_labels(out / f"{cell.name}.gds", cell.name, "X1", "X2P", tmp_path / "s.gds")
    assert not lvs_of(cell, bad, tmp_path).match


def test_inner_node_n1_cut_fails_lvs(mbedec, probes, tmp_path):
    cell, out, _ = mbedec
    t = probes["n1_track"]          # from the PMOS drains (left end) to the n1 gate contact
    window = (t.x0 + 0.25, t.y0 - 0.01, t.x0 + 0.45, t.y1 + 0.01)   # between the PMOS and NMOS drains
    bad = damage.cut(out / f"{cell.name}.gds", cell.name, "Metal1", window, tmp_path / "n1.gds")
    assert not lvs_of(cell, bad, tmp_path).match
