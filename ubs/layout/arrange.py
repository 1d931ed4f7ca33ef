"""DRC test arrangements: a cell placed among kit cells the way a placer may place it.

Kit cells are copied from the kit's stdcell GDS (into build folders only); cells sit at their prBoundary
lower-left on the kit's 0.48 um site, rows 3.78 um tall. N = the cell as drawn, F = mirrored left-right (MY).

  alone          the cell by itself (for tests of the decks)
  between_fills  fill_1 | cell | fill_1
  row_flipped    one row, segments separated by fill_1 (fills also at the row ends):
                   N N | N F N | inv_1 N N nand2_1 | o21ai_1 N F inv_1 | a21oi_1 F N nand2_1 | dfrbp_1 N | F dfrbp_1
                 The first two segments are the cell alone (so no neighbour's overhang hides its own shortfall)
                 and give every abutment with itself (right|left, right|right, left|left); the others put both
                 of its edges, in both orientations, against kit cells and a flip-flop.
  two_rows       that row with the same row mirrored top-bottom (MX, R180 for F) above it, sharing the VDD rail,
                 and below it, sharing the VSS rail: rows share each rail in a placed block.

A panel holds several arrangements (of one cell, or of damaged copies) in one GDS, stacked apart and flattened, so
one run of the kit's deck checks them all (its start-up dominates); each arrangement's violations are attributed by
location (Panel.regions; flat, because deep mode reports a marker in the cell where it lies). Fill_1 between segments keeps every
run of kit cells (which carry no ties) within the latch-up reach (LU.a/LU.b); our cells carry their own.
"""
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from ubs import kit

Arrangement = namedtuple("Arrangement", "gds top")
Panel = namedtuple("Panel", "gds top regions")   # regions: {label: DBox (um) of that arrangement}

FILL = "sg13g2_fill_1"
SEGMENTS = (("N", "N"), ("N", "F", "N"),
            ("sg13g2_inv_1", "N", "N", "sg13g2_nand2_1"),
            ("sg13g2_o21ai_1", "N", "F", "sg13g2_inv_1"),
            ("sg13g2_a21oi_1", "F", "N", "sg13g2_nand2_1"),
            ("sg13g2_dfrbp_1", "N"),
            ("F", "sg13g2_dfrbp_1"))
KINDS = ("between_fills", "row_flipped", "two_rows")
PANEL_GAP_ROWS = 3          # empty rows between two arrangements of a panel (11 um: beyond every spacing rule)


