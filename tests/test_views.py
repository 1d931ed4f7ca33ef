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


def test_lef_pin_moved_off_its_metal1_is_caught(mbedec, tmp_path):
    cell, out, _ = mbedec
    pins = lef.read_lef_pins(cell.view(".lef"))[cell.name]["pins"]
    _, x0, y0, x1, y1 = pins["X2P"][0]
    text = cell.view(".lef").read_text()
    old = f"RECT {x0:g} {y0:g} {x1:g} {y1:g} ;"
    assert old in text
    bad = tmp_path / "moved.lef"
    bad.write_text(text.replace(old, f"RECT {x0:g} {y0 - 0.5:g} {x1:g} {y1 - 0.5:g} ;"))
    problems = lef.check_pins(bad, out / f"{cell.name}.gds", cell.name)
    assert any("X2P" in p for p in problems), problems


def test_function_check_catches_a_wrong_model(mbedec, tmp_path):
    """The walk that signed the cell off fails a model with X1 and X2P exchanged (the cell is asymmetric)."""
    from ubs.char import function
    cell, out, report = mbedec
    assert function.all_vectors_covered(len(cell.inputs))      # every vector, every single-input transition
    assert report["function"] == {TYP: [], SLOW: []}
    wrong = tmp_path / "wrong.v"
    wrong.write_text(cell.view(".v").read_text().replace("(X1&A)|(X2P&", "(X2P&A)|(X1&"))
    assert wrong.read_text() != cell.view(".v").read_text()
    assert function.check(out / report["extracted"], wrong, cell, TYP, tmp_path / "run")
