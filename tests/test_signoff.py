"""Sign-off wrappers (DRC, LVS, PEX, originality) and DRC arrangements, exercised on kit cells.

Kit cells are copied into build/ GDS files only; nothing from the kit is committed.
About a minute: two DRC runs (~20 s each), each over a panel of layouts, dominate.
"""
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from ubs import kit
from ubs.layout import arrange
from ubs.signoff import SignoffError, drc, fresh_dir, lvs, originality, pex

import damage

ROOT = Path(__file__).resolve().parents[1]
NAND2 = "sg13g2_nand2_1"
PORTS = ["Y", "A", "B", "VDD", "VSS"]  # the kit CDL's port order


@pytest.fixture(scope="session")
def work():
    path = ROOT / "build" / "runs" / "signoff" / "pytest"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


@pytest.fixture(scope="session")
def nand2(work):
    return arrange.kit_cell_gds(NAND2, work / "nand2.gds")


@pytest.fixture(scope="session")
def nand2_cdl(work):
    return lvs.kit_subckt(NAND2, work / "nand2.cdl")


def edited_copy(src, out, edit):
    """A copy of the nand2 GDS with edit(layout, cell) applied."""
    layout = db.Layout()
    layout.read(str(src))
    edit(layout, layout.cell(NAND2))
    layout.write(str(out))
    return out


def add_metal1_right_of_rail(space):
    """A Metal1 box `space` um right of the VSS rail's end (the rail ends at the cell's right edge)."""
    def edit(layout, cell):
        right = cell.dbbox_per_layer(layout.layer(*kit.layers()["prBoundary"])).right
        half = kit.rule("M1.a") * 1.5
        box = db.DBox(right + space, -half, right + space + 2 * half, half)
        cell.shapes(layout.layer(*kit.layers()["Metal1"])).insert(box)
    return edit


# --- DRC ---

def test_drc_m1b_at_rule_passes_5nm_below_fails_in_one_panel(work, nand2):
    """Two copies in one run: the violation is attributed to the copy that has it, and only to it."""
    m1b = kit.rule("M1.b")
    at_rule = edited_copy(nand2, work / "m1b_at.gds", add_metal1_right_of_rail(m1b))
    below = edited_copy(nand2, work / "m1b_below.gds", add_metal1_right_of_rail(round(m1b - damage.under(), 3)))
    placed = arrange.panel([("at", at_rule, NAND2, "alone"), ("below", below, NAND2, "alone")], work / "m1b", "m1b")
    result = drc.run(placed.gds, placed.top, work / "drc_m1b")
    parts = result.split(placed.regions)
    assert parts["at"].clean and parts["unattributed"].clean, result.summary
    assert set(parts["below"].counts) == {"M1.b"} and parts["below"].total >= 1, result.summary
    assert result.lyrdb.is_file() and "M1.b" in result.summary


def test_arrangements_of_kit_nand2_are_drc_clean(work, nand2):
    placed = arrange.signoff_panel(nand2, NAND2, work / "arrange")
    assert set(placed.regions) == set(arrange.KINDS)
    result = drc.run(placed.gds, placed.top, work / "drc_arrangements")
    assert result.clean, result.summary


def test_arrangement_shapes(work, nand2):
    placed = arrange.arrangement("two_rows", nand2, NAND2, work / "arrange_shape")
    layout = db.Layout()
    layout.read(str(placed.gds))
    top = layout.cell(placed.top)
    outline = top.dbbox_per_layer(layout.layer(*kit.layers()["prBoundary"]))
    h = kit.row_height()
    assert abs(outline.bottom + h) < 1e-6 and abs(outline.top - 2 * h) < 1e-6
    # as drawn, mirrored left-right, mirrored top-bottom (rows above and below), both
    orients = {(i.cell.name, str(i.dtrans).split()[0]) for i in top.each_inst()}
    assert {(NAND2, o) for o in ("r0", "m90", "m0", "r180")} <= orients
    pr = layout.layer(*kit.layers()["prBoundary"])
    rows = {}
    for inst in top.each_inst():  # outlines on the site grid, abutting without gaps or overlaps
        box = inst.cell.dbbox_per_layer(pr).transformed(inst.dcplx_trans)
        assert abs(box.left / kit.site_width() - round(box.left / kit.site_width())) < 1e-6
        rows.setdefault(round(box.bottom, 3), []).append((box.left, box.right))
    assert sorted(rows) == [round(-h, 3), 0.0, round(h, 3)]
    for spans in rows.values():
        spans.sort()
        assert spans[0][0] == 0 and all(abs(a[1] - b[0]) < 1e-6 for a, b in zip(spans, spans[1:]))


# --- LVS ---

def test_lvs_kit_nand2_matches_its_cdl(work, nand2, nand2_cdl):
    result = lvs.run(nand2, nand2_cdl, NAND2, work / "lvs_ok")
    assert result.match, result.summary
    assert result.lvsdb.is_file() and result.extracted.is_file()


def test_lvs_fails_when_two_pin_labels_are_swapped(work, nand2, nand2_cdl):
    def swap(layout, cell):
        for shape in cell.shapes(layout.layer(*kit.layers()["Metal1.text"])).each():
            if shape.is_text() and shape.text.string in ("A", "B"):
                shape.text = db.Text("B" if shape.text.string == "A" else "A", shape.text.trans)
    swapped = edited_copy(nand2, work / "swapped.gds", swap)
    result = lvs.run(swapped, nand2_cdl, NAND2, work / "lvs_swapped")
    assert not result.match
    assert any("Port mismatch" in r for r in result.reasons), result.reasons


# --- PEX ---

