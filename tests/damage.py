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


def under() -> float:
    """How far under its rule a damaged spacing is drawn: one step of the kit's drawing grid (5 nm)."""
    return kit.grid()


def gaps_below(gds, top, layer, limit):
    """Edge pairs of `layer` (dbu 1 nm) closer than `limit` um, closest first."""
    ly, cell = _open(gds, top)
    region = db.Region(cell.begin_shapes_rec(ly.layer(*kit.layers()[layer])))
    found = list(region.space_check(int(round(limit / ly.dbu))).each())
    return sorted(found, key=lambda p: (p.distance(), p.bbox().left, p.bbox().bottom))


def narrow_spacing(gds, top, layer, to, out, search=1.0):
    """Close the narrowest gap on `layer` (within `search` um above `to`) until it is `to` um wide
    (a bar grown across it from one side). Returns the path, or None when that gap already is `to` wide."""
    pairs = gaps_below(gds, top, layer, to + search)
    if not pairs:
        raise ValueError(f"{gds}: no {layer} gap under {to + search} um")
    ly, cell = _open(gds, top)
    pair = pairs[0]
    step = pair.distance() - int(round(to / ly.dbu))
    if step == 0:
        return None
    if step < 0:
        raise ValueError(f"{gds}: its narrowest {layer} gap is already under {to} um")
    e1, e2 = pair.first, pair.second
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
