"""The demo block end to end around ubs_mbedec_1, reading the library as a user does (config.mk includes
lib/orfs.mk): ORFS place and route, the kit's DRC and LVS on the merged GDS, OpenSTA at every characterized corner
(kit Liberty + ours, per-corner OpenRCX SPEF) timing through every arc of our cell. A few minutes on 2 cores."""
import re

import pytest
import yaml

from ubs import kit, release
from ubs.block import __main__ as block_main, constraints, design, flow
from ubs.views import library

CELL = design.mbedec_cell()
CORNERS = constraints.load_spec()["characterized"]


@pytest.fixture(scope="module")
def block(tmp_path_factory, built):
    """The block with the committed lib/ views and this session's rebuilt layouts: build/test/<cell>/<cell>.gds
    merged into build/test/lib/ubs_stdcell.gds, which config.mk names as the fragment's UBS_STDCELL_GDS."""
    assert CELL.name in built, f"{CELL.name} is in the first CI stage, with the block; it was not built"
    folder = built[CELL.name].out.parent
    gds = library.merge_gds({n: b.gds for n, b in built.items()}, library.gds_path(folder))
    return flow.run(tmp_path_factory.mktemp("block"), design.mbedec_cell(gds), count=6, num_cores=2)


def test_custom_instances_survive(block):
    netlist = (flow.results_dir(block.run_dir) / "6_final.v").read_text()
    assert len(re.findall(rf"^\s*{CELL.name}\s+u_cell_\d+", netlist, re.M)) == 6


def test_drc_clean(block):
    assert block.drc_total == 0, block.drc_counts


def test_lvs_match(block):
    assert block.lvs_match


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_corner(block, corner):
    sta = block.sta[corner]
    assert sta.errors == [], sta.errors
    assert len(sta.arcs) == 6 * len(CELL.inputs) * 2 and all(sta.arcs.values()), sta.arcs
    assert sta.wns is not None and sta.wns >= 0 and sta.tns == 0
    assert sta.hold_wns is not None and sta.hold_wns >= 0
    text = sta.report.read_text()
    assert f"read_liberty {kit.liberty(corner)}" in (block.run_dir / "sta" / f"sta_{corner}.tcl").read_text()
    assert f"({CELL.name})" in text


def _strip_timing(text: str) -> str:
    """Liberty text with every timing () group removed."""
    out, i = [], 0
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", text):
        if m.start() < i:
            continue
        depth, j = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            j += 1
        out.append(text[i:m.start()])
        i = j
    return "".join(out) + text[i:]


def test_sta_flags_missing_arcs(block, tmp_path):
    corner = CORNERS[0]
    bad = tmp_path / "no_arcs.lib"
    bad.write_text(_strip_timing(CELL.libs[corner].read_text()))
    spef = block.run_dir / "sta" / f"{corner}.spef"
    sta = flow.time_corner(block.run_dir, CELL, 6, "damaged", [kit.liberty(corner), bad], spef)
    assert not sta.ok
    assert not any(sta.arcs.values())
    assert any("no timing arc" in e for e in sta.errors)


def test_committed_block_report_is_this_run(block):
    """reports/block.yaml (the manifest's evidence) says what this run shows: cells, DRC, LVS, corners timed."""
    committed = yaml.safe_load(block_main.REPORT.read_text())
    row_cells = release.load()["checks"]["block_every_row_cell"]["row_cells"]
    now = flow.evidence(block, row_cells)
    for key in ("met", "cells", "drc_violations", "lvs_match", "timed"):
        assert committed[key] == now[key], key
    assert now["met"] == (block.ok and set(row_cells) <= set(now["cells"]))
    assert not flow.evidence(block, row_cells + ["ubs_no_such_1"])["met"]
