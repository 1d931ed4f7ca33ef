"""UNMET.md is what spec/release.yaml and the measured figures give: an item not built has a row, an item built and
met has none, a figure that misses its target has a row with the measured value; each check fails on a doctored
copy (of UNMET.md, of the manifest, of a cell's folder, of a report)."""
import copy
import shutil

import pytest
import yaml

from ubs import cells, release
from ubs.spec import characterized

MANIFEST = release.load()
DECODER = "ubs_mbedec_1"


def rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| item |")]


def row_of(text, start):
    return [r for r in rows(text) if r.startswith(f"| {start}")]


@pytest.fixture
def cells_copy(tmp_path):
    """A copy of cells/ to doctor."""
    return shutil.copytree(cells.CELLS, tmp_path / "cells")


def test_unmet_md_is_what_the_generator_writes():
    assert release.UNMET.read_text() == release.unmet_text()


@pytest.mark.parametrize("doctor", ["row removed", "row added", "measured changed"])
def test_doctored_unmet_md_differs(doctor):
    text = release.UNMET.read_text()
    row = row_of(text, "ubs_mberec_1:")[0]           # a cell not built yet
    doctored = {"row removed": text.replace(row + "\n", ""),
                "row added": text.replace(row, row + f"\n| {DECODER} sites | at most 12 | 13 | cells/ |"),
                "measured changed": text.replace(row, row.replace("not built", "built"))}[doctor]
    assert doctored != release.unmet_text()


def test_every_release_cell_not_built_has_a_row():
    text = release.unmet_text()
    for name in MANIFEST["cells"]:
        built = name in cells.names()
        assert bool(row_of(text, f"{name}:")) == (not built), name
        if not built:
            assert "| not built |" in row_of(text, f"{name}:")[0]


def test_built_and_met_cell_has_no_row():
    assert DECODER in cells.names()
    assert not row_of(release.unmet_text(), DECODER)


def test_missed_target_has_a_row_with_the_measured_value():
    doctored = copy.deepcopy(MANIFEST)
    doctored["cells"][DECODER]["targets"]["sites"] = {"max": 11}
    assert row_of(release.unmet_text(doctored), f"{DECODER} sites") == [f"| {DECODER} sites | at most 11 | 12 | cells/{DECODER}/ (issue 2) |"]


def test_missing_view_has_a_row(cells_copy):
    corner = characterized()[-1]
    (cells_copy / DECODER / f"{DECODER}__{corner}.lib").unlink()
    got = row_of(release.unmet_text(cells_dir=cells_copy), f"{DECODER} views")
    assert got and f"missing {DECODER}__{corner}.lib" in got[0]


def test_datasheet_without_the_kit_comparison_has_a_row(cells_copy):
    md = cells_copy / DECODER / f"{DECODER}.md"
    md.write_text(md.read_text().replace("## Against the kit's own cells", "## Elsewhere"))
    got = row_of(release.unmet_text(cells_dir=cells_copy), f"{DECODER} views")
    assert got and f"comparison after extraction with its nearest kit cells (in {DECODER}.md)" in got[0]


def test_unmeasured_figure_has_a_row():
    doctored = copy.deepcopy(MANIFEST)
    doctored["cells"][DECODER]["targets"]["hold_margin_below_ck_to_q_ps"] = {"min": 20}    # a flip-flop's figure
    assert "| not measured |" in row_of(release.unmet_text(doctored), f"{DECODER} hold_margin_below_ck_to_q_ps")[0]


def test_figure_from_figures_yaml(cells_copy):
    doctored = copy.deepcopy(MANIFEST)
    doctored["cells"][DECODER]["targets"]["worst_delay_typ_ps"] = {"max": 500}
    figures = cells_copy / DECODER / "figures.yaml"
    figures.write_text(yaml.safe_dump({"worst_delay_typ_ps": 499}))
    assert not row_of(release.unmet_text(doctored, cells_dir=cells_copy), f"{DECODER} worst_delay_typ_ps")
    figures.write_text(yaml.safe_dump({"worst_delay_typ_ps": 501}))
    assert "| 501 |" in row_of(release.unmet_text(doctored, cells_dir=cells_copy), f"{DECODER} worst_delay_typ_ps")[0]


