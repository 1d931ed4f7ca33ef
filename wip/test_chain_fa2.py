"""Tests parked with the full adders (issue 9), back into tests/test_chain.py when they land: the per-cell tests of
a built chaining cell (they need CELLS_WITH = cell.chain there)."""
import pytest
import yaml

from ubs import spec
from ubs.char import chain

TYP = spec.triple_corners()["typ"]


# ---------------------------------------------------------------- per catalogue cell, as the session built it

@pytest.fixture(scope="session")
def chained(one) -> dict:
    """The build's chain.measure() of the extracted netlist at every characterized corner (the build fails on a
    miss of the vectors or of a chain.sta_within_pct gate)."""
    return one.report["chain"]["measured"]


def test_built_chain_settles_to_the_sum_at_every_corner(chained):
    assert chained["chain_passes"] and set(chained["corners"]) == set(spec.characterized())
    for corner, fig in chained["corners"].items():
        assert fig["passes"] and fig["vectors"] == chain.VECTORS + 3, (corner, fig["misses"])
        assert fig["worst_level_error_frac"] < chain.LEVEL
        for edge in ("rise", "fall"):
            arrivals = fig["carry_arrivals_ns"][edge]
            assert all(0 < a < b for a, b in zip(arrivals, arrivals[1:])) and fig["delay_ns"][edge] == arrivals[-1]


def test_carry_cut_fails_chain(one, tmp_path):
    """The planted fault of the brief in a copy of the extracted netlist (its layout copy: test_cells' inner cut)."""
    cut = chain.cut_carry(one.extracted, one.cell, tmp_path / "cut.spice")
    got = chain.measure(cut, one.cell, tmp_path / "run", corners=[TYP], glitches=False)
    fig = got["corners"][TYP]
    assert not got["passes"] and not fig["passes"] and fig["vectors"] == 0
    assert fig["misses"][0]["why"].startswith("the propagating carry did not switch"), fig["misses"]


def test_built_chain_figures_recorded_and_stated(one, chained):
    """The chain timed two ways (typ and slow, both edges) and the carry glitch: in figures.yaml (spec/release.yaml
    targets them; a miss is a row of UNMET.md) and in the datasheet."""
    timed = one.report["chain"]["timed"]
    assert set(timed["corners"]) == {spec.triple_corners()["typ"], spec.triple_corners()["max"]}
    figures = yaml.safe_load((one.out / "views" / "figures.yaml").read_text())
    assert figures["chain_sta_vs_spice_pct"] == round(abs(timed["worst_error_pct"]), 2)
    assert figures["carry_glitch_pct"] == round(max(g["worst_frac"] for g in chained["glitch"].values()) * 100, 1)
    sheet = one.view(".md").read_text()
    assert "## Chained in ripple" in sheet
    for corner, fig in chained["corners"].items():
        assert f"| {corner} | {fig['vectors']}, all right |" in sheet and f"{fig['delay_ns']['rise']:.3f}" in sheet
