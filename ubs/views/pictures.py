"""Floor 4: datasheet pictures, written into build/doc/ (never committed).

    python3 -m ubs.views.pictures [--gds-from DIR] [--views-from DIR] [--out DIR] [CELL ...]

Per cell (all of cells/ unless named):
  <cell>_layout.png            its layout drawn by KLayout's offscreen LayoutView in the kit's layer colours
                               (sg13g2.lyp) on white: the prBoundary plus MARGIN_UM on every side, so the image's
                               width/height is (W + 2 MARGIN_UM) / (H + 2 MARGIN_UM); the outline drawn solid and
                               OUTLINE_PX wide in the kit's colour; the Metal1 pin labels in black, large type.
  <cell>__<corner>_delay.png   cell_rise and cell_fall of the committed Liberty against output load, one curve per
                               input pin, at the smallest, middle and largest input slew of the table (matplotlib).
  <cell>.md                    the committed datasheet (cells/<cell>/<cell>.md) followed by these pictures.
index.md links every cell's page. The GDS is build/<cell>/<cell>.gds (what `make` builds) or
DIR/<cell>/<cell>.gds; the datasheet and Liberty are the committed ones, or DIR/<cell>/views/ (a build's
regenerated views, as the tests use). A missing input stops with an error naming the file. Every file is written through a
temporary name, so a picture that fails leaves nothing half-written.
"""
import argparse
import contextlib
import json
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
from matplotlib.figure import Figure

from ubs import cells, files, kit
from ubs.spec import characterized
from ubs.views import liberty

OUT = cells.BUILD / "doc"
LYP = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
MARGIN_UM = 0.5         # shown around the prBoundary on every side
LONG_SIDE_PX = 1400     # the layout picture's longer side
OUTLINE_PX = 3          # prBoundary line width
OVERSAMPLING = 2
LABEL_FONT_SIZE = 4     # KLayout's bitmap font size (0 is its small default)
MARKERS = "osD^v<>ph*"  # one per input pin, so overlapping curves stay apart
LINES = ("-", "--", "-.", ":")


@contextlib.contextmanager
def written(path):
    """Yield a temporary name beside `path`; rename it to `path` only if the block succeeds."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.tmp{path.suffix}")
    try:
        yield tmp
        if not tmp.is_file() or tmp.stat().st_size == 0:
            raise RuntimeError(f"{path}: nothing was drawn")
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)


def need(path, what, hint=""):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: {what} is missing{hint}")
    return path


def outline(gds, name) -> db.DBox:
    """The cell's prBoundary box in um."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise ValueError(f"{gds}: unreadable GDS ({e})") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    index = layout.find_layer(*kit.layers()["prBoundary"])
    box = cell.dbbox_per_layer(index) if index is not None else db.DBox()
    if box.empty():
        raise ValueError(f"{gds}: cell {name} has no prBoundary {kit.layers()['prBoundary']}")
    return box


def image_size(box: db.DBox) -> tuple:
    """(width, height) in pixels of `box` with the longer side LONG_SIDE_PX."""
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    return round(box.width() * scale), round(box.height() * scale)


