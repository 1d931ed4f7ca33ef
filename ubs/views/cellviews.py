"""Floor 4: a cell's Liberty (one per characterized corner) and Verilog from one netlist."""
from pathlib import Path

from ubs.char import facts
from ubs.char.characterize import characterize
from ubs.spec import characterized as characterized_corners
from ubs.views import liberty, verilog


def build(netlist, out_dir, width_um: float, extractor: str, cell, run_dir, corners=None) -> dict:
    """Characterize `netlist` at each corner, write <cell>__<corner>.lib and <cell>.v into out_dir.
    Area = width_um x the kit's row height. Returns {'libs': {corner: path}, 'verilog': path, 'results': {...}}."""
    from ubs import kit
    spec = facts(cell)
    cell = cell.name
    corners = corners or characterized_corners()
    area = round(width_um * kit.row_height(), 6)
    results, libs = {}, {}
    for c in corners:
        results[c] = characterize(netlist, c, run_dir, cell, spec["output"], spec["inputs"], spec["function"])
        libs[c] = liberty.write_liberty(results[c], out_dir, area, extractor)
    typ = next(c for c in corners if c.startswith("typ"))
    slow = next((c for c in corners if c.startswith("slow")), typ)
    v = verilog.write_verilog(Path(out_dir) / f"{cell}.v", cell, spec["output"], spec["inputs"],
                              spec["function"], libs[typ], libs[slow])
    return {"libs": libs, "verilog": v, "results": results}
