"""Floor 5: build and sign off a cell, the entry that `make` calls.

    python3 -m ubs.build CELL [--out DIR] [--install]

Steps, each failing the build when it misses: layout from the recipe; the kit's DRC on the cell between
fill cells, in a row of itself flipped beside kit cells, and in rows sharing each rail; the kit's LVS
against the hand-written CDL; originality against every kit cell; Magic extraction; Liberty per
characterized corner, Verilog, LEF and datasheet (set against the kit's own cells, ubs.char.kitref); the
function of the extracted netlist against the Verilog model at each corner. Everything goes to build/<cell>/ (or --out); only a build that passed
copies its views into cells/<cell>/ (--install), so a failed run never replaces good views.
"""
import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

import gdstk

from ubs import cells, kit
from ubs.char import function, kitref
from ubs.layout import arrange
from ubs.signoff import drc, lvs, originality, pex
from ubs.views import cellviews, datasheet, lef


class BuildError(RuntimeError):
    """A sign-off step missed; the message says which and where its report is."""


def write_gds(cell, path):
    """Draw the cell from its recipe into path (written to a temporary name, then renamed)."""
    lib = gdstk.Library(unit=1e-6, precision=kit.grid() * 1e-6 / 5)
    recipe = cell.recipe()
    try:
        lib.add(recipe.build())
    except Exception as e:
        raise BuildError(f"{recipe.__file__}: the recipe failed ({type(e).__name__}: {e})") from e
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    lib.write_gds(str(tmp))
    os.replace(tmp, path)
    return path


def cell_width(gds_path, name):
    lib = gdstk.read_gds(str(gds_path))
    layer, dtype = kit.layers()["prBoundary"]
    c = next(c for c in lib.cells if c.name == name)
    boxes = [p.bounding_box() for p in c.polygons if p.layer == layer and p.datatype == dtype]
    (x0, _), (x1, _) = boxes[0]
    return round(x1 - x0, 6)


def signoff_layout(cell, gds, work, report):
    """DRC in three arrangements, LVS, originality. Raises BuildError on any miss."""
    for arr in arrange.all_arrangements(gds, cell.name, work / "arrangements"):
        res = drc.run(arr.gds, arr.top, work / "drc" / arr.top)
        report["drc"][arr.top] = res.counts
        if not res.clean:
            raise BuildError(f"{cell.name}: {res.summary}")
    res = lvs.run(gds, cell.cdl, cell.name, work / "lvs")
    report["lvs"] = res.summary
    if not res.match:
        raise BuildError(f"{cell.name}: {res.summary} (see {res.lvsdb})")
    equal = originality.equal_kit_cells(gds, cell.name)
    report["equal_kit_cells"] = equal
    if equal:
        raise BuildError(f"{cell.name}: its Activ, GatPoly and Metal1 equal kit cell(s) {equal}")


def build(name, out=None, with_views=True, log=print):
    cell = cells.load(name)
    kit.root()
    out = (Path(out) if out else cell.build_dir).resolve()
    work = out / "work"
    report = {"cell": name, "drc": {}, "function": {}, "steps": {}}
    t0 = time.time()

    gds = write_gds(cell, out / f"{name}.gds")
    width = cell_width(gds, name)
    report["sites"] = round(width / kit.site_width())
    report["area_um2"] = round(width * kit.row_height(), 4)
    log(f"{name}: layout {width} um wide ({report['sites']} sites)")

    signoff_layout(cell, gds, work, report)
    log(f"{name}: DRC clean in {len(report['drc'])} arrangements; {report['lvs']}; no equal kit cell")
    report["steps"]["layout_signoff_s"] = round(time.time() - t0, 1)

    pex_net, _ = pex.extract(gds, name, list(cell.ports), out / "pex")
    report["extracted"] = str(pex_net.relative_to(out))
    if with_views:
        views = out / "views"
        extractor = pex_net.read_text().splitlines()[0].lstrip("* ")
        made = cellviews.build(pex_net, views, width, extractor, cell, work / "char")
        lef.write_lef(gds, views / f"{name}.lef", list(cell.inputs), list(cell.outputs), name)
        datasheet.write_datasheet(cell, made["libs"], width, views / f"{name}.md",
                                  kitref.compare(cell, made["libs"], work / "kitref"))
        log(f"{name}: Liberty for {', '.join(made['libs'])}, Verilog, LEF and datasheet in {views}")
        for corner in made["libs"]:
            bad = function.check(pex_net, made["verilog"], cell, corner, work / "function" / corner)
            report["function"][corner] = bad
            if bad:
                raise BuildError(f"{name}: extracted netlist differs from the Verilog model: {bad[:3]}")
        log(f"{name}: extracted netlist computes the model's function at {', '.join(made['libs'])}")
    report["steps"]["total_s"] = round(time.time() - t0, 1)
    tmp = out / "report.json.tmp"
    tmp.write_text(json.dumps(report, indent=1, sort_keys=True))
    os.replace(tmp, out / "report.json")
    return report


def install(cell, out):
    """Copy the regenerated views from out/ into the cell's folder (what `make` ships)."""
    for src in sorted((out / "views").iterdir()):
        shutil.copyfile(src, cell.folder / src.name)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ubs.build")
    ap.add_argument("cell")
    ap.add_argument("--out", help="output folder (default build/<cell>)")
    ap.add_argument("--install", action="store_true", help="copy the views into cells/<cell>/")
    a = ap.parse_args(argv)
    try:
        kit.root()
        report = build(a.cell, a.out)
        if a.install:
            install(cells.load(a.cell), Path(a.out) if a.out else cells.load(a.cell).build_dir)
    except (kit.NoKit, BuildError, FileNotFoundError, ValueError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{a.cell}: built and signed off in {report['steps']['total_s']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