class _Builder:
    """A new layout holding cells under test (each under a name of its own) and the kit cells they need."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self._kit = None
        self.outline = {}  # cell name -> prBoundary (um)
        self.cells = {}

    def add(self, cell_gds, top, name=None):
        """Copy `top` of cell_gds in as `name` (default top); returns the name."""
        name = name or top
        ours = db.Layout()
        ours.read(str(cell_gds))
        if not ours.has_cell(top):
            raise ValueError(f"{cell_gds}: has no cell {top!r}")
        if name not in self.cells:
            self.cells[name] = self._copy(ours.cell(top), name)
        return name

    def _copy(self, src_cell, name):
        cell = self.layout.create_cell(name)
        cell.copy_tree(src_cell)
        pr = cell.dbbox_per_layer(self.layout.layer(*kit.layers()["prBoundary"]))
        if pr.empty():
            raise ValueError(f"cell {src_cell.name} has no prBoundary {kit.layers()['prBoundary']}")
        self.outline[name] = pr
        return cell

    def cell(self, name):
        if name not in self.cells:
            if self._kit is None:
                self._kit = db.Layout()
                self._kit.read(str(kit.stdcell_gds()))
            if not self._kit.has_cell(name):
                raise ValueError(f"{kit.stdcell_gds()}: no kit cell {name}")
            self.cells[name] = self._copy(self._kit.cell(name), name)
        return self.cells[name]

    def width(self, name):
        self.cell(name)
        return self.outline[name].width()

    def place(self, parent, name, x, y, flip_x=False, flip_y=False):
        """Place name with its prBoundary at [x, x+w] x [y, y+h] (um), mirrored as asked; returns w."""
        cell = self.cell(name)
        pr = self.outline[name]
        rot = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
               (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[(flip_x, flip_y)]
        moved = db.DTrans(rot, 0, 0) * pr  # where the outline lands, to shift it onto (x, y)
        shift = db.DVector(x - moved.left, y - moved.bottom)
        parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, shift)))
        return pr.width()

    def row(self, parent, entries, y, ours, flip_y=False):
        """Place entries left to right from x=0: kit cell names, or 'N'/'F' for the cell `ours`."""
        x = 0.0
        for entry in entries:
            name = ours if entry in ("N", "F") else entry
            x += self.place(parent, name, x, y, flip_x=(entry == "F"), flip_y=flip_y)
        return x

    def entries(self, ours, segments):
        return row_entries(segments, lambda e: self.width(ours if e in ("N", "F") else e))

    def arrangement(self, kind, ours, name):
        """A new cell `name` holding arrangement `kind` of the cell `ours`."""
        parent = self.layout.create_cell(name)
        if kind == "alone":
            self.place(parent, ours, 0.0, 0.0)
        elif kind == "between_fills":
            self.row(parent, [FILL, "N", FILL], 0.0, ours)
        elif kind == "row_flipped":
            self.row(parent, self.entries(ours, SEGMENTS), 0.0, ours)
        elif kind == "two_rows":
            entries, height = self.entries(ours, SEGMENTS), kit.row_height()
            self.row(parent, entries, 0.0, ours)
            self.row(parent, entries, height, ours, flip_y=True)   # VDD rails coincide at y = height
            self.row(parent, entries, -height, ours, flip_y=True)  # VSS rails coincide at y = 0
        else:
            raise ValueError(f"unknown arrangement {kind!r} (one of {KINDS})")
        return parent

    def write(self, top_cell, out_dir):
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        gds = out_dir / f"{top_cell.name}.gds"
        tmp = out_dir / f"{top_cell.name}.tmp.gds"
        self.layout.write(str(tmp))
        tmp.replace(gds)
        return gds.resolve()


OWN_TIES = ("N", "F")     # our cells carry substrate and NWell ties under their rails (ubs.layout.frame)


def row_entries(segments=SEGMENTS, width_of=None):
    """The row as a flat list: fill_1, segment, fill_1, segment, ..., fill_1.

    With width_of (name -> um), refuses a segment whose run of kit cells (no ties of their own) between two tied
    neighbours (a fill_1 or our cell) is wider than the latch-up reach LU.b. The kit's DRC checks LU.a and LU.b
    on the panel itself; this keeps a panel from being built that only it could refuse.
    """
    entries = [FILL]
    for seg in segments:
        if width_of:
            run = 0.0
            for e in seg:
                run = 0.0 if e in OWN_TIES else run + width_of(e)
                if run > kit.rule("LU.b"):
                    raise ValueError(f"segment {seg}: kit cells without ties run {run:.2f} um, beyond the "
                                     "latch-up reach LU.b")
        entries += list(seg) + [FILL]
    return entries


def arrangement(kind, cell_gds, top, out_dir) -> Arrangement:
    """One arrangement of the cell in a GDS of its own (top cell <top>__<kind>)."""
    b = _Builder()
    b.add(cell_gds, top)
    parent = b.arrangement(kind, top, f"{top}__{kind}")
    return Arrangement(b.write(parent, out_dir), parent.name)


def panel(items, out_dir, name) -> Panel:
    """items: [(label, cell_gds, top, kind)]: each arrangement in one GDS (top cell `name`), stacked apart.
    Copies of one cell from different GDS files (damaged ones) are kept apart as <top>__<label>."""
    b = _Builder()
    top = b.layout.create_cell(name)
    regions, y = {}, 0.0
    gap = PANEL_GAP_ROWS * kit.row_height()
    for label, cell_gds, cell_top, kind in items:
        ours = b.add(cell_gds, cell_top, f"{cell_top}__{label}" if len(items) > 1 else cell_top)
        part = b.arrangement(kind, ours, f"{name}__{label}")
        box = part.dbbox()
        shift = db.DVector(0, y - box.bottom)
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(shift)))
        regions[label] = box.moved(shift)
        y = regions[label].top + gap
    top.flatten(True)   # one cell: the deck's deep mode then reports every marker where it lies in the panel
    return Panel(b.write(top, out_dir), name, regions)


def signoff_panel(cell_gds, top, out_dir) -> Panel:
    """Every arrangement of one cell in one GDS, labelled by kind."""
    return panel([(kind, cell_gds, top, kind) for kind in KINDS], out_dir, f"{top}__arrangements")


def kit_cell_gds(name, out_path) -> Path:
    """A kit cell alone in a GDS of its own (for tests and stand-ins; under build/ only)."""
    src = db.Layout()
    src.read(str(kit.stdcell_gds()))
    if not src.has_cell(name):
        raise ValueError(f"{kit.stdcell_gds()}: no kit cell {name}")
    out = db.Layout()
    out.dbu = src.dbu
    out.create_cell(name).copy_tree(src.cell(name))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_path))
    return out_path.resolve()
