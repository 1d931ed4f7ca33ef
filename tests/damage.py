"""Damaged copies of a cell's GDS, for the checks that must catch them. Each writes a new GDS."""
from pathlib import Path

import klayout.db as db

from ubs import kit


def _open(gds, top):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def _write(ly, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def pairs_at(gds, top, layer, distance):
    """Edge pairs of `layer` spaced exactly `distance` um apart (space check just above it)."""
    ly, cell = _open(gds, top)
    region = db.Region(cell.begin_shapes_rec(ly.layer(*kit.layers()[layer])))
    grid = kit.grid()
    found = region.space_check(int(round((distance + grid) / ly.dbu)))
    return [p for p in found.each() if abs(p.distance() * ly.dbu - distance) < grid / 2], ly.dbu


def narrow_spacing(gds, top, layer, distance, by, out):
    """Close the first gap of exactly `distance` um on `layer` by `by` um (a bar grown across it)."""
    pairs, dbu = pairs_at(gds, top, layer, distance)
    if not pairs:
        raise ValueError(f"{gds}: no {layer} gap of exactly {distance} um")
    ly, cell = _open(gds, top)
    e1, e2 = pairs[0].first, pairs[0].second
    step = int(round(by / dbu))
    if e1.dx() == 0:      # facing vertical edges: grow the left shape to the right over their common span
        x = min(e1.p1.x, e2.p1.x)
        lo, hi = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y)), min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        bar = db.Box(x, lo, x + step, hi)
    else:                 # facing horizontal edges: grow the lower shape upwards
        y = min(e1.p1.y, e2.p1.y)
        lo, hi = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x)), min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        bar = db.Box(lo, y, hi, y + step)
    cell.shapes(ly.layer(*kit.layers()[layer])).insert(bar)
    return _write(ly, out)


def remove_in(gds, top, layer, box_um, out):
    """Delete every `layer` shape of the top cell inside box_um (x0, y0, x1, y1)."""
    ly, cell = _open(gds, top)
    probe = db.DBox(*box_um).to_itype(ly.dbu)
    shapes = cell.shapes(ly.layer(*kit.layers()[layer]))
    gone = [s for s in shapes.each() if probe.contains(s.bbox().p1) and probe.contains(s.bbox().p2)]
    if not gone:
        raise ValueError(f"{gds}: no {layer} shape inside {box_um}")
    for s in gone:
        shapes.erase(s)
    return _write(ly, out)


def cut(gds, top, layer, box_um, out):
    """Cut a window box_um (x0, y0, x1, y1) out of `layer` in the top cell."""
    ly, cell = _open(gds, top)
    li = ly.layer(*kit.layers()[layer])
    region = db.Region(cell.shapes(li)) - db.Region(db.DBox(*box_um).to_itype(ly.dbu))
    cell.shapes(li).clear()
    cell.shapes(li).insert(region)
    return _write(ly, out)


def swap_labels(gds, top, a, b, out):
    """Exchange the Metal1 labels (8/25) of pins a and b."""
    ly, cell = _open(gds, top)
    for s in cell.shapes(ly.layer(*kit.layers()["Metal1.text"])).each():
        if s.text_string in (a, b):
            t = s.text.dup()
            t.string = b if s.text_string == a else a
            s.text = t
    return _write(ly, out)
