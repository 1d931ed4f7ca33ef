"""Floor 5: build and sign off a cell, the entry that `make` calls.

    python3 -m ubs.build CELL... [--out-root DIR] [--install | --sampled]

Steps, each failing the build when it misses: layout from the recipe; the kit's DRC (one run over a panel of
arrangements: between fill cells, rows of itself flipped beside kit cells, rows sharing each rail); the kit's LVS
against the hand-written CDL; originality against every kit cell; Magic extraction; Liberty per characterized
corner, Verilog and LEF; the function of the extracted netlist against the Verilog model at each corner; for a
ratioed cell the swing over corners and mismatch (ubs.char.swing). Stated, not failing: the path timed two ways
(ubs.char.path) and the worst delay, in figures.yaml (the figures spec/release.yaml targets) and the datasheet,
which also sets the cell against the kit's own cells (ubs.char.kitref). Cells build in parallel, each in build/<cell>/ (or
OUT_ROOT/<cell>); only a cell that passed copies its views into cells/<cell>/ (--install), so a failed run never
replaces good views. --sampled is CI's build (the tests' session build): every step, but the Liberty tables made
only at the reference slew and completed from the committed views (ubs.views.cellviews); it never installs.
"""
import argparse
import concurrent.futures
import json
import os
import shutil
import sys
import time
from pathlib import Path

import gdstk
import yaml

from ubs import cells, files, kit
from ubs.spec import characterized, triple_corners
from ubs.char import chain, function, kitref, path, spread, swing
from ubs.layout import arrange
from ubs.signoff import drc, lvs, originality, pex
from ubs.views import cellviews, datasheet, lef, liberty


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
    """DRC of every arrangement (one run over a panel of them), LVS, originality. Raises BuildError on any miss."""
    placed = arrange.signoff_panel(gds, cell.name, work / "arrangements")
    res = drc.run(placed.gds, placed.top, work / "drc")
    for kind, part in res.split(placed.regions).items():
        report["drc"][kind] = part.counts
    if not res.clean:
        where = {k: v for k, v in report["drc"].items() if v}
        raise BuildError(f"{cell.name}: {res.summary}; by arrangement {where}")
    res = lvs.run(gds, cell.cdl, cell.name, work / "lvs")
    report["lvs"] = res.summary
    if not res.match:
        raise BuildError(f"{cell.name}: {res.summary} (see {res.lvsdb})")
    equal = originality.equal_kit_cells(gds, cell.name)
    report["equal_kit_cells"] = equal
    if equal:
        raise BuildError(f"{cell.name}: its Activ, GatPoly and Metal1 equal kit cell(s) {equal}")


PATH_CORNERS = ("typ", "max")      # the path is timed two ways at the typ and slow corners
DELAY_LOAD_PF = 0.005               # the worst delay figure: into sg13g2_inv_1 + 5 fF


def path_checks(cell, pex_net, made, work) -> tuple:
    """The path timed two ways at typ and slow, and the worst delay of this cell's own stage into inv_1 + 5 fF at
    typ; (summaries per corner, worst delay). A disagreement is a figure (path_sta_vs_spice_pct, which
    spec/release.yaml targets), not a build failure: the cell works, its Liberty is what is off."""
    triple = triple_corners(list(made["libs"]))
    timed = {}
    for slot in PATH_CORNERS:
        c = triple[slot]
        res = path.time_path(cell.name, pex_net, c, made["libs"][c], path.table_arcs(made["results"][c]),
                             work / "path" / c)
        w = res.worst()
        timed[c] = {"rows": len(res.rows), "worst_error_ps": w.error_ns * 1e3, "worst_error_pct": w.error_rel * 100,
                    "worst_at": f"{w.arc.tag()}, input {w.edge}", "agree": res.ok}
    c = triple["typ"]
    res = path.time_path(cell.name, pex_net, c, made["libs"][c], path.table_arcs(made["results"][c]),
                         work / "path" / f"{c}_delay", load_pf=DELAY_LOAD_PF)
    w = max(res.rows, key=lambda r: r.spice.segments["cell"])
    worst = {"corner": c, "load_fF": DELAY_LOAD_PF * 1e3, "ps": w.spice.segments["cell"] * 1e3,
             "at": f"{w.arc.tag()}, input {w.edge}"}
    return timed, worst


