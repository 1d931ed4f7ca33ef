"""The committed views of ubs_mbedec_1 are what the source regenerates, and agree with one another."""
from ubs.views import lef, liberty, verilog

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"


def test_committed_lef_equals_regenerated(mbedec):
    cell, out, _ = mbedec
    assert cell.view(".lef").read_text() == (out / "views" / f"{cell.name}.lef").read_text()


def test_committed_datasheet_equals_regenerated(mbedec):
    cell, out, _ = mbedec
    assert cell.view(".md").read_text() == (out / "views" / f"{cell.name}.md").read_text()


def test_committed_lef_pins_lie_on_their_metal1(mbedec):
    cell, out, _ = mbedec
    assert lef.check_pins(cell.view(".lef"), out / f"{cell.name}.gds", cell.name) == []


def test_committed_verilog_specify_agrees_with_committed_liberty(mbedec):
    cell, _, _ = mbedec
    spec = verilog.parse_specify(cell.view(".v").read_text())
    typ = liberty.read_cell(cell.view(f"__{TYP}.lib"), cell.name)
    slow = liberty.read_cell(cell.view(f"__{SLOW}.lib"), cell.name)
    assert sorted(spec) == sorted(cell.inputs)
    assert verilog.specify_mismatches(spec, typ, slow) == []
