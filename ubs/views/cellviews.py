"""Floor 4: a cell's Liberty (one per characterized corner, characterized side by side) and Verilog from one netlist."""
import concurrent.futures
from pathlib import Path

from ubs import kit
from ubs.char import facts
from ubs.char.characterize import characterize
from ubs.spec import characterized as characterized_corners, triple_corners
from ubs.views import liberty, verilog


def build(netlist, out_dir, width_um: float, extractor: str, cell, run_dir, corners=None) -> dict:
    """Characterize `netlist` at each corner, write <cell>__<corner>.lib and <cell>.v into out_dir.
    Area = width_um x the kit's row height. Returns {'libs': {corner: path}, 'verilog': path, 'results': {...}}."""
    spec = facts(cell)
    cell = cell.name
    corners = corners or characterized_corners()
    area = round(width_um * kit.row_height(), 6)
    results, libs = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:   # ubs.jobs shares the cores
        runs = {c: pool.submit(characterize, netlist, c, run_dir, cell, spec["outputs"], spec["inputs"],
                               spec["pass_inputs"]) for c in corners}
    for c in corners:
        results[c] = runs[c].result()
        libs[c] = liberty.write_liberty(results[c], out_dir, area, extractor)
    triple = {slot: libs[c] for slot, c in triple_corners(corners).items()}
    v = verilog.write_verilog(Path(out_dir) / f"{cell}.v", cell, spec["outputs"], spec["inputs"], triple)
    return {"libs": libs, "verilog": v, "results": results}
