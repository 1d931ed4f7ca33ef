"""DRC test arrangements: a cell placed among kit cells the way a placer may place it.

Each function writes a new GDS (build folders only: it holds kit cells) and returns
Arrangement(gds, top). Kit cells are copied from the kit's stdcell GDS; cells sit at their
prBoundary lower-left on the kit's 0.48 um site, rows 3.78 um tall.

  between_fills  fill_1 | cell | fill_1
  row_flipped    one row, segments separated by fill_1 (fills also at the row ends):
                   inv_1 N N nand2_1 | o21ai_1 N F inv_1 | a21oi_1 F N nand2_1 | dfrbp_1 N | F dfrbp_1
                 N = the cell as drawn, F = mirrored left-right (MY). The segments give every
                 abutment of the cell with itself (right|left, right|right, left|left) and put both
                 of its edges, in both orientations, against kit cells and a flip-flop.
  two_rows       that row with the same row mirrored top-bottom (MX, R180 for F) above it, sharing
                 the VDD rail, and below it, sharing the VSS rail: rows share each rail in a placed block.
Kit cells carry substrate and well ties under their rails; fill_1 between segments keeps every
segment well within the latch-up reach (LU.a/LU.b).
"""
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from ubs import kit

Arrangement = namedtuple("Arrangement", "gds top")

FILL = "sg13g2_fill_1"
SEGMENTS = (("sg13g2_inv_1", "N", "N", "sg13g2_nand2_1"),
            ("sg13g2_o21ai_1", "N", "F", "sg13g2_inv_1"),
            ("sg13g2_a21oi_1", "F", "N", "sg13g2_nand2_1"),
            ("sg13g2_dfrbp_1", "N"),
            ("F", "sg13g2_dfrbp_1"))


class _Builder:
    """A new layout holding the cell under test and the kit cells it needs."""

    def __init__(self, cell_gds, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.kit_layout = db.Layout()
        self.kit_layout.read(str(kit.stdcell_gds()))
        ours = db.Layout()
        ours.read(str(cell_gds))
        if not ours.has_cell(top):
            raise ValueError(f"{cell_gds}: has no cell {top!r}")
        self.top = top
        self.outline = {}  # cell name -> prBoundary (um)
        # the cell under test is copied first; a kit cell of the same name (a kit cell used as a
        # stand-in for ours) is then that very cell
        self.cells = {top: self._copy(ours, ours.cell(top))}

    def _copy(self, src_layout, src_cell):
        cell = self.layout.create_cell(src_cell.name)
        cell.copy_tree(src_cell)
        pr = cell.dbbox_per_layer(self.layout.layer(*kit.layers()["prBoundary"]))
        if pr.empty():
            raise ValueError(f"cell {src_cell.name} has no prBoundary {kit.layers()['prBoundary']}")
        self.outline[cell.name] = pr
        return cell

    def cell(self, name):
        if name not in self.cells:
            if not self.kit_layout.has_cell(name):
                raise ValueError(f"{kit.stdcell_gds()}: no kit cell {name}")
            self.cells[name] = self._copy(self.kit_layout, self.kit_layout.cell(name))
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

    def row(self, parent, entries, y, flip_y=False):
        """Place entries left to right from x=0: kit cell names, or 'N'/'F' for the cell under test."""
        x = 0.0
        for entry in entries:
            name = self.top if entry in ("N", "F") else entry
            x += self.place(parent, name, x, y, flip_x=(entry == "F"), flip_y=flip_y)
        return x

    def write(self, top_cell, out_dir):
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        gds = out_dir / f"{top_cell.name}.gds"
        self.layout.write(str(gds))
        return Arrangement(gds.resolve(), top_cell.name)


def row_entries(segments=SEGMENTS, width_of=None):
    """The row as a flat list: fill_1, segment, fill_1, segment, ..., fill_1.

    With width_of (name -> um), refuses a segment wider than the latch-up reach LU.b.
    """
    entries = [FILL]
    for seg in segments:
        if width_of:
            span = sum(width_of(e) for e in seg)
            if span > kit.rule("LU.b"):
                raise ValueError(f"segment {seg} is {span:.2f} um, beyond the latch-up reach LU.b")
        entries += list(seg) + [FILL]
    return entries


def _entries(b, segments):
    return row_entries(segments, lambda e: b.width(b.top if e in ("N", "F") else e))


def between_fills(cell_gds, top, out_dir) -> Arrangement:
    b = _Builder(cell_gds, top)
    parent = b.layout.create_cell(f"{top}__between_fills")
    b.row(parent, [FILL, "N", FILL], 0.0)
    return b.write(parent, out_dir)


def row_flipped(cell_gds, top, out_dir, segments=SEGMENTS) -> Arrangement:
    b = _Builder(cell_gds, top)
    parent = b.layout.create_cell(f"{top}__row_flipped")
    b.row(parent, _entries(b, segments), 0.0)
    return b.write(parent, out_dir)


def two_rows(cell_gds, top, out_dir, segments=SEGMENTS) -> Arrangement:
    """The row, with mirrored copies above it (sharing its VDD rail) and below it (sharing its VSS rail)."""
    b = _Builder(cell_gds, top)
    parent = b.layout.create_cell(f"{top}__two_rows")
    entries = _entries(b, segments)
    height = kit.row_height()
    b.row(parent, entries, 0.0)
    b.row(parent, entries, height, flip_y=True)   # VDD rails coincide at y = height
    b.row(parent, entries, -height, flip_y=True)  # VSS rails coincide at y = 0
    return b.write(parent, out_dir)


def all_arrangements(cell_gds, top, out_dir) -> list:
    return [f(cell_gds, top, out_dir) for f in (between_fills, row_flipped, two_rows)]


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