def cell_checks(cell, pex_net, made, work, report) -> tuple:
    """The checks a cell states besides its views: the path timed two ways; for a ratioed cell (cell.yaml
    `restoring`) the swing over corners and mismatch, and where cell.yaml asks (`restoring_window`) the window of
    restoring sizes; for a chaining cell (cell.yaml `chain`) four in ripple, its carry glitch and the chain timed two
    ways (ubs.char.chain); for a cell with pass pins the share of their capacitance that comes through the pass
    devices. BuildError on a miss.
    Returns (figures for spec/release.yaml's targets, datasheet sections)."""
    timed, worst = path_checks(cell, pex_net, made, work)
    figures = {"worst_delay_typ_ps": round(worst["ps"], 1),
               "path_sta_vs_spice_pct": round(max(abs(t["worst_error_pct"]) for t in timed.values()), 2)}
    sections = [datasheet.path_section(timed, worst)]
    report["path"] = {"timed": timed, "worst_delay": worst}
    if any(r["pass_inputs"] for r in made["results"].values()):
        sections.append(datasheet.pass_share_section(made["results"]))
    if cell.row_load_ff:                            # outputs that must change together: their arrival spread
        ours = spread.measure(pex_net, cell, work / "spread")
        kits = spread.measure(kitref.composite(cell, work / "spread_kit"), kitref.as_composite(cell),
                              work / "spread_kit") if cell.kit_equivalent_netlist else {}
        report["spread"] = ours
        figures.update({f"arrival_spread_{kit.process(c)}_ps": round(f["worst_spread_ps"], 1) for c, f in ours.items()})
        sections.append(datasheet.spread_section(cell, ours, kits))
    if cell.chain:                                  # a chaining cell: in ripple, its carry glitch, timed two ways
        chained = chain.measure(pex_net, cell, work / "chain")
        timed_chain = chain.timed_two_ways(pex_net, cell, made["libs"], work / "chain", measured=chained)
        report["chain"] = {"measured": chained, "timed": timed_chain}
        if not chained["passes"] or not timed_chain["passes"]:
            raise BuildError(f"{cell.name}: in ripple: {(chained['misses'] + [timed_chain['corners']])[:5]}")
        figures.update(chain_sta_vs_spice_pct=round(abs(timed_chain["worst_error_pct"]), 2),
                       carry_glitch_pct=round(max(g["worst_frac"] for g in chained["glitch"].values()) * 100, 1))
        sections.append(datasheet.chain_section(chained, timed_chain))
    if cell.name in swing.ratioed_cells():          # at the largest load any corner's Liberty claims
        claimed = max(r["max_capacitance"] for r in made["results"].values())
        levels = swing.measure(pex_net, cell.name, work / "swing", load_pf=claimed)
        report["swing"] = levels
        if not levels["passes"]:
            raise BuildError(f"{cell.name}: output levels miss: {levels['misses'][:5]}")
        sections.append(datasheet.swing_section(levels))
        if cell.restoring_window:                   # the sizes of its restoring devices that keep full swing
            window = swing.window(swing.named_netlist(pex_net, cell.name), cell.name, work / "window", load_pf=claimed)
            report["window"] = window
            sections.append(datasheet.window_section(window))
        figures.update(swing_worst_high_frac=round(min(f["worst_high_frac"] for f in levels["corners"].values()), 4),
                       swing_worst_low_frac=round(max(f["worst_low_frac"] for f in levels["corners"].values()), 4))
    return figures, sections


