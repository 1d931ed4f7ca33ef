"""Floor 4: a one-page datasheet per cell (Markdown), from its definition, Liberty files and layout width.

Area is compared with the kit cells that together do the same job (cell.yaml: kit_equivalent_netlist).
Delays and energies are read at the Liberty's middle index point; every figure comes from our own
ngspice runs on the extracted netlist, as the Liberty header says. Given the kit composite's figures
(ubs.char.kitref: those kit cells extracted and characterized on the same bench), a table per corner
sets ours against theirs.
"""
from pathlib import Path

from ubs import files, kit
from ubs.char import kitref, spread
from ubs.views import lef, liberty


def kit_cell_width(name):
    macro = lef.read_lef_pins(kit.stdcell_lef()).get(name)
    if not macro or not macro["size"]:
        raise ValueError(f"{kit.stdcell_lef()}: no MACRO {name} with a SIZE")
    return macro["size"][0]


def vs(ours, theirs, fmt):
    return f"{ours:{fmt}} / {theirs:{fmt}} ({ours / theirs:.2f})"


def arc_pairs(lib_cell, cell):
    """(output, pin) of every timing arc, in the cell's output and input order."""
    return [(o, p) for o in cell.outputs for p in cell.inputs if p in lib_cell["arcs"].get(o, {})]


def worst_energy(figs_arcs, edge) -> float:
    """The largest internal energy (fJ) of an output edge over the arcs that carry one."""
    return max(a[f"{edge}_power"] for by_pin in figs_arcs.values() for a in by_pin.values() if f"{edge}_power" in a) * 1e3


def comparison(cell, figs, kit_figs) -> list:
    """Lines of the per-corner tables: ours / kit (ratio) at the reference point."""
    lines = ["", "## Against the kit's own cells on the same bench", "",
             f"The kit cells above wired as `{'; '.join(cell.kit_equivalent_netlist)}` (VDD, VSS to the rails), "
             "each extracted by Magic as this cell is and abutted (no wiring between them), characterized by the "
             "same engine at the same point under the worst side state per edge, their pins driven as ours are. "
             "Each entry: ours / kit (ratio); below 1, ours is faster or lower."]
    for corner, kf in kit_figs.items():
        ours = kitref.reference_figures(figs[corner])
        lines += ["", f"| {corner} | rise | fall |", "|---|---|---|"]
        for out, pin in arc_pairs(figs[corner], cell):
            o, k = ours["arcs"][out][pin], kf["arcs"][out][pin]
            lines.append(f"| {pin} -> {out} delay, ns | {vs(o['cell_rise'], k['cell_rise'], '.4f')} | "
                         f"{vs(o['cell_fall'], k['cell_fall'], '.4f')} |")
        e = {who: [worst_energy(f["arcs"], edge) for edge in ("rise", "fall")] for who, f in (("ours", ours), ("kit", kf))}
        lines.append(f"| internal energy, fJ (worst arc) | {vs(e['ours'][0], e['kit'][0], '.2f')} | "
                     f"{vs(e['ours'][1], e['kit'][1], '.2f')} |")
        lines.append(f"| leakage, pW (mean over input states) | "
                     f"{vs(ours['cell_leakage_power'], kf['cell_leakage_power'], '.1f')} | |")
        lines.append("| input capacitance, fF | " + ", ".join(
            f"{p} {vs(figs[corner]['pins'][p]['capacitance'] * 1e3, kf['pin_cap'][p] * 1e3, '.2f')}" for p in cell.inputs)
            + " | |")
    return lines


