"""Floor 4: a cell's Liberty (one per characterized corner, characterized side by side) and Verilog from one netlist.

Two depths. `make` characterizes every table point. CI (sampled=True) makes the tables only at the reference slew,
a row that comes out as `make` makes it (it depends on no other row: ubs.char.characterize); every other row of the
Liberty it writes is the committed Liberty's. Comparing the two (tests/test_cells.py) checks the committed views
against the sources at the reference row of every table and at every pin capacitance, leakage and load limit.
"""
import concurrent.futures
from pathlib import Path

from ubs import kit
from ubs.char import facts
from ubs.char.characterize import TABLES, characterize, kit_index, reference_index
from ubs.spec import characterized as characterized_corners, triple_corners
from ubs.views import liberty, verilog


class CommittedViewMissing(ValueError):
    """A sampled build found no committed table to complete its Liberty from (run `make` to regenerate)."""


def complete_from(result: dict, committed_lib: Path, keep: int):
    """Every table row of `result` but row `keep` taken from the committed Liberty (in place)."""
    have = liberty.read_cell(committed_lib, result["cell"]) if Path(committed_lib).exists() else {"arcs": {}}
    for out, by_pin in result["arcs"].items():
        for pin, arc in by_pin.items():
            theirs = have["arcs"].get(out, {}).get(pin, {})
            sets = [(None, arc, theirs)] + [(w, s, theirs.get("when", {}).get(w, {}))
                                            for w, s in arc.get("when", {}).items()]
            for when, ours, committed in sets:
                carries = ours.get("energy") and not (when is None and "when" in arc)   # as the Liberty writes it
                written = [k for k in TABLES if "power" not in k or carries]
                for kind in written:
                    for i in range(len(ours[kind])):
                        if i == keep:
                            continue
                        if kind not in committed:
                            raise CommittedViewMissing(
                                f"{committed_lib}: no {kind} for {pin} -> {out}{f' when {when}' if when else ''} to "
                                f"complete a sampled build from (regenerate the views with make)")
                        ours[kind][i] = list(committed[kind][i])


def build(netlist, out_dir, width_um: float, extractor: str, cell, run_dir, corners=None, sampled=False) -> dict:
    """Characterize `netlist` at each corner, write <cell>__<corner>.lib and <cell>.v into out_dir.
    Area = width_um x the kit's row height; sampled: CI's depth (above). Returns {'libs': {corner: path}, 'verilog':
    path, 'results': {...}}."""
    spec = facts(cell)
    corners = corners or characterized_corners()
    area = round(width_um * kit.row_height(), 6)
    results, libs = {}, {}
    rows = [reference_index(*kit_index(corners[0]))[0]] if sampled else None   # the reference row
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:   # ubs.jobs shares the cores
        runs = {c: pool.submit(characterize, netlist, c, run_dir, cell.name, spec["outputs"], spec["inputs"],
                               spec["pass_inputs"], rows) for c in corners}
    for c in corners:
        results[c] = runs[c].result()
        if sampled:
            complete_from(results[c], cell.view(f"__{c}.lib"), keep=rows[0])
        libs[c] = liberty.write_liberty(results[c], out_dir, area, extractor)
    triple = {slot: libs[c] for slot, c in triple_corners(corners).items()}
    v = verilog.write_verilog(Path(out_dir) / f"{cell.name}.v", cell.name, spec["outputs"], spec["inputs"], triple)
    return {"libs": libs, "verilog": v, "results": results}