def layout_picture(gds, name, path) -> Path:
    box = outline(need(gds, "the built GDS"), name).enlarged(MARGIN_UM, MARGIN_UM)
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "0"),
                       ("default-font-size", str(LABEL_FONT_SIZE)), ("text-color", "#000000"),
                       ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.active_cellview().cell_name = name
    view.load_layer_props(str(kit.path(*LYP)), True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        if (node.source_layer, node.source_datatype) == kit.layers()["prBoundary"]:
            node.width, node.line_style = OUTLINE_PX, 0    # kit colour, drawn solid and wide
        it.next()
    width, height = image_size(box)
    with written(path) as tmp:
        view.save_image_with_options(str(tmp), width, height, 0, OVERSAMPLING, 1 / OVERSAMPLING, box, False)
    return Path(path)


def delay_picture(lib, cell, corner, path) -> Path:
    """Delay against load, rows = input slews (smallest, middle, largest), columns = output rise, fall."""
    figs = liberty.read_cell(need(lib, f"the Liberty of {cell.name} at {corner}"), cell.name)
    pairs = [(o, p) for o in cell.outputs for p in cell.inputs if p in figs["arcs"].get(o, {})]
    missing = [p for p in cell.inputs if not any(p == q for _, q in pairs)]
    if missing:
        raise ValueError(f"{lib}: {cell.name} has no timing arc from {', '.join(missing)}")
    slews, loads = figs["index_1"], figs["index_2"]
    rows = sorted({0, len(slews) // 2, len(slews) - 1})
    fig = Figure(figsize=(12, 3.3 * len(rows) + 0.9), dpi=120, layout="constrained")
    axes = fig.subplots(len(rows), 2, sharex=True, sharey="row", squeeze=False)
    for r, i in enumerate(rows):
        for c, (table, edge) in enumerate((("cell_rise", "rise"), ("cell_fall", "fall"))):
            ax = axes[r][c]
            for k, (out, pin) in enumerate(pairs):
                ax.plot(loads, figs["arcs"][out][pin][table][i], color=f"C{k % 10}", marker=MARKERS[k % len(MARKERS)],
                        ms=5, mfc="none", ls=LINES[k % len(LINES)], label=f"{pin} -> {out}" if r == c == 0 else None)
            ax.set_title(f"output {edge} ({table}), input slew {slews[i]:g} ns", fontsize=11)
            ax.grid(True, alpha=0.3)
            ax.set_ylim(bottom=0)
            if c == 0:
                ax.set_ylabel("delay (ns)")
            if r == len(rows) - 1:
                ax.set_xlabel("output load (pF)")
    fig.legend(loc="outside right upper", title="input -> output")
    fig.suptitle(f"{cell.name} at {corner}: delay versus output load\n"
                 f"{Path(lib).name}, 50 % input to 50 % output; points at the table's index", fontsize=12)
    with written(path) as tmp:
        fig.savefig(tmp, format="png", metadata={"Software": None})
    return Path(path)


def spread_picture(figures: dict, cell, corner, path) -> Path:
    """The waveforms of every output over the transition that sets the worst arrival spread (ubs.char.spread)."""
    w = figures["worst_waveform"]
    fig = Figure(figsize=(10, 4.5), dpi=120, layout="constrained")
    ax = fig.subplots()
    for k, out in enumerate(cell.outputs):
        ax.plot(w["t_ps"], w[out], color=f"C{k % 10}", ls=LINES[k % len(LINES)], label=out)
        if out in figures["arrivals_at_worst_ps"]:
            ax.axvline(figures["arrivals_at_worst_ps"][out], color=f"C{k % 10}", lw=0.8, alpha=0.6)
    ax.axhline(figures["voltage"] / 2, color="grey", lw=0.6)
    ax.set_xlabel("time from the transition's start (ps)")
    ax.set_ylabel("V")
    ax.grid(True, alpha=0.3)
    ax.legend(title="output")
    ax.set_title(f"{cell.name} at {corner}: worst spread {figures['worst_spread_ps']:.1f} ps on "
                 f"{figures['worst_spread_at']} (inputs {', '.join(cell.inputs)}); lines at the 50 % crossings")
    with written(path) as tmp:
        fig.savefig(tmp, format="png", metadata={"Software": None})
    return Path(path)


def page_text(cell, datasheet, layout_png, delay_pngs: dict, spread_pngs=None) -> str:
    """The datasheet's text followed by the pictures (file names relative to the page)."""
    text = need(datasheet, "the datasheet").read_text().rstrip("\n")
    lines = [text, "", "## Pictures", "",
             f"Layout, drawn by KLayout in the kit's layer colours: the cell's outline (prBoundary) and "
             f"{MARGIN_UM} um around it.", "", f"![{cell.name} layout]({Path(layout_png).name})"]
    for corner, png in delay_pngs.items():
        lines += ["", f"Delay versus load at {corner} (Liberty cell_rise, cell_fall):", "",
                  f"![{cell.name} delay at {corner}]({Path(png).name})"]
    for corner, png in (spread_pngs or {}).items():
        lines += ["", f"The transition that sets the arrival spread at {corner}:", "",
                  f"![{cell.name} spread at {corner}]({Path(png).name})"]
    return "\n".join(lines) + "\n"


def write_cell(name, out, gds=None, views=None, corners=None) -> list:
    """Every picture and the page of one cell; returns the paths written. gds: its GDS (default
    build/<cell>/<cell>.gds); views: the folder of its .md and Liberty (default cells/<cell>/)."""
    cell = cells.load(name)
    out = Path(out)
    gds = need(gds or cell.gds, f"the built GDS of {name}", f" (build it: make, or python3 -m ubs.build {name})")
    views = Path(views or cell.folder)
    page = need(views / f"{name}.md", "the datasheet")
    libs = {c: need(views / f"{name}__{c}.lib", f"the Liberty of {name} at {c}") for c in corners or characterized()}
    layout_png = layout_picture(gds, name, out / f"{name}_layout.png")
    delays = {c: delay_picture(lib, cell, c, out / f"{name}__{c}_delay.png") for c, lib in libs.items()}
    spreads = {}
    if cell.row_load_ff:                   # the build's record of the spread (build/<cell>/report.json)
        report = need(gds.parent / "report.json", f"the build report of {name}")
        figures = json.loads(report.read_text())["spread"]
        spreads = {c: spread_picture(figures[c], cell, c, out / f"{name}__{c}_spread.png") for c in libs}
    md = files.write_text(out / f"{name}.md", page_text(cell, page, layout_png, delays, spreads))
    return [layout_png, *delays.values(), *spreads.values(), md]


def index_text(names) -> str:
    lines = ["# urboothslice cells", ""]
    for name in names:
        lines.append(f"- [{name}]({name}.md): {' '.join(cells.load(name).description.split())}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ubs.views.pictures")
    ap.add_argument("cells", nargs="*", help="cells to draw (default: every cell)")
    ap.add_argument("--gds-from", help="folder holding <cell>/<cell>.gds (default build/)")
    ap.add_argument("--views-from", help="folder holding <cell>/views/ (default the committed cells/<cell>/)")
    ap.add_argument("--out", default=str(OUT), help=f"output folder (default {OUT})")
    a = ap.parse_args(argv)
    try:
        kit.root()
        names = a.cells or cells.names()
        for name in names:
            gds = Path(a.gds_from) / name / f"{name}.gds" if a.gds_from else None
            views = Path(a.views_from) / name / "views" if a.views_from else None
            written_files = write_cell(name, a.out, gds, views)
            print(f"{name}: {', '.join(p.name for p in written_files)}")
        files.write_text(Path(a.out) / "index.md", index_text(names))
    except (kit.NoKit, FileNotFoundError, ValueError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"pictures and pages of {len(names)} cell(s) in {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