def build(name, out=None, log=print, sampled=False):
    """Build and sign off one cell into out/ (default build/<cell>/); sampled: CI's build, its Liberty tables made
    only at the reference slew and completed from the committed views (ubs.views.cellviews)."""
    cell = cells.load(name)
    kit.root()
    out = (Path(out) if out else cell.build_dir).resolve()
    work = out / "work"
    report = {"cell": name, "drc": {}, "function": {}, "steps": {}, "sampled": sampled}
    t0 = time.time()

    gds = write_gds(cell, out / f"{name}.gds")
    width = cell_width(gds, name)
    report["sites"] = round(width / kit.site_width())
    report["area_um2"] = round(width * kit.row_height(), 4)
    log(f"{name}: layout {width} um wide ({report['sites']} sites)")

    signoff_layout(cell, gds, work, report)
    log(f"{name}: DRC clean in {len(arrange.KINDS)} arrangements (one run); {report['lvs']}; no equal kit cell")
    report["steps"]["layout_signoff_s"] = round(time.time() - t0, 1)

    pex_net, _ = pex.extract(gds, name, list(cell.ports), out / "pex")
    report["extracted"] = str(pex_net.relative_to(out))
    views = out / "views"
    extractor = pex_net.read_text().splitlines()[0].lstrip("* ")
    corners = characterized()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:   # ours and the kit's, side by side
        ours = pool.submit(cellviews.build, pex_net, views, width, extractor, cell, work / "char", corners, sampled)
        theirs = pool.submit(kitref.compare, cell, corners, work / "kitref")
    made = ours.result()
    lef.write_lef(gds, views / f"{name}.lef", list(cell.inputs), list(cell.outputs), name)
    log(f"{name}: Liberty for {', '.join(made['libs'])}, Verilog and LEF in {views}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners) + 1) as pool:
        checked = {c: pool.submit(function.check, pex_net, made["verilog"], cell, c, work / "function" / c)
                   for c in corners}
        stated = pool.submit(cell_checks, cell, pex_net, made, work, report)
        checked = {c: f.result() for c, f in checked.items()}
        figures, sections = stated.result()
    for corner, bad in checked.items():
        report["function"][corner] = bad
        if bad:
            raise BuildError(f"{name}: extracted netlist differs from the Verilog model: {bad[:3]}")
    log(f"{name}: extracted netlist computes the model's function at {', '.join(corners)}")
    kit_figs = theirs.result()
    if kit_figs:                                    # against what the kit's cells do of the same job, at typ
        typ = triple_corners(list(made["libs"]))["typ"]
        figures.update(kitref.ratios(cell, width, sum(datasheet.kit_cell_width(n) for n in cell.kit_equivalent),
                                     liberty.read_cell(made["libs"][typ], name), kit_figs[typ]))
    datasheet.write_datasheet(cell, made["libs"], width, views / f"{name}.md", kit_figs, sections)
    files.write_text(views / "figures.yaml", "# written by ubs.build: the figures spec/release.yaml targets\n"
                     + yaml.safe_dump(figures, sort_keys=True))
    log(f"{name}: datasheet and figures in {views}")
    report["steps"]["total_s"] = round(time.time() - t0, 1)
    files.write_text(out / "report.json", json.dumps(report, indent=1, sort_keys=True))
    return report


def build_many(names, out_root, log=print, sampled=False) -> tuple:
    """Build every named cell into out_root/<cell>/ in parallel threads (each tool run waits for a free core,
    ubs.jobs). Returns ({cell: report} of those signed off, {cell: error} of those that missed)."""
    out_root = Path(out_root)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        futures = {n: pool.submit(build, n, out_root / n, log=log, sampled=sampled) for n in names}
    done = {n: f.result() for n, f in futures.items() if not f.exception()}
    return done, {n: f.exception() for n, f in futures.items() if f.exception()}


def install(cell, out):
    """Copy the regenerated views from out/ into the cell's folder (what `make` ships)."""
    for src in sorted((out / "views").iterdir()):
        shutil.copyfile(src, cell.folder / src.name)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ubs.build")
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--out-root", default=str(cells.BUILD), help="each cell goes to OUT_ROOT/<cell> (default build/)")
    ap.add_argument("--install", action="store_true", help="copy the views of each signed-off cell into cells/<cell>/")
    ap.add_argument("--sampled", action="store_true", help="CI's build: tables at the reference slew only")
    a = ap.parse_args(argv)
    if a.install and a.sampled:
        print("error: a sampled build completes its Liberty from the committed views: it cannot install them",
              file=sys.stderr)
        return 2
    try:
        kit.root()
        for name in a.cells:
            cells.load(name)
    except (kit.NoKit, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    done, failed = build_many(a.cells, a.out_root, sampled=a.sampled)
    for name, report in done.items():
        if a.install:
            install(cells.load(name), Path(a.out_root) / name)
        print(f"{name}: built and signed off in {report['steps']['total_s']} s")
    for name, err in failed.items():
        print(f"error: {name}: {err}", file=sys.stderr)
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
