"""Datasheet pictures (ubs.views.pictures) of every built cell: each picture exists and is not blank, the
layout picture shows the cell's outline (prBoundary, in the kit's colour) at the cell's aspect ratio from its
LEF SIZE, margin included, and each delay picture holds a curve per input pin. Doctored pictures (blank,
stretched, outline painted out) must fail the same checks; missing inputs and a failed drawing too."""
import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import matplotlib.colors
import numpy as np
import pytest
from PIL import Image

from ubs import files, kit
from ubs.spec import characterized
from ubs.views import lef, pictures

MIN_COLOURS = 16     # distinct colours in a drawn picture
MIN_INK = 0.05       # fraction of pixels off the background (its most common colour)
PX_TOL = 3           # pixels: rounding of the image size, the outline's line width
CURVE_PX = 300       # pixels of a pin's colour in a delay picture


def rgb(png):
    return np.asarray(Image.open(png).convert("RGB")).astype(int)


def blank_reason(png):
    """Why the picture counts as blank (too few colours, too little drawn), or None."""
    img = rgb(png)
    counts = np.bincount(((img[..., 0] << 16) | (img[..., 1] << 8) | img[..., 2]).ravel())
    colours = np.count_nonzero(counts)
    ink = 1 - counts.max() / counts.sum()
    if colours < MIN_COLOURS:
        return f"{png}: only {colours} colours (< {MIN_COLOURS})"
    if ink < MIN_INK:
        return f"{png}: only {ink:.1%} of pixels off the background (< {MIN_INK:.0%})"
    return None


def near(img, colour, tol=40):
    return np.abs(img - np.array(colour)).sum(axis=2) <= tol


def outline_colour():
    """The kit's frame colour of the prBoundary layer (sg13g2.lyp), as RGB."""
    source = "%d/%d" % kit.layers()["prBoundary"]
    for p in ET.parse(kit.path(*pictures.LYP)).getroot().iter("properties"):
        if p.findtext("source", "").split("@")[0].strip() == source:
            return [int(255 * v) for v in matplotlib.colors.to_rgb(p.findtext("frame-color"))]
    raise AssertionError(f"{kit.path(*pictures.LYP)}: no layer {source}")


def outline_frame(img, colour):
    """(x0, y0, x1, y1) px of the outline: outermost columns and rows mostly in the outline's colour."""
    mask = near(img, colour)
    cols = np.flatnonzero(mask.sum(axis=0) > 0.4 * img.shape[0])
    rows = np.flatnonzero(mask.sum(axis=1) > 0.4 * img.shape[1])
    if len(cols) < 2 or len(rows) < 2:
        return None
    return cols[0], rows[0], cols[-1], rows[-1]


def outline_reason(png, width_um, height_um, margin_um=pictures.MARGIN_UM):
    """Why the layout picture does not show a width_um x height_um outline with margin_um around it, or None."""
    img = rgb(png)
    h, w = img.shape[:2]
    want = (width_um + 2 * margin_um) / (height_um + 2 * margin_um)
    if abs(w - h * want) > PX_TOL:
        return f"{png}: {w} x {h} px (ratio {w / h:.4f}), the cell with its margin is {want:.4f}"
    frame = outline_frame(img, outline_colour())
    if frame is None:
        return f"{png}: no outline in the prBoundary colour"
    scale = w / (width_um + 2 * margin_um)
    x0, y0, x1, y1 = map(int, frame)
    line = pictures.OUTLINE_PX - 1
    got = (x0, y0, x1 - x0 - line, y1 - y0 - line)
    exp = (margin_um * scale, margin_um * scale, width_um * scale, height_um * scale)
    if any(abs(g - e) > PX_TOL for g, e in zip(got, exp)):
        return f"{png}: outline at x, y, w, h = {got} px, expected {tuple(round(e) for e in exp)}"
    return None


def lef_size(path, cell):
    return lef.read_lef_pins(path)[cell]["size"]


@pytest.fixture(scope="module")
def doc(built, tmp_path_factory):
    """The pictures and pages of every built cell, from its built GDS and regenerated views."""
    out = tmp_path_factory.mktemp("doc")
    for name, b in built.items():
        pictures.write_cell(name, out, b.gds, Path(b.view(".md")).parent)
    files.write_text(out / "index.md", pictures.index_text(list(built)))
    return out


def test_layout_picture(doc, built, cell_name):
    png = doc / f"{cell_name}_layout.png"
    assert png.is_file()
    assert blank_reason(png) is None, blank_reason(png)
    assert outline_reason(png, *lef_size(built[cell_name].view(".lef"), cell_name)) is None, \
        outline_reason(png, *lef_size(built[cell_name].view(".lef"), cell_name))
    assert max(Image.open(png).size) == pictures.LONG_SIDE_PX


