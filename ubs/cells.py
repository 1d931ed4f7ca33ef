"""Floor 3: the cell catalogue. One folder per cell under cells/: cell.yaml (what it is), recipe.py
(its layout), <name>.cdl (its hand-written schematic) and the committed views beside them."""
import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build"


@dataclass(frozen=True)
class Cell:
    name: str
    folder: Path
    description: str
    inputs: tuple
    outputs: dict          # output pin -> Liberty function
    ports: tuple           # subckt port order
    kit_equivalent_netlist: tuple = ()   # kit cells doing its job: one 'kit_cell PIN=net ...' line each
    damage: dict = field(default_factory=dict)   # what damage tests aim at: only_contact, inner_cut (probes), swap
    row_load_ff: dict = field(default_factory=dict)   # output -> the load it drives in the array (fF), if stated
    restoring_window: bool = False       # a ratioed cell whose datasheet states the window of restoring sizes
    swing_damage: dict = field(default_factory=dict)   # role, width_um: the copy its swing check must fail, where
    #                                                    spec/ubs.yaml `swing_corners.damage` does not reach it
    chain: dict = field(default_factory=dict)   # a chaining cell (ubs.char.chain): carry_in, carry_out, carry_node,
    #                                             stages; optional gates glitch_max (of VDD), sta_within_pct

    @property
    def kit_equivalent(self):
        """The kit cells that together do this cell's job, in the order of kit_equivalent_netlist."""
        return tuple(line.split()[0] for line in self.kit_equivalent_netlist)

    @property
    def cdl(self):
        return self.folder / f"{self.name}.cdl"

    @property
    def build_dir(self):
        return BUILD / self.name

    @property
    def gds(self):
        return self.build_dir / f"{self.name}.gds"

    def view(self, suffix):
        """A committed view: '.lef', '.v', '__typ_1p20V_25C.lib', ..."""
        return self.folder / f"{self.name}{suffix}"

    def recipe(self):
        """The cell's layout recipe module (recipe.py, with build())."""
        path = self.folder / "recipe.py"
        try:
            spec = importlib.util.spec_from_file_location(f"recipe_{self.name}", path)
            mod = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(mod)
            mod.build
        except Exception as e:
            raise ValueError(f"{path}: malformed recipe ({type(e).__name__}: {e})") from None
        return mod


def names(folder=None) -> list:
    """Every cell that exists: the folders of cells/ holding a cell.yaml, sorted."""
    folder = Path(folder or CELLS)
    return sorted(p.parent.name for p in folder.glob("*/cell.yaml"))


def load(name: str, cells_dir=None) -> Cell:
    folder = Path(cells_dir or CELLS) / name
    path = folder / "cell.yaml"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such cell definition (cells/<name>/cell.yaml)")
    try:
        d = yaml.safe_load(path.read_text())
        cell = Cell(d["name"], folder, d.get("description", ""), tuple(d["inputs"]), dict(d["outputs"]), tuple(d["ports"]),
                    tuple(d.get("kit_equivalent_netlist", ())), dict(d.get("damage") or {}),
                    dict(d.get("row_load_ff") or {}), bool(d.get("restoring_window", False)),
                    dict(d.get("swing_damage") or {}),
                    dict(d.get("chain") or {}))
    except (yaml.YAMLError, KeyError, TypeError, ValueError) as e:
        raise ValueError(f"{path}: malformed cell definition ({type(e).__name__}: {e})") from None
    if cell.chain:
        check_chain(cell, path)
    if cell.name != name:
        raise ValueError(f"{path}: name {cell.name!r} differs from its folder {name!r}")
    return cell


CHAIN_KEYS = {"carry_in", "carry_out", "carry_node", "stages"}
CHAIN_GATES = {"glitch_max", "sta_within_pct"}


def check_chain(cell, path):
    """cell.yaml `chain`: the carry pins are an input and an output of the cell, the carry node a net name, at least
    two stages, the optional gates numbers."""
    c = cell.chain
    missing, unknown = CHAIN_KEYS - set(c), set(c) - CHAIN_KEYS - CHAIN_GATES
    ok = (not missing and not unknown and c["carry_in"] in cell.inputs and c["carry_out"] in cell.outputs
          and isinstance(c["carry_node"], str) and isinstance(c["stages"], int) and c["stages"] >= 2
          and all(isinstance(c[k], (int, float)) and c[k] > 0 for k in CHAIN_GATES & set(c)))
    if not ok:
        raise ValueError(f"{path}: malformed chain entry {c}: it needs {sorted(CHAIN_KEYS)} (carry_in an input, "
                         f"carry_out an output, stages >= 2), optionally {sorted(CHAIN_GATES)} as positive numbers"
                         + (f"; unknown {sorted(unknown)}" if unknown else ""))


def cdl_ports(cdl_path: Path, name: str) -> list:
    """The port list of subckt `name` in a CDL file."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+([^\n]*)$", Path(cdl_path).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{cdl_path}: no .SUBCKT {name}")
    return m.group(1).split()