def datasheet_text(cell, libs: dict, width_um: float, kit_figs=None, sections=()) -> str:
    """libs: {corner: Liberty path}; the first corner is the one the pin table uses.
    kit_figs: {corner: figures} of the kit composite (ubs.char.kitref.compare), or None.
    sections: further (title, lines) the cell's checks state (swing, glitch, pass share, ...)."""
    figs = {c: liberty.read_cell(p, cell.name) for c, p in libs.items()}
    first = next(iter(figs.values()))
    i, j = liberty.reference_index(first)
    slew, load = first["index_1"][i], first["index_2"][j]
    h = kit.row_height()
    sites = round(width_um / kit.site_width())
    lines = [f"# {cell.name}", "", " ".join(cell.description.split()), "",
             "Function: " + ", ".join(f"`{o} = {f}`" for o, f in cell.outputs.items()) + f". Ports: {', '.join(cell.ports)}.",
             "", f"Area: {width_um:.2f} x {h:.2f} um = {width_um * h:.2f} um2 ({sites} sites)."]
    if cell.kit_equivalent:
        kw = sum(kit_cell_width(n) for n in cell.kit_equivalent)
        lines.append(f"The kit's {' + '.join(cell.kit_equivalent)} take {kw:.2f} x {h:.2f} um = "
                     f"{kw * h:.2f} um2: this cell is {width_um / kw:.2f}x their area.")
    lines += ["", f"## Timing at input slew {slew} ns, load {load} pF (ns)", "",
              "| arc | sense | " + " | ".join(f"{c} rise / fall" for c in figs) + " |",
              "|---|---|" + "---|" * len(figs)]
    for out, pin in arc_pairs(first, cell):
        arc = first["arcs"][out][pin]
        rows = [(f"{pin} -> {out}", arc["timing_sense"], lambda f: f["arcs"][out][pin])]
        rows += [(f"{pin} -> {out} when {w}", arc["when"][w]["timing_sense"],
                  lambda f, w=w: f["arcs"][out][pin]["when"][w]) for w in arc.get("when", {})]
        for label, sense, get in rows:
            cols = [f"{get(f)['cell_rise'][i][j]:.4f} / {get(f)['cell_fall'][i][j]:.4f}" for f in figs.values()]
            lines.append(f"| {label} | {sense} | " + " | ".join(cols) + " |")
    lines += ["", "## Pins and power", "",
              "| corner | " + " | ".join(f"C({p}) fF" for p in cell.inputs) + " | leakage pW | "
              "internal energy per output edge, rise / fall fJ (worst arc) |",
              "|---|" + "---|" * (len(cell.inputs) + 2)]
    for corner, f in figs.items():
        caps = [f"{f['pins'][p]['capacitance'] * 1e3:.2f}" for p in cell.inputs]
        energy = kitref.reference_figures(f)["arcs"]
        lines.append(f"| {corner} | " + " | ".join(caps) + f" | {f['cell_leakage_power']:.1f} | "
                     f"{worst_energy(energy, 'rise'):.2f} / {worst_energy(energy, 'fall'):.2f} |")
    for title, body in sections:
        lines += ["", f"## {title}", ""] + list(body)
    if kit_figs:
        lines += comparison(cell, figs, kit_figs)
    lines += ["", "Views: CDL (hand-written), LEF, Verilog with specify (from the Liberty), Liberty per corner "
              "(ngspice on Magic's C-only extraction). Layout and sign-off: `make` (README.md).",
              "", f"Pictures: `make doc` draws the layout ({cell.name}_layout.png) and delay versus load per corner "
              f"({cell.name}__<corner>_delay.png) into build/doc/, beside this page; build/doc/index.md links every cell."]
    return "\n".join(lines) + "\n"


# -- the sections a cell's own checks state (ubs.build gathers them) -------------------------------------------
def _at(where) -> str:
    return f"{where['output']} on {where['transition']}" if where else "-"


def swing_section(report: dict) -> tuple:
    """Output levels of a ratioed cell per corner (ubs.char.swing.measure), nominal and over mismatch samples."""
    first = next(iter(report["corners"].values()))
    mm = first.get("mismatch") or {}
    lines = [f"Every output settled in each input state reached from every other one ({report['transitions']} "
             f"transitions, single and simultaneous), inputs driven by {' and by '.join(report['drivers'])}, "
             f"outputs at {report['load_pf']} pF (the most the Liberty claims) and at {report['light_load_pf']} pF; "
             f"a level must be within {report['level'] * 100:.0f} % of its rail. Mismatch: "
             f"{mm.get('samples', 0)} samples of the kit's mos_*_mismatch sections per corner (seeds "
             f"{mm.get('seed', '-')}..), driven by {mm.get('driver', '-')}. Glitch: the largest move of an output "
             "that keeps its value (simultaneous input changes). Restoring devices as drawn: " +
             ", ".join(f"{role} {w} um" for role, w in report["restoring_um"].items()) + ".", "",
             "| corner | worst high, V (of VDD) | worst low, V | stuck | mismatch worst high / low, V | "
             "glitch peak, V (of VDD) | static current, nA |", "|---|---|---|---|---|---|---|"]
    for c, f in report["corners"].items():
        m = f.get("mismatch") or {}
        mm_text = f"{m['worst_high']:.4f} / {m['worst_low']:.4f}" if m else "-"
        lines.append(f"| {c} ({f['process']}, {f['voltage']} V, {f['temperature']} C) | {f['worst_high']:.4f} "
                     f"({f['worst_high_frac'] * 100:.1f} %, {_at(f['worst_high_at'])}) | {f['worst_low']:.4f} "
                     f"({_at(f['worst_low_at'])}) | {len(f['stuck']) or 'none'} | {mm_text} | {f['glitch_peak']:.3f} "
                     f"({f['glitch_peak_frac'] * 100:.1f} %, {_at(f['glitch_at'])}) | {f['static_current_na']:.3f} |")
    return "Output levels (a ratioed cell)", lines


