"""Floor 4: the LEF abstract of a cell, read from its GDS, and a check that LEF pins sit on the GDS's metal.

A pin is found from its Metal1 pin shapes (8/2) and named by the Metal1 text (8/25) lying on them. Its PORT holds
those shapes plus the Metal1 (8/0) they sit on (as the kit's LEF does), so the router sees all of the pin's metal.
Every other Metal1 shape, and any Via1/Metal2, goes into OBS. Antenna areas (gate area per input, diffusion
area per signal pin: an output's drains, a pass input's sources and drains) are traced from the pin's Metal1 through Cont to GatPoly/Activ; wiring on Metal2 is not traced.
"""
from pathlib import Path

import klayout.db as db

from ubs import files, kit

OBS_LAYERS = ("Metal1", "Via1", "Metal2")


def _read(gds, cell_name=None):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise ValueError(f"{gds} has no cell {cell_name}")
    return layout, cell


def _region(layout, cell, name):
    layer, datatype = kit.layers()[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _labels(layout, cell, name):
    """[(text, Point)] of the text layer `name`, sorted."""
    layer, datatype = kit.layers()[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    texts = db.Texts(cell.begin_shapes_rec(index))
    return sorted((t.string, db.Point(t.x, t.y)) for t in texts.each())


def _nets_on(polygon, labels):
    return {text for text, point in labels if polygon.inside(point)}


def _rects(region):
    """Region as sorted, non-overlapping rectangles (dbu boxes)."""
    boxes = []
    for poly in region.merged().decompose_convex_to_region(db.Polygon.PO_any).each():
        if not poly.is_box():
            raise ValueError(f"non-rectangular shape {poly} in a LEF view")
        boxes.append(poly.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def pin_regions(gds, cell_name=None):
    """{net: Region} of each labelled pin: its 8/2 shapes plus the Metal1 they sit on."""
    layout, cell = _read(gds, cell_name)
    metal = _region(layout, cell, "Metal1")
    labels = _labels(layout, cell, "Metal1.text")
    pins = {}
    for shape in _region(layout, cell, "Metal1.pin").each():
        nets = _nets_on(shape, labels)
        if not nets:  # an unlabelled pin shape takes the net of the Metal1 it sits on
            under = metal.interacting(db.Region(shape))
            nets = set().union(*(_nets_on(p, labels) for p in under.each())) if not under.is_empty() else set()
        if len(nets) != 1:
            raise ValueError(f"pin shape {shape} of {cell.name} carries labels {sorted(nets) or 'none'}")
        net = nets.pop()
        pins.setdefault(net, db.Region()).insert(shape)
    return {net: (shapes + metal.interacting(shapes)).merged() for net, shapes in pins.items()}


def antenna_areas(gds, cell_name=None) -> dict:
    """{net: (gate area, diffusion area)} in um2 for each pin, traced Metal1 -> Cont -> GatPoly / Activ."""
    layout, cell = _read(gds, cell_name)
    cont, poly, active = (_region(layout, cell, name) for name in ("Cont", "GatPoly", "Activ"))
    source_drain = active - poly
    um2 = layout.dbu ** 2
    out = {}
    for net, metal in pin_regions(gds, cell.name).items():
        contacts = cont.interacting(metal)
        gate = poly.interacting(contacts) & active
        out[net] = (gate.area() * um2, source_drain.interacting(contacts).area() * um2)
    return out


def _area(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def _um(value, dbu):
    text = f"{value * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _rect_lines(region, dbu, indent):
    return [f"{indent}RECT {_um(b.left, dbu)} {_um(b.bottom, dbu)} {_um(b.right, dbu)} {_um(b.top, dbu)} ;"
            for b in _rects(region)]


def lef_text(gds, inputs, outputs, cell_name=None, power="VDD", ground="VSS"):
    """LEF text of one cell. inputs/outputs name the signal pins in the order they are written."""
    layout, cell = _read(gds, cell_name)
    dbu = layout.dbu
    name = cell.name
    boundary = _region(layout, cell, "prBoundary").bbox()
    if boundary.empty() or (boundary.left, boundary.bottom) != (0, 0):
        raise ValueError(f"{name}: prBoundary {boundary} must start at 0 0")
    pins = pin_regions(gds, name)
    antenna = antenna_areas(gds, name)
    wanted = list(inputs) + list(outputs) + [power, ground]
    if set(pins) != set(wanted):
        raise ValueError(f"{name}: GDS pins {sorted(pins)} differ from the pins asked for {sorted(wanted)}")
    kind = {**{p: ("INPUT", "SIGNAL") for p in inputs}, **{p: ("OUTPUT", "SIGNAL") for p in outputs},
            power: ("INOUT", "POWER"), ground: ("INOUT", "GROUND")}
    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_um(boundary.width(), dbu)} BY {_um(boundary.height(), dbu)} ;",
             "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pin in wanted:
        direction, use = kind[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        gate, diffusion = antenna[pin]
        if use == "SIGNAL" and diffusion:       # an output's drains, or a pass input's sources and drains
            lines.append(f"    ANTENNADIFFAREA {_area(diffusion)} LAYER Metal1 ;")
        if direction == "INPUT" and gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_area(gate)} LAYER Metal1 ;"]
        lines += ["    PORT", "      LAYER Metal1 ;", *_rect_lines(pins[pin], dbu, "        "), "    END",
                  f"  END {pin}"]
    all_pins = db.Region()
    for region in pins.values():
        all_pins += region
    obs = []
    for layer in OBS_LAYERS:
        region = _region(layout, cell, layer)
        if layer == "Metal1":
            region = region.not_interacting(all_pins)
        if not region.is_empty():
            obs += [f"    LAYER {layer} ;", *_rect_lines(region, dbu, "      ")]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, lef, inputs, outputs, cell_name=None, power="VDD", ground="VSS") -> Path:
    """Write the LEF of the cell in `gds` to `lef` (through a temporary name); returns the path."""
    return files.write_text(lef, lef_text(gds, inputs, outputs, cell_name, power, ground))


def read_lef_pins(lef):
    """{macro: {"size": (w, h), "pins": {pin: [(layer, x1, y1, x2, y2)]}}} from a LEF file (um)."""
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in Path(lef).read_text().splitlines():
        words = raw.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros.setdefault(words[1], {"size": None, "pins": {}})
        elif macro is None:
            continue
        elif key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = words[1]
            macro["pins"].setdefault(pin, [])
        elif key == "OBS":
            in_obs = True
        elif key == "END" and len(words) == 1:
            in_obs = False
        elif key == "END" and words[1:] and words[1] == pin:
            pin = None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin and not in_obs:
            macro["pins"][pin].append((layer, *map(float, words[1:5])))
    return macros


def check_pins(lef, gds, cell_name=None) -> list:
    """Problems (empty when sound): every LEF pin rectangle must lie on one GDS metal shape carrying that
    pin's label (and only it), every GDS label must be a LEF pin, and SIZE must match prBoundary."""
    layout, cell = _read(gds, cell_name)
    dbu = layout.dbu
    macro = read_lef_pins(lef).get(cell.name)
    if macro is None:
        return [f"{lef} has no MACRO {cell.name}"]
    problems = []
    boundary = _region(layout, cell, "prBoundary").bbox()
    size = (round(boundary.width() * dbu, 4), round(boundary.height() * dbu, 4))
    if macro["size"] != size:
        problems.append(f"SIZE {macro['size']} differs from prBoundary {size}")
    shapes, gds_nets = {}, set()
    for pin, rects in sorted(macro["pins"].items()):
        if not rects:
            problems.append(f"pin {pin} has no rectangle")
        for layer, x1, y1, x2, y2 in rects:
            if layer not in shapes:
                metal = _region(layout, cell, layer)
                labels = _labels(layout, cell, f"{layer}.text")
                shapes[layer] = [(p, _nets_on(p, labels)) for p in metal.each()]
                gds_nets |= {text for text, _ in labels}
            box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
            homes = [nets for poly, nets in shapes[layer] if (db.Region(box) - db.Region(poly)).is_empty()]
            if not homes:
                problems.append(f"pin {pin} rect {x1} {y1} {x2} {y2} is not on one {layer} shape")
            elif homes[0] != {pin}:
                problems.append(f"pin {pin} rect {x1} {y1} {x2} {y2} is on {layer} labelled {sorted(homes[0]) or 'nothing'}")
    if "Metal1" not in shapes:
        gds_nets |= {text for text, _ in _labels(layout, cell, "Metal1.text")}
    for net in sorted(gds_nets - set(macro["pins"])):
        problems.append(f"GDS label {net} has no LEF pin")
    return problems
