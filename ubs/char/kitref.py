"""Floor 3: the kit's own cells doing one of our cells' jobs, extracted and characterized as ours are.

Each kit cell named in cell.yaml's kit_equivalent_netlist is written alone into a GDS (arrange.kit_cell_gds)
and extracted by Magic with ubs.signoff.pex, as our cells are (C-only). A composite subckt with our cell's
ports instances them (renamed <kit cell>_pex, so a deck that also includes the kit's schematic netlist
keeps both apart), wired by that table; the cells abut, so no wiring capacitance is added between them.
The composite is characterized by ubs.char.characterize at the reference point only (middle slew and load
index), on the same bench as our cell (its pins driven as ours are: live where ours are pass pins): the DC pass
(truth table, leakage) and every sensitizing state of every arc, both edges; the worst state per output edge is
kept, as our Liberty's default arcs are. Figures come in the shape reference_figures() reads from our Liberty:
{'index', 'arcs': {output: {pin: {cell_rise, cell_fall, *_transition, *_power}}}, 'cell_leakage_power'} in ns,
pJ, pW; energy only on the output that carries an event's energy (ubs.char.characterize).
Cells build in threads of one process (ubs.build.build_many): each kit cell is extracted once per process, and a
composite identical to one already characterized (the same netlist but for its name, the same pins, outputs and pass
inputs: ubs_fa_1's and ubs_fa_2's) is characterized once per corner, both cells taking the same figures; each
kitref.json names the folder of the runs its figures come from (`runs`).
"""
import concurrent.futures
import copy
import dataclasses
import hashlib
import json
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

from ubs import files, kit
from ubs.cells import cdl_ports
from ubs.char import driver, facts, netlist
from ubs.char.characterize import Characterizer
from ubs.layout import arrange
from ubs.signoff import pex

SUFFIX = "_pex"
RAILS = ("VDD", "VSS")


def composite_name(cell) -> str:
    return f"{cell.name}_kit"


def as_composite(cell):
    """The cell as its kit composite: the same pins and loads, the composite's subckt name."""
    return dataclasses.replace(cell, name=composite_name(cell))


def wiring(cell) -> list:
    """[(kit cell, {kit pin: net})] from cell.yaml; checked against the kit's CDL ports."""
    rows = []
    for line in cell.kit_equivalent_netlist:
        name, *pairs = line.split()
        pins = dict(p.split("=", 1) for p in pairs if "=" in p)
        want = [p for p in cdl_ports(kit.stdcell_cdl(), name) if p not in RAILS]
        if len(pins) != len(pairs) or sorted(pins) != sorted(want):
            raise ValueError(f"{cell.folder / 'cell.yaml'}: kit_equivalent_netlist line {line!r} must give "
                             f"each of {want} once as PIN=net")
        rows.append((name, pins))
    return rows