def test_pex_nand2_ports_devices_header_and_ngspice(work, nand2):
    out = work / "pex"
    pex_net, lvs_net = pex.extract(nand2, NAND2, PORTS, out)
    for net in (pex_net, lvs_net):
        text = net.read_text()
        assert "Magic 8." in text.splitlines()[0] and "C-only" in text
        assert f".subckt {NAND2} {' '.join(PORTS)}" in text
        devices = [l.split() for l in text.splitlines() if l[:1] and l[0] in "XxMm"]
        assert len(devices) == 4 and all(d[0][0] == "X" for d in devices)
        assert sorted(d[5] for d in devices) == [kit.NMOS] * 2 + [kit.PMOS] * 2
    assert any(l.startswith("C") for l in pex_net.read_text().splitlines())
    assert not any(l.startswith("C") for l in lvs_net.read_text().splitlines())
    # the extracted netlist simulates in ngspice with the kit's models: A=B=1 pulls Y low
    shutil.copy(kit.spiceinit(), out / ".spiceinit")
    (out / "tb.sp").write_text(f"""* nand2 op
.lib {kit.mos_models()} {kit.corner('typ_1p20V_25C')['mos_section']}
.include {pex_net}
.options num_threads=1
VDD VDD 0 1.2
VA A 0 1.2
VB B 0 1.2
XU Y A B VDD 0 {NAND2}
.control
op
print v(y)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=out, env=kit.env(), capture_output=True, text=True)
    value = [l for l in run.stdout.splitlines() if l.strip().startswith("v(y)")]
    assert value and float(value[0].split("=")[1]) < 0.05, run.stdout[-2000:]


def test_pex_bad_port_fails_and_keeps_good_results(work, nand2):
    out = work / "pex_keep"
    good, _ = pex.extract(nand2, NAND2, PORTS, out)
    before = good.read_text()
    with pytest.raises(SignoffError, match="No port found with name BOGUS"):
        pex.extract(nand2, NAND2, ["Y", "A", "BOGUS", "VDD", "VSS"], out)
    assert good.read_text() == before
    assert not list(out.glob("*.tmp"))


def test_ngspice_ready_rewrites_m_lines_and_rejects_other_models():
    fixed = pex.ngspice_ready(f"M0 d g s b {kit.NMOS} w=1u l=0.13u\nC0 a b 1f\n", "x")
    assert fixed.startswith(f"X0 d g s b {kit.NMOS}")
    with pytest.raises(SignoffError, match="nfet"):
        pex.ngspice_ready("X0 d g s b nfet w=1u\n", "x")


# --- originality ---

def test_originality_finds_kit_nand2_equal_to_itself(nand2):
    assert originality.equal_kit_cells(nand2, NAND2) == [NAND2]


def test_originality_finds_mirrored_copy_and_not_an_edited_one(work, nand2):
    def mirror(layout, cell):
        width = cell.bbox_per_layer(layout.layer(*kit.layers()["prBoundary"])).width()
        cell.transform(db.Trans(db.Trans.M90, width, 0))
    mirrored = edited_copy(nand2, work / "mirrored.gds", mirror)
    assert originality.equal_kit_cells(mirrored, NAND2) == [NAND2]
    edited = edited_copy(nand2, work / "edited.gds", add_metal1_right_of_rail(1.0))
    assert originality.equal_kit_cells(edited, NAND2) == []


# --- bad inputs ---

def test_missing_gds_named(work):
    missing = work / "no_such.gds"
    for call in (lambda: drc.run(missing, NAND2, work / "bad1"),
                 lambda: lvs.run(missing, work / "x.cdl", NAND2, work / "bad2"),
                 lambda: pex.extract(missing, NAND2, PORTS, work / "bad3"),
                 lambda: originality.equal_kit_cells(missing, NAND2)):
        with pytest.raises(SignoffError, match=f"{missing}: no such layout file"):
            call()


def test_unreadable_gds_and_absent_top_named(work, nand2, nand2_cdl):
    junk = work / "junk.gds"
    junk.write_text("not a layout\n")
    with pytest.raises(SignoffError, match=f"{junk}: unreadable layout"):
        drc.run(junk, NAND2, work / "bad4")
    with pytest.raises(SignoffError, match=rf"{nand2}: has no cell 'nope'"):
        lvs.run(nand2, nand2_cdl, "nope", work / "bad5")
    with pytest.raises(SignoffError, match=f"{work / 'none.cdl'}: no such netlist file"):
        lvs.run(nand2, work / "none.cdl", NAND2, work / "bad6")


def test_missing_or_crashing_tool_named(work, nand2, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python3")
    with pytest.raises(SignoffError, match="PYTHON_EXE=/nonexistent/python3"):
        drc.run(nand2, NAND2, work / "bad7")
    monkeypatch.setenv("PYTHON_EXE", shutil.which("false"))  # runs, exits 1, writes nothing
    with pytest.raises(SignoffError, match="gave no report"):
        drc.run(nand2, NAND2, work / "bad8")
    with pytest.raises(SignoffError, match="gave no .lvsdb"):
        lvs.run(nand2, work / "nand2.cdl", NAND2, work / "bad9")


def test_fresh_dir_refuses_a_folder_it_did_not_make(work):
    foreign = work / "foreign"
    foreign.mkdir()
    (foreign / "keep.txt").write_text("mine")
    with pytest.raises(SignoffError, match="refusing"):
        fresh_dir(foreign)
    assert (foreign / "keep.txt").exists()
    made = fresh_dir(work / "ours")
    (made / "old.lyrdb").write_text("old")
    assert not (fresh_dir(made) / "old.lyrdb").exists()