def test_delay_pictures(doc, built, cell_name):
    cell = built[cell_name].cell
    for corner in characterized():
        png = doc / f"{cell_name}__{corner}_delay.png"
        assert png.is_file()
        assert blank_reason(png) is None, blank_reason(png)
        img = rgb(png)
        pairs = [(o, p) for o in cell.outputs for p in cell.inputs]       # one curve per arc, in this order
        for k, (out, pin) in enumerate(pairs):
            colour = [int(255 * v) for v in matplotlib.colors.to_rgb(f"C{k % 10}")]
            assert near(img, colour, 10).sum() > CURVE_PX, f"{png}: no curve for {pin} -> {out}"


def test_pages(doc, built, cell_name):
    page = (doc / f"{cell_name}.md").read_text()
    assert page.startswith(Path(built[cell_name].view(".md")).read_text().rstrip("\n"))
    linked = re.findall(r"!\[[^\]]*\]\(([^)]+)\)", page)
    spreads = [f"{cell_name}__{c}_spread.png" for c in characterized()] if built[cell_name].cell.row_load_ff else []
    assert linked == [f"{cell_name}_layout.png"] + [f"{cell_name}__{c}_delay.png" for c in characterized()] + spreads
    assert all((doc / f).is_file() for f in linked)
    index = (doc / "index.md").read_text()
    assert f"- [{cell_name}]({cell_name}.md): {' '.join(built[cell_name].cell.description.split())}" in index.splitlines()
    assert not list(doc.glob(".*tmp*")), "temporary files left behind"


def test_doctored_pictures_fail(doc, built, cell_name, tmp_path):
    size = lef_size(built[cell_name].view(".lef"), cell_name)
    good = doc / f"{cell_name}_layout.png"
    blank = tmp_path / "blank.png"
    Image.new("RGB", Image.open(good).size, "white").save(blank)
    assert blank_reason(blank)
    assert outline_reason(blank, *size)
    img = Image.open(good)
    stretched = tmp_path / "stretched.png"
    img.resize((round(img.width * 1.1), img.height)).save(stretched)
    assert blank_reason(stretched) is None
    assert "ratio" in outline_reason(stretched, *size)
    painted = tmp_path / "no_outline.png"
    pixels = rgb(good)
    pixels[near(pixels, outline_colour())] = 255
    Image.fromarray(pixels.astype(np.uint8)).save(painted)
    assert "no outline" in outline_reason(painted, *size)
    m = pictures.MARGIN_UM
    wider = size[0] + 2 * kit.site_width()      # same picture ratio, a wider cell: the frame is off
    assert "outline at" in outline_reason(good, wider, (wider + 2 * m) * (size[1] + 2 * m) / (size[0] + 2 * m) - 2 * m)


def test_missing_inputs_named(built, cell_name, tmp_path, capsys):
    assert pictures.main([cell_name, "--gds-from", str(tmp_path / "none"), "--out", str(tmp_path / "o")]) == 2
    assert f"{tmp_path / 'none' / cell_name / cell_name}.gds" in capsys.readouterr().err
    views = tmp_path / cell_name / "views"
    shutil.copytree(Path(built[cell_name].view(".md")).parent, views)
    gone = views / f"{cell_name}__{characterized()[-1]}.lib"
    gone.unlink()
    gds_root = Path(built[cell_name].gds).parent.parent
    assert pictures.main([cell_name, "--gds-from", str(gds_root), "--views-from", str(tmp_path),
                          "--out", str(tmp_path / "o")]) == 2
    assert str(gone) in capsys.readouterr().err


def test_failed_drawing_leaves_nothing(built, cell_name, tmp_path, monkeypatch):
    """A drawing that fails half-way neither leaves its partial file nor replaces the previous picture."""
    b = built[cell_name]
    corner = characterized()[0]
    (tmp_path / "d.png").write_bytes(b"old")

    def half(self, fname, **kw):
        Path(fname).write_bytes(b"\x89PNG half")
        raise RuntimeError("drawing failed")
    monkeypatch.setattr(pictures.Figure, "savefig", half)
    with pytest.raises(RuntimeError, match="drawing failed"):
        pictures.delay_picture(b.view(f"__{corner}.lib"), b.cell, corner, tmp_path / "d.png")
    assert [p.name for p in tmp_path.iterdir()] == ["d.png"]
    assert (tmp_path / "d.png").read_bytes() == b"old"
