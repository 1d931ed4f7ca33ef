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


# What a bar grown across a gap must stay clear of, so that only the spacing under test changes: GatPoly and Activ
# keep Gat.d from each other (a bar must not make or touch a transistor), and an Activ bar keeps to one side of pSD
# (it must not turn a P+ tie into N+ Activ). Values come from the kit's rule table.
CLEAR_OF = {"Activ": (("GatPoly", "Gat.d"),), "GatPoly": (("Activ", "Gat.d"),), "Metal1": ()}
ONE_SIDE_OF = {"Activ": ("pSD", "NWell"), "GatPoly": (), "Metal1": ()}


def _bar(pair, step):
    """The bar that grows the lower (or left) shape of a facing edge pair by `step` across their common span, or
    None where the edges do not face each other over a common span (a corner-to-corner gap)."""
    e1, e2 = pair.first, pair.second
    if e1.dx() == 0 and e2.dx() == 0:       # facing vertical edges: grow the left shape to the right
        lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
        hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
        x = min(e1.p1.x, e2.p1.x)
        return db.Box(x, lo, x + step, hi) if hi > lo else None
    if e1.dy() == 0 and e2.dy() == 0:       # facing horizontal edges: grow the lower shape upwards
        lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
        hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
        y = min(e1.p1.y, e2.p1.y)
        return db.Box(lo, y, hi, y + step) if hi > lo else None
    return None


def _clean(ly, cell, layer, bar) -> bool:
    """The bar keeps clear of the layers it must not approach and lies wholly inside or outside each implant."""
    for other, rule in CLEAR_OF[layer]:
        near = db.Region(bar).sized(int(round(kit.rule(rule) / ly.dbu)))
        if not (db.Region(cell.begin_shapes_rec(ly.layer(*kit.layers()[other]))) & near).is_empty():
            return False
    for implant in ONE_SIDE_OF[layer]:
        region = db.Region(cell.begin_shapes_rec(ly.layer(*kit.layers()[implant])))
        inside = db.Region(bar) - region
        if not (inside.is_empty() or (db.Region(bar) & region).is_empty()):
            return False
    return True


def narrow_spacing(gds, top, layer, to, out, search=1.0):
    """Close the narrowest gap on `layer` (within `search` um above `to`) between edges that face each other, and
    whose closing bar changes nothing else (CLEAR_OF, ONE_SIDE_OF), until it is `to` um wide (a bar grown across
    it from one side). Returns the path, or None when that gap already is `to` wide."""
    pairs = gaps_below(gds, top, layer, to + search)
    ly, cell = _open(gds, top)
    target = int(round(to / ly.dbu))
    for pair in pairs:
        step = pair.distance() - target
        if step < 0:
            raise ValueError(f"{gds}: its narrowest {layer} gap is already under {to} um")
        bar = _bar(pair, max(step, 1))
        if bar is None or not _clean(ly, cell, layer, bar):
            continue
        if step == 0:
            return None
        cell.shapes(ly.layer(*kit.layers()[layer])).insert(_bar(pair, step))
        return _write(ly, out)
    raise ValueError(f"{gds}: no {layer} gap under {to + search} um that a bar can close cleanly")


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
