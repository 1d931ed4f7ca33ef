"""LEF writer: geometry equals the kit's own LEF for a kit cell, output is deterministic, OBS covers internal metal,
and check_pins catches a LEF pin moved off its Metal1."""
import re

import klayout.db as db
import pytest

from ubs import kit
from ubs.layout.arrange import kit_cell_gds
from ubs.views import lef

CELL = "sg13g2_nand2_1"


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    gds = kit_cell_gds(CELL, folder / f"{CELL}.gds")
    return gds, lef.write_lef(gds, folder / f"{CELL}.lef", ["A", "B"], ["Y"])


def _region(rects, dbu=0.001):
    region = db.Region()
    for _, x1, y1, x2, y2 in rects:
        region.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    return region.merged()


def test_header_and_directions(nand2):
    text = nand2[1].read_text()
    for line in ("CLASS CORE ;", "ORIGIN 0 0 ;", f"FOREIGN {CELL} 0 0 ;", "SIZE 1.92 BY 3.78 ;",
                 "SYMMETRY X Y ;", "SITE CoreSite ;", "USE POWER ;", "USE GROUND ;"):
        assert line in text
    blocks = {b.split()[0]: b for b in text.split("  PIN ")[1:]}
    assert "DIRECTION INPUT" in blocks["A"] and "DIRECTION INPUT" in blocks["B"]
    assert "DIRECTION OUTPUT" in blocks["Y"]


def test_pins_equal_kit_lef(nand2):
    ours = lef.read_lef_pins(nand2[1])[CELL]
    theirs = lef.read_lef_pins(kit.stdcell_lef())[CELL]
    assert ours["size"] == theirs["size"]
    assert set(ours["pins"]) == set(theirs["pins"])
    for pin in theirs["pins"]:
        assert (_region(ours["pins"][pin]) ^ _region(theirs["pins"][pin])).is_empty(), pin


def test_antenna_areas_equal_kit_lef(nand2):
    kit_text = kit.stdcell_lef().read_text()
    kit_macro = kit_text[kit_text.index(f"MACRO {CELL}\n"):kit_text.index(f"END {CELL}\n")]
    ours = nand2[1].read_text()
    for pattern in (r"ANTENNAGATEAREA ([\d.]+)", r"ANTENNADIFFAREA ([\d.]+)"):
        theirs = [float(v) for v in re.findall(pattern, kit_macro)]
        assert theirs and sorted(float(v) for v in re.findall(pattern, ours)) == pytest.approx(sorted(theirs))


def test_deterministic(nand2, tmp_path):
    again = lef.write_lef(nand2[0], tmp_path / "again.lef", ["A", "B"], ["Y"])
    assert again.read_bytes() == nand2[1].read_bytes()


def test_check_pins_clean(nand2):
    assert lef.check_pins(nand2[1], nand2[0]) == []
    assert lef.check_pins(kit.stdcell_lef(), nand2[0]) == []


def _damage(lef_path, tmp_path, old, new):
    text = lef_path.read_text()
    assert old in text
    bad = tmp_path / "damaged.lef"
    bad.write_text(text.replace(old, new))
    return bad


def test_moved_pin_is_caught(nand2, tmp_path):
    bad = _damage(nand2[1], tmp_path, "RECT 1.27 1.47 1.6 1.9 ;", "RECT 1.77 1.47 2.1 1.9 ;")
    problems = lef.check_pins(bad, nand2[0])
    assert any("pin A" in p for p in problems), problems


def test_pin_on_other_net_is_caught(nand2, tmp_path):
    bad = _damage(nand2[1], tmp_path, "RECT 1.27 1.47 1.6 1.9 ;", "RECT 0.33 1.47 0.62 1.9 ;")
    problems = lef.check_pins(bad, nand2[0])
    assert any("pin A" in p and "B" in p for p in problems), problems


def test_obs_covers_internal_metal(nand2, tmp_path):
    layout = db.Layout()
    layout.read(str(nand2[0]))
    cell = layout.top_cell()
    metal1, metal2 = kit.layers()["Metal1"], kit.layers()["Metal2"]
    cell.shapes(layout.layer(*metal1)).insert(db.Box(100, 2000, 260, 3000))   # internal, touches no pin
    cell.shapes(layout.layer(*metal2)).insert(db.Box(500, 500, 700, 1500))
    gds = tmp_path / "with_obs.gds"
    layout.write(str(gds))
    text = lef.lef_text(gds, ["A", "B"], ["Y"])
    obs = text.split("  OBS")[1]
    assert "LAYER Metal1 ;\n      RECT 0.1 2 0.26 3 ;" in obs
    assert "LAYER Metal2 ;\n      RECT 0.5 0.5 0.7 1.5 ;" in obs


def test_unknown_pin_list_is_refused(nand2):
    with pytest.raises(ValueError):
        lef.lef_text(nand2[0], ["A"], ["Y"])
