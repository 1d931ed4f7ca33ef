"""Floor 4: a one-page datasheet per cell (Markdown), from its definition, Liberty files and layout width.

Area is compared with the kit cells that together do the same job (cell.yaml: kit_equivalent).
Delays and energies are read at the Liberty's middle index point; every figure comes from our own
ngspice runs on the extracted netlist, as the Liberty header says.
"""
import os
import re
from pathlib import Path

from ubs import kit
from ubs.views import liberty


def kit_cell_width(name):
    text = kit.stdcell_lef().read_text()
    m = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    if not m:
        raise ValueError(f"{kit.stdcell_lef()}: no MACRO {name}")
    return float(m.group(1))


def datasheet_text(cell, libs: dict, width_um: float) -> str:
    """libs: {corner: Liberty path}; the first corner is the one the pin table uses."""
    figs = {c: liberty.read_cell(p, cell.name) for c, p in libs.items()}
    first = next(iter(figs.values()))
    i, j = len(first["index_1"]) // 2, len(first["index_2"]) // 2
    slew, load = first["index_1"][i], first["index_2"][j]
    (out, function), = cell.outputs.items()
    h = kit.row_height()
    sites = round(width_um / kit.site_width())
    lines = [f"# {cell.name}", "", " ".join(cell.description.split()), "",
             f"Function: `{out} = {function}`. Ports: {', '.join(cell.ports)}.", "",
             f"Area: {width_um:.2f} x {h:.2f} um = {width_um * h:.2f} um2 ({sites} sites)."]
    if cell.kit_equivalent:
        kw = sum(kit_cell_width(n) for n in cell.kit_equivalent)
        lines.append(f"The kit's {' + '.join(cell.kit_equivalent)} take {kw:.2f} x {h:.2f} um = "
                     f"{kw * h:.2f} um2: this cell is {width_um / kw:.2f}x their area.")
    lines += ["", f"## Timing at input slew {slew} ns, load {load} pF (ns)", "",
              "| arc | sense | " + " | ".join(f"{c} rise / fall" for c in figs) + " |",
              "|---|---|" + "---|" * len(figs)]
    for pin in cell.inputs:
        cols = [f"{f['arcs'][pin]['cell_rise'][i][j]:.4f} / {f['arcs'][pin]['cell_fall'][i][j]:.4f}"
                for f in figs.values()]
        lines.append(f"| {pin} -> {out} | {first['arcs'][pin]['timing_sense']} | " + " | ".join(cols) + " |")
    lines += ["", "## Pins and power", "",
              "| corner | " + " | ".join(f"C({p}) fF" for p in cell.inputs) + " | leakage pW | "
              "internal energy per output edge, rise / fall fJ (worst arc) |",
              "|---|" + "---|" * (len(cell.inputs) + 2)]
    for corner, f in figs.items():
        caps = [f"{f['pins'][p]['capacitance'] * 1e3:.2f}" for p in cell.inputs]
        e_rise = max(f["arcs"][p]["rise_power"][i][j] for p in cell.inputs) * 1e3
        e_fall = max(f["arcs"][p]["fall_power"][i][j] for p in cell.inputs) * 1e3
        lines.append(f"| {corner} | " + " | ".join(caps) + f" | {f['cell_leakage_power']:.1f} | "
                     f"{e_rise:.2f} / {e_fall:.2f} |")
    lines += ["", "Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner "
              "(ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md)."]
    return "\n".join(lines) + "\n"


def write_datasheet(cell, libs: dict, width_um: float, path) -> Path:
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(datasheet_text(cell, libs, width_um))
    os.replace(tmp, path)
    return path
