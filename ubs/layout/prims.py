"""Floor 2: layout primitives in gdstk. Each is sized from the kit's rule table (ubs.kit); none holds a rule number.

Coordinates are um, snapped to the kit's drawing grid. A primitive draws into a CellDraw and returns the
Metal1 box it leaves for wiring, so recipes know topology and primitives know geometry.
"""
from dataclasses import dataclass

import gdstk

from ubs import kit


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx0, dy0=None, dx1=None, dy1=None):
        dy0 = dx0 if dy0 is None else dy0
        dx1 = dx0 if dx1 is None else dx1
        dy1 = dy0 if dy1 is None else dy1
        return Box(self.x0 - dx0, self.y0 - dy0, self.x1 + dx1, self.y1 + dy1)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class CellDraw:
    """A gdstk cell plus the kit's layers and grid."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.layers = kit.layers()
        self.grid = kit.grid()
        self.r = kit.rules()

    def snap(self, v):
        return round(round(v / self.grid) * self.grid, 6)

    def box(self, layer, b: Box):
        lay, dt = self.layers[layer]
        x0, y0, x1, y1 = (self.snap(v) for v in (b.x0, b.y0, b.x1, b.y1))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {b}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return Box(x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        lay, dt = self.layers[layer]
        self.cell.add(gdstk.Label(text, (self.snap(x), self.snap(y)), layer=lay, texttype=dt))

    def pin(self, net, b: Box):
        """A Metal1 pin: drawing, pin shape and the label LVS reads (8/25 over 8/0)."""
        self.box("Metal1", b)
        self.box("Metal1.pin", b)
        self.label("Metal1.text", net, b.cx, b.cy)


def contact(d: CellDraw, x0, y0):
    """One Cont square with its lower-left corner at (x0, y0)."""
    a = d.r["Cnt.a"]
    return d.box("Cont", Box(x0, y0, x0 + a, y0 + a))


def diff_contacts(d: CellDraw, x0, y0, y1, align="bottom"):
    """A column of diffusion contacts at x0, as many as fit in [y0, y1] at the Cont pitch,
    packed against the bottom or the top of that span.

    Returns the box spanning them; the recipe covers it with a Metal1 wire (see wire())."""
    a, pitch = d.r["Cnt.a"], d.r["Cnt.a"] + d.r["Cnt.b"]
    n = max(1, int((y1 - y0 - a) / pitch + 1e-9) + 1)
    first = y0 if align == "bottom" else y1 - (n - 1) * pitch - a
    for i in range(n):
        contact(d, x0, first + i * pitch)
    return Box(x0, first, x0 + a, first + (n - 1) * pitch + a)


def wire(d: CellDraw, b: Box):
    """A Metal1 wire. Over a contact it must leave an endcap (M1.c1) on both ends along x or along y:
    a contact corner with no endcap on either side fails M1.c1."""
    return d.box("Metal1", b)


def finger(d: CellDraw, xc, actives, below=0.0, above=0.0):
    """A MOS finger: a vertical GatPoly gate of the minimum channel length centred on xc, crossing the
    given Activ strips (an NMOS and a PMOS finger share one) with the Gat.c end cap beyond the outermost.
    below/above lengthen it further (to reach a pad or a run beyond the end caps)."""
    half = d.r["Gat.a"] / 2
    y0 = min(a.y0 for a in actives) - d.r["Gat.c"] - below
    y1 = max(a.y1 for a in actives) + d.r["Gat.c"] + above
    return d.box("GatPoly", Box(xc - half, y0, xc + half, y1))


def poly_contact(d: CellDraw, x0, y0):
    """Cont with its lower-left corner at (x0, y0) on a GatPoly pad that encloses it by Cnt.d.

    Returns (contact, pad); the recipe joins the pad to its gate and covers the contact with Metal1."""
    c = contact(d, x0, y0)
    return c, d.box("GatPoly", c.grow(d.r["Cnt.d"]))


def active(d: CellDraw, b: Box):
    return d.box("Activ", b)


def well_tie(d: CellDraw, x0, x1, yc, kind, pitch):
    """A substrate ('p') or NWell ('n') tie along a rail: an Activ strip from x0 to x1 centred on yc, one
    contact centred in each `pitch` (the site, so abutting cells keep their contacts apart), under Metal1.

    A p-tie is P+: its pSD encloses the Activ by pSD.c1 and each contact by Cnt.g2. An n-tie is N+
    (outside pSD); the NWell around it is the caller's (NW.e)."""
    a, enc = d.r["Cnt.a"], d.r["Cnt.c"]
    act = active(d, Box(x0, yc - a / 2 - enc, x1, yc + a / 2 + enc))
    for i in range(int(round((x1 - x0) / pitch))):
        contact(d, x0 + (i + 0.5) * pitch - a / 2, yc - a / 2)
    if kind == "p":
        grow = max(d.r["pSD.c1"], a / 2 + d.r["Cnt.g2"] - act.h / 2)
        d.box("pSD", act.grow(grow))
    return act