def spread_section(cell, ours: dict, kits: dict) -> tuple:
    """The arrival spread of outputs that must change together (ubs.char.spread), ours and the kit composite's."""
    loads = ", ".join(f"{o} {cell.row_load_ff[o]:g} fF" for o in cell.outputs)
    lines = [f"Every input transition (each single change from each state and every simultaneous one), inputs driven "
             f"by sg13g2_inv_2, outputs at their row load ({loads}); per transition the outputs that change, their "
             "50 % crossings from the transition's start; the spread is the latest minus the earliest. Glitch: the "
             "largest non-monotonic excursion of an output within a transition (glitch-free: at most "
             f"{spread.GLITCH_MAX * 100:.0f} % of VDD on single-input changes).", "",
             "| corner | worst spread, ps (transition) | arrivals there, ps | worst arrival, ps | glitch, single change, "
             "V (of VDD) | glitch, any change, V |" + (" kit composite spread, ps |" if kits else ""),
             "|---|---|---|---|---|---|" + ("---|" if kits else "")]
    for c, f in ours.items():
        arr = ", ".join(f"{o} {a:.0f}" for o, a in f["arrivals_at_worst_ps"].items())
        kit_col = f" {kits[c]['worst_spread_ps']:.1f} ({kits[c]['worst_spread_at']}) |" if kits else ""
        lines.append(f"| {c} | {f['worst_spread_ps']:.1f} ({f['worst_spread_at']}) | {arr} | {f['worst_arrival_ps']:.0f} | "
                     f"{f['glitch_single_v']:.3f} ({f['glitch_single_frac'] * 100:.1f} %, {f['glitch_single_at']}) | "
                     f"{f['glitch_any_v']:.3f} ({f['glitch_any_at']}) |" + kit_col)
    lines += ["", f"`make doc` draws the worst transition's waveforms ({cell.name}__<corner>_spread.png)."]
    return "Arrival spread of the outputs", lines


def window_section(window: dict) -> tuple:
    """The sizes of each restoring device that pass at every swing corner (ubs.char.swing.window)."""
    lines = [f"Each restoring role's total width (every block's device together) swept over "
             f"{', '.join(f'{w:g}' for w in window['widths_um'])} um, the other as drawn, no mismatch, driven by "
             f"{window['driver']}, at {', '.join(window['corners'])}, on {Path(window['netlist']).name}:", "",
             "| device | as drawn, um | passes everywhere from, um | to, um | fails at, um |", "|---|---|---|---|---|"]
    for role in (r for r in window if isinstance(window[r], dict) and "nominal_um" in window[r]):
        w = window[role]
        fails = ", ".join(f"{x:g}" for x in (w.get("fail_below_um"), w.get("fail_above_um")) if x is not None) or "-"
        lines.append(f"| {role} | {w['nominal_um']:g} | {w['smallest_pass_um']} | {w['largest_pass_um']} | {fails} |")
    return "Restoring-device window", lines


def pass_share_section(results: dict) -> tuple:
    """How much of a pass pin's capacitance comes from the load through the pass devices (characterization)."""
    lines = ["The pins below reach a source or drain: the output load shows at them through the pass devices. "
             "Their Liberty capacitance is the worst over the loads the outputs are claimed for (max_capacitance); "
             "per index load, at the reference slew, worst over states (fF):", "",
             "| corner | pin | " + " | ".join(f"{c * 1e3:g} fF" for c in next(iter(results.values()))["index_2"])
             + " | Liberty | through the pass devices |", "|---|---|" + "---|" * (len(next(iter(results.values()))["index_2"]) + 2)]
    for corner, r in results.items():
        for pin in r["pass_inputs"]:
            by_load = r["pins"][pin]["by_load"]
            cap = r["pins"][pin]["capacitance"]
            share = (cap - by_load[0]) / cap
            lines.append(f"| {corner} | {pin} | " + " | ".join(f"{c * 1e3:.1f}" for c in by_load)
                         + f" | {cap * 1e3:.1f} | {share * 100:.0f} % |")
    claims = ", ".join(f"{c} {r['max_capacitance']} pF" for c, r in results.items())
    lines += ["", f"max_capacitance of every output ({claims}): the largest index load whose output transition at "
              "the reference slew stays within the inputs' max_transition (the largest index slew). The share through the pass devices is "
              "the Liberty figure less the one at the smallest load."]
    return "Input capacitance of the pass pins", lines


