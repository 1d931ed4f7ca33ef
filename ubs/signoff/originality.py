"""Originality: is our cell a copy of a kit standard cell?

Activ, GatPoly and Metal1 of our cell are XORed with those of every cell in the kit's stdcell GDS,
both aligned at their prBoundary lower-left corner; ours is also tried mirrored left-right.
A kit cell whose XOR is empty on all three layers is a copy. Our cells must give an empty list.
"""
import klayout.db as db

from ubs import kit
from ubs.signoff import SignoffError, check_layout

LAYERS = ("Activ", "GatPoly", "Metal1")


def _shapes(layout: db.Layout, cell: db.Cell) -> dict:
    """Layer name -> merged Region in 1 nm units, prBoundary lower-left at the origin; plus 'width'."""
    lay = kit.layers()
    box = cell.bbox_per_layer(layout.layer(*lay["prBoundary"]))
    if box.empty():
        raise SignoffError(f"cell {cell.name} has no prBoundary {lay['prBoundary']}")
    to_nm = db.ICplxTrans(layout.dbu / 0.001) * db.ICplxTrans(-box.left, -box.bottom)
    out = {"width": round(box.width() * layout.dbu / 0.001)}
    for name in LAYERS:
        out[name] = db.Region(cell.begin_shapes_rec(layout.layer(*lay[name]))).transformed(to_nm).merged()
    return out


def equal_kit_cells(gds, top: str) -> list:
    """Kit stdcells whose Activ, GatPoly and Metal1 equal ours (as drawn or mirrored left-right)."""
    gds = check_layout(gds, top)
    ours_layout = db.Layout()
    ours_layout.read(str(gds))
    ours = _shapes(ours_layout, ours_layout.cell(top))
    mirror = db.Trans(db.Trans.M90, ours["width"], 0)  # x -> width - x: left-right, same outline
    flipped = {name: ours[name].transformed(mirror) for name in LAYERS}
    kit_layout = db.Layout()
    kit_layout.read(str(kit.stdcell_gds()))
    equal = []
    for cell in kit_layout.top_cells():
        theirs = _shapes(kit_layout, cell)
        for version in (ours, flipped):
            if all((version[name] ^ theirs[name]).is_empty() for name in LAYERS):
                equal.append(cell.name)
                break
    return sorted(equal)