def abc_mapping(verilog, top, corner_name) -> str:
    """What a user gets today: Yosys (synth, then abc on the kit's Liberty at corner_name) maps the module `top` of
    `verilog` onto kit cells. Returns the mapped structural Verilog."""
    exe = shutil.which("yosys")
    if exe is None:
        raise FileNotFoundError("yosys is not on PATH: the kit mapping needs it")
    lib = kit.liberty(corner_name)
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "mapped.v"
        script = (f"read_verilog {verilog}; synth -top {top}; abc -liberty {lib}; opt_clean; "
                  f"write_verilog -noattr {out}")
        run = subprocess.run([exe, "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0:
            raise RuntimeError(f"{verilog}: yosys failed: {run.stderr.strip()[-400:]}")
        return out.read_text()


def mapped_lines(mapped_verilog: str) -> list:
    """kit_equivalent_netlist lines ('kit_cell PIN=net ...', in instance order) of a mapped netlist."""
    lines = []
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", mapped_verilog, re.M | re.S):
        pins = re.findall(r"\.(\w+)\((\w+)\)", m.group(2))
        lines.append(" ".join([m.group(1)] + [f"{p}={n}" for p, n in pins]))
    return lines


_ONCE = {}                  # key -> [lock, done, value]: what one process makes once (once())
_ONCE_LOCK = threading.Lock()


def once(key, make):
    """make() once per process for each key; a thread asking for a key another is making waits for its value (a
    make that raised is tried again by the next asker)."""
    with _ONCE_LOCK:
        entry = _ONCE.setdefault(key, [threading.Lock(), False, None])
    with entry[0]:
        if not entry[1]:
            entry[2], entry[1] = make(), True
    return entry[2]


def kit_cell_netlist(name, run_dir) -> str:
    """A kit cell extracted alone by Magic (into run_dir/gds and run_dir/pex by the first cell of the process that
    asks), its subckt renamed <name>_pex, headed by the extractor's line."""
    def extract():
        gds = arrange.kit_cell_gds(name, run_dir / "gds" / f"{name}.gds")
        pex_net, _ = pex.extract(gds, name, cdl_ports(kit.stdcell_cdl(), name), run_dir / "pex")
        text = netlist.load_cell(pex_net, name)["text"]
        text = re.sub(rf"^(\.subckt\s+){name}\b", rf"\g<1>{name}{SUFFIX}", text, count=1, flags=re.I)
        return pex_net.read_text().splitlines()[0] + "\n" + text
    return once(("kit cell", name), extract)


def composite(cell, run_dir) -> Path:
    """Extract each kit cell of the equivalent; write run_dir/<cell>_kit.spice (kit subckts + composite)."""
    run_dir = Path(run_dir).resolve()
    rows = wiring(cell)
    parts = [kit_cell_netlist(name, run_dir) for name in dict.fromkeys(n for n, _ in rows)]
    lines = [f".subckt {composite_name(cell)} {' '.join(cell.ports)}"]
    for k, (name, pins) in enumerate(rows):
        nets = [pins.get(p, p) for p in cdl_ports(kit.stdcell_cdl(), name)]
        lines.append(f"X{k} {' '.join(nets)} {name}{SUFFIX}")
    text = "".join(parts) + "\n".join(lines + [".ends"]) + "\n"
    return files.write_text(run_dir / f"{composite_name(cell)}.spice", text)


class ReferencePoint(Characterizer):
    """The engine's DC and reference passes only, the drivers captured at the middle slew alone."""

    def __init__(self, path, corner_name, run_dir, cell_name, outputs, inputs, pass_inputs=()):
        super().__init__(path, corner_name, run_dir, cell_name, outputs, inputs, pass_inputs)
        self.subckt = self.netlist_path      # the whole file: the composite needs the kit subckts too

    def run(self) -> dict:
        i, j = self.ref
        self.max_pin_slew_error = 0.0
        self.capture_drivers([i])
        leakage = self.dc_pass()
        refs = self.parallel(self.reference_pass, self.inputs)
        arcs, states, pin_cap = {}, {}, {}
        for pin, rows in refs.items():
            pin_cap[pin] = max(r["pin_cap"] for r in rows)
            for out in self.outputs:
                mine = [r for r in rows if r["output"] == out]
                if not mine:
                    continue
                arc = arcs.setdefault(out, {}).setdefault(pin, {})
                for oe in ("rise", "fall"):
                    worst = max((r for r in mine if r["out_edge"] == oe), key=lambda r: r["delay"])
                    arc.update({f"cell_{oe}": worst["delay"], f"{oe}_transition": worst["transition"]})
                    carried = [r for r in mine if r["out_edge"] == oe and self.carrier(pin, r["side"]) == out]
                    if carried:
                        arc[f"{oe}_power"] = max(r["energy"] for r in carried)
                    states.setdefault(out, {}).setdefault(pin, {})[oe] = {"side": worst["side"],
                                                                          "in_edge": worst["in_edge"]}
        return {"cell": self.cell["name"], "corner": self.corner["name"], "netlist": str(self.netlist_path),
                "index": [self.slews_ns[i], self.loads_pf[j]], "arcs": arcs, "states": states, "pin_cap": pin_cap,
                "cell_leakage_power": sum(x["value"] for x in leakage) / len(leakage),
                "max_pin_slew_error": self.max_pin_slew_error}


def reference_figures(lib_cell) -> dict:
    """Our Liberty cell (liberty.read_cell) at its middle index point, in the shape kitref returns: the default
    (unconditioned) arcs, which are the worst of any conditioned ones; power where the arc carries it."""
    i, j = len(lib_cell["index_1"]) // 2, len(lib_cell["index_2"]) // 2
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

    def power(arc, kind):          # a non-unate arc's energy sits on its conditioned sets: the worst of them
        sets = [arc] + list(arc.get("when", {}).values())
        found = [s[kind][i][j] for s in sets if kind in s]
        return max(found) if found else None

    arcs = {}
    for out, by_pin in lib_cell["arcs"].items():
        for pin, arc in by_pin.items():
            a = {k: arc[k][i][j] for k in keys if k in arc and not k.endswith("_power")}
            a.update({k: power(arc, k) for k in ("rise_power", "fall_power") if power(arc, k) is not None})
            arcs.setdefault(out, {})[pin] = a
    return {"index": [lib_cell["index_1"][i], lib_cell["index_2"][j]], "arcs": arcs,
            "cell_leakage_power": lib_cell["cell_leakage_power"]}


def ratios(cell, width_um, kit_width_um, our_lib_cell, kit_fig) -> dict:
    """Ours over the composite's: area, and the worst delay of each output (over pins and edges at the reference
    point), the largest ratio over outputs. The figures spec/release.yaml targets as *_vs_kit_composition."""
    ours = reference_figures(our_lib_cell)

    def worst(arcs, out):
        return max(a[k] for a in arcs[out].values() for k in ("cell_rise", "cell_fall"))

    delay = max(worst(ours["arcs"], o) / worst(kit_fig["arcs"], o) for o in cell.outputs)
    return {"area_vs_kit_composition": round(width_um / kit_width_um, 3), "delay_vs_kit_composition": round(delay, 3)}


def identity(cell, path, spec) -> str:
    """What makes two composites the same job: the netlist but for the composite's own name, the ports, and the
    outputs, inputs and pass inputs it is characterized for."""
    text = Path(path).read_text().replace(composite_name(cell), "<composite>")
    facts_text = json.dumps([list(cell.ports), spec["outputs"], spec["inputs"], list(spec["pass_inputs"])])
    return hashlib.sha256((text + "\n" + facts_text).encode()).hexdigest()


def compare(cell, corners, run_dir) -> dict:
    """{corner: figures} of the kit composite ({} without a wiring table); each in run_dir/<corner>/kitref.json. A
    composite identical to one this process has characterized at a corner takes its figures (identity())."""
    if not cell.kit_equivalent_netlist:
        return {}
    path = composite(cell, run_dir)
    spec = facts(cell)
    same = identity(cell, path, spec)

    def one(corner):
        def run():
            r = ReferencePoint(path, corner, run_dir, composite_name(cell), spec["outputs"], spec["inputs"],
                               spec["pass_inputs"]).run()
            return {**r, "runs": str(Path(run_dir).resolve() / corner)}
        r = copy.deepcopy(once(("composite", same, corner), run))
        r.update(cell=composite_name(cell), netlist=str(path))     # its own copy of the same netlist
        files.write_text(Path(run_dir).resolve() / corner / "kitref.json", json.dumps(r, indent=1))
        return r

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(corners))) as pool:  # ubs.jobs shares cores
        return dict(zip(corners, pool.map(one, corners)))