def test_evidence_report_decides(tmp_path):
    root = tmp_path
    shutil.copytree(cells.ROOT / "tests", root / "tests")
    item = MANIFEST["checks"]["recoding_model"]
    label = "check recoding_model"
    assert "| not built |" in row_of(release.unmet_text(root=root, cells_dir=cells.CELLS), label)[0]
    report = root / item["evidence"]
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(yaml.safe_dump({"met": False, "measured": "3 of 65536 pairs wrong"}))
    assert "| 3 of 65536 pairs wrong |" in row_of(release.unmet_text(root=root, cells_dir=cells.CELLS), label)[0]
    report.write_text(yaml.safe_dump({"met": True, "measured": "65536 of 65536 pairs right"}))
    assert not row_of(release.unmet_text(root=root, cells_dir=cells.CELLS), label)
    report.write_text("measured: no verdict\n")
    with pytest.raises(ValueError, match=f"{report}: a report needs `met`"):
        release.unmet_text(root=root, cells_dir=cells.CELLS)


def test_fault_caught_by_a_test_on_a_built_cell():
    label = "fault decoder_x1_x2p_swapped"
    assert not row_of(release.unmet_text(), label)
    doctored = copy.deepcopy(MANIFEST)
    doctored["faults"]["decoder_x1_x2p_swapped"]["caught_by"]["test"] = "tests/test_cells.py::test_no_such_test"
    assert row_of(release.unmet_text(doctored), label)
    doctored = copy.deepcopy(MANIFEST)
    doctored["faults"]["decoder_x1_x2p_swapped"]["caught_by"]["swap"] = ["A", "B"]
    assert row_of(release.unmet_text(doctored), label)


def test_a_cell_the_manifest_does_not_list_is_refused(cells_copy):
    shutil.copytree(cells_copy / DECODER, cells_copy / "ubs_stray_1")
    with pytest.raises(ValueError, match="ubs_stray_1"):
        release.unmet_text(cells_dir=cells_copy)


def test_stages_follow_the_manifest():
    assert list(MANIFEST["stages"]) == ["central", "sequential", "other"]
    staged = [n for s in MANIFEST["stages"] for n in release.cells_in_stage(s)]
    assert sorted(staged) == cells.names()
    assert DECODER in release.cells_in_stage("central")


def test_next_release_listed_apart():
    release_1, next_release = release.unmet_text().split("## Next release")
    for name in MANIFEST["next"]:
        assert row_of(next_release, f"{name}:") and not row_of(release_1, f"{name}:")


def test_figure_item_read_from_a_cells_figures(cells_copy):
    """A figure the manifest reads from a cell's figures.yaml: a row while the cell is not built, none once each
    figure meets its target, a row with the measured values when one misses."""
    item = MANIFEST["figures"]["recoder_arrival_spread"]
    label = f"figure recoder_arrival_spread: {' '.join(item['what'].split())}"
    assert "| not built |" in row_of(release.unmet_text(cells_dir=cells_copy), label)[0]
    doctored = copy.deepcopy(MANIFEST)
    doctored["figures"]["recoder_arrival_spread"].update(cell=DECODER, figures={"worst_delay_typ_ps": {"max": 500}})
    (cells_copy / DECODER / "figures.yaml").write_text(yaml.safe_dump({"worst_delay_typ_ps": 499}))
    assert not row_of(release.unmet_text(doctored, cells_dir=cells_copy), label)
    (cells_copy / DECODER / "figures.yaml").write_text(yaml.safe_dump({"worst_delay_typ_ps": 501}))
    assert "| worst_delay_typ_ps 501 |" in row_of(release.unmet_text(doctored, cells_dir=cells_copy), label)[0]
