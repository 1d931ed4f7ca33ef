"""Floor 4: a one-page datasheet per cell (Markdown), from its definition, Liberty files and layout width.

Area is compared with the kit cells that together do the same job (cell.yaml: kit_equivalent_netlist).
Delays and energies are read at the Liberty's middle index point; every figure comes from our own
ngspice runs on the extracted netlist, as the Liberty header says. Given the kit composite's figures
(ubs.char.kitref: those kit cells extracted and characterized on the same bench), a table per corner
sets ours against theirs.
"""
from pathlib import Path

from ubs import files, kit
from ubs.char import kitref
from ubs.views import lef, liberty


def kit_cell_width(name):
    macro = lef.read_lef_pins(kit.stdcell_lef()).get(name)
    if not macro or not macro["size"]:
        raise ValueError(f"{kit.stdcell_lef()}: no MACRO {name} with a SIZE")
    return macro["size"][0]


def vs(ours, theirs, fmt):
    return f"{ours:{fmt}} / {theirs:{fmt}} ({ours / theirs:.2f})"


def comparison(cell, figs, kit_figs) -> list:
    """Lines of the per-corner tables: ours / kit (ratio) at the reference point."""
    (out, _), = cell.outputs.items()
    lines = ["", "## Against the kit's own cells on the same bench", "",
             f"The kit cells above wired as `{'; '.join(cell.kit_equivalent_netlist)}` (VDD, VSS to the rails), "
             "each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the "
             "same engine at the same point under the worst side state per edge. Each entry: ours / kit "
             "(ratio); below 1, ours is faster or lower."]
    for corner, kf in kit_figs.items():
        ours = kitref.reference_figures(figs[corner])
        lines += ["", f"| {corner} | rise | fall |", "|---|---|---|"]
        for pin in cell.inputs:
            o, k = ours["arcs"][pin], kf["arcs"][pin]
            lines.append(f"| {pin} -> {out} delay, ns | {vs(o['cell_rise'], k['cell_rise'], '.4f')} | "
                         f"{vs(o['cell_fall'], k['cell_fall'], '.4f')} |")
        e = {who: [max(f["arcs"][p][f"{edge}_power"] for p in cell.inputs) * 1e3 for edge in ("rise", "fall")]
             for who, f in (("ours", ours), ("kit", kf))}
        lines.append(f"| internal energy, fJ (worst arc) | {vs(e['ours'][0], e['kit'][0], '.2f')} | "
                     f"{vs(e['ours'][1], e['kit'][1], '.2f')} |")
        lines.append(f"| leakage, pW (mean over input states) | "
                     f"{vs(ours['cell_leakage_power'], kf['cell_leakage_power'], '.1f')} | |")
    return lines


def datasheet_text(cell, libs: dict, width_um: float, kit_figs=None) -> str:
    """libs: {corner: Liberty path}; the first corner is the one the pin table uses.
    kit_figs: {corner: figures} of the kit composite (ubs.char.kitref.compare), or None."""
    figs = {c: liberty.read_cell(p, cell.name) for c, p in libs.items()}
    first = next(iter(figs.values()))
    i, j = liberty.reference_index(first)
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
    if kit_figs:
        lines += comparison(cell, figs, kit_figs)
    lines += ["", "Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner "
              "(ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).",
              "", f"Pictures: `make doc` draws the layout ({cell.name}_layout.png) and delay versus load per corner "
              f"({cell.name}__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell."]
    return "\n".join(lines) + "\n"


def write_datasheet(cell, libs: dict, width_um: float, path, kit_figs=None) -> Path:
    return files.write_text(path, datasheet_text(cell, libs, width_um, kit_figs))