def path_section(timed: dict, worst: dict) -> tuple:
    """The path timed two ways (ubs.char.path) per corner, and the worst delay into inv_1 + 5 fF."""
    lines = ["A kit sg13g2_inv_2 drives each input, each output drives a kit sg13g2_inv_1 with 10 fF; OpenSTA with the "
             "kit's Liberty and ours against ngspice on the same path with this cell extracted, every arc, both "
             "edges; the gate is 5 % or 3 ps.", "", "| corner | arcs x edges | worst STA - SPICE | where |",
             "|---|---|---|---|"]
    for corner, t in timed.items():
        lines.append(f"| {corner} | {t['rows']} | {t['worst_error_ps']:+.1f} ps ({t['worst_error_pct']:+.2f} %) "
                     f"| {t['worst_at']} |")
    lines += ["", f"Worst delay into sg13g2_inv_1 + {worst['load_fF']:g} fF at {worst['corner']} (SPICE, this cell's "
              f"own stage, driven by sg13g2_inv_2): {worst['ps']:.0f} ps, {worst['at']}."]
    return "A path, timed two ways", lines


def chain_section(chained: dict, timed: dict = None) -> tuple:
    """A chaining cell in ripple (ubs.char.chain.measure): per corner, the vectors' check, the carry's delay and
    slowest edge through the chain, and the carry's glitch where it must hold; with timed (chain.timed_two_ways),
    OpenSTA against ngspice on the same chain."""
    n = chained["stages"]
    lines = [f"{n} cells in ripple (CO of each into CI of the next), every input driven by a kit {chained['driver']}, "
             f"each S and the last CO into a kit {chained['load']}: {chained['random_vectors']} pseudo-random vectors "
             f"(seed {chained['seed']}) and the full carry propagation (every stage propagating, CI0 0 -> 1 -> 0), "
             f"each S and CO read at the end of its step against the sum a + b + ci, within "
             f"{chained['level'] * 100:.0f} % of its rail. Delay: CI0 -> CO{n} at 50 %/50 %. Slowest carry edge: "
             "the largest 20-80 % transition of any CO while the carry propagates.", "",
             "| corner | vectors | worst level error, of VDD | CI0 -> CO delay rise / fall, ns | "
             "slowest carry edge, ns |",
             "|---|---|---|---|---|"]
    for c, f in chained["corners"].items():
        d = f["delay_ns"]
        delay = " / ".join("-" if d[e] is None else f"{d[e]:.3f}" for e in ("rise", "fall"))
        edge = "-" if f["slowest_carry_edge_ns"] is None else f"{f['slowest_carry_edge_ns']:.3f}"
        verdict = "all right" if f["passes"] else f"{f['miss_count']} missed"
        level = "-" if f["worst_level_error_frac"] is None else f"{f['worst_level_error_frac'] * 100:.2f} %"
        lines.append(f"| {c} | {f['vectors']}, {verdict} | {level} | {delay} | {edge} ({f['slowest_carry_edge_at']}) |")
    glitch = chained.get("glitch") or {}
    if glitch:
        first = next(iter(glitch.values()))
        limit = first["glitch_max"]
        tags = list(first["peaks"])
        lines += ["", "Carry glitch: one cell, inputs driven as above, CO into a kit "
                  f"{chained['load']}; every single-input change that leaves the majority alone, from every state "
                  f"(inputs {' '.join(first['inputs'])}); the largest move of CO toward the other rail, of VDD"
                  + (f" (at most {limit * 100:g} %)." if limit is not None else " (stated, no limit)."), "",
                  "| corner | " + " | ".join(tags) + " | worst |", "|---|" + "---|" * (len(tags) + 1)]
        for c, g in glitch.items():
            lines.append(f"| {c} | " + " | ".join(f"{g['peaks'][t] * 100:.1f} %" for t in tags)
                         + f" | {g['worst_frac'] * 100:.1f} % ({g['worst_at']}) |")
    if timed:
        gate = "a gate" if timed["gate"] is not None else "stated, not a gate for this cell"
        lines += ["", f"The same chain, propagating, timed by OpenSTA with the kit's Liberty and ours against ngspice: "
                  f"CI0 -> CO{n}, within {timed['tolerance_pct']:g} % ({gate}).", "",
                  "| corner | STA rise / fall, ns | SPICE rise / fall, ns | STA - SPICE rise / fall |",
                  "|---|---|---|---|"]
        for c, t in timed["corners"].items():
            fmt = lambda key, f: " / ".join("-" if t[e][key] is None else format(t[e][key], f)
                                            for e in ("rise", "fall"))
            lines.append(f"| {c} | {fmt('sta_ns', '.3f')} | {fmt('spice_ns', '.3f')} | {fmt('error_pct', '+.1f')} % |")
    return "Chained in ripple", lines


def write_datasheet(cell, libs: dict, width_um: float, path, kit_figs=None, sections=()) -> Path:
    return files.write_text(path, datasheet_text(cell, libs, width_um, kit_figs, sections))
