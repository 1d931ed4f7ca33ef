"""Floor 1: the kit. Every rule value, layer number, corner and device name comes from here.

Values are read from the kit's own files under $PDK_ROOT/ihp-sg13g2 at import-free call time:
  - rule values: the main DRC deck's JSON (sg13g2_tech_default.json merged over sg13g2_tech_mod.json)
  - layer numbers: the DRC deck's layers_def.drc
  - corners: the kit's stdcell Liberty headers (nom_voltage, nom_temperature)
A rule the kit only hard-codes in the extra deck (sg13g2_maximal.drc) is written once in DECK_ONLY,
and tests/test_kit.py compares it with the deck's own output string.
Pointed at any other kit (or none) every entry point stops with a NoKit error whose text holds "nokit".
"""
import functools
import json
import os
import re
from pathlib import Path

KIT_NAME = "ihp-sg13g2"

# Rules the extra deck hard-codes and the JSON does not carry (rule name -> um).
DECK_ONLY = {
    "M2.c": 0.005,   # Metal2 enclosure of Via1
    "M2.c1": 0.05,   # Metal2 endcap enclosure of Via1
    "M2.d": 0.144,   # Metal2 area (um2)
}

# Layer name (as the kit's docs spell it) -> variable in layers_def.drc.
LAYER_VARS = {
    "Activ": "activ_drw", "GatPoly": "gatpoly_drw", "Cont": "cont_drw",
    "nSD": "nsd_drw", "pSD": "psd_drw", "NWell": "nwell_drw",
    "Metal1": "metal1_drw", "Metal1.pin": "metal1_pin", "Metal1.text": "metal1_text",
    "Via1": "via1_drw",
    "Metal2": "metal2_drw", "Metal2.pin": "metal2_pin", "Metal2.text": "metal2_text",
    "Via2": "via2_drw",
    "Metal3": "metal3_drw", "Metal3.pin": "metal3_pin", "Metal3.text": "metal3_text",
}
# prBoundary: the deck reads 189/0, kit cells carry their outline on 189/4; we draw what the cells use.
PR_BOUNDARY = (189, 4)

# Our corner names are the kit's Liberty names; the MOS model section per process letter.
MOS_SECTION = {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class NoKit(RuntimeError):
    """The kit this project is built for is not where the environment points."""


def root() -> Path:
    """The kit's folder; raises NoKit unless PDK names ihp-sg13g2 and PDK_ROOT holds it."""
    pdk = os.environ.get("PDK", "")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if pdk != KIT_NAME:
        raise NoKit(f"nokit: PDK={pdk or '(unset)'}; urboothslice is built for PDK={KIT_NAME} only")
    path = Path(pdk_root).resolve() / KIT_NAME
    if not pdk_root or not (path / "libs.tech" / "klayout").is_dir():
        raise NoKit(f"nokit: no {KIT_NAME} kit under PDK_ROOT={pdk_root or '(unset)'} ({path} is missing)")
    return path


def path(*parts) -> Path:
    """A file inside the kit; raises NoKit naming the file when it is missing."""
    p = root().joinpath(*parts)
    if not p.exists():
        raise NoKit(f"nokit: the kit has no {p}")
    return p


DRC_DIR = ("libs.tech", "klayout", "tech", "drc")
LVS_DIR = ("libs.tech", "klayout", "tech", "lvs")
STDCELL = ("libs.ref", "sg13g2_stdcell")


@functools.lru_cache(maxsize=None)
def _rules_for(kit_root: str) -> dict:
    base = Path(kit_root)
    mod = json.loads((base / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())
    default = json.loads((base / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    merged = {k.replace("_", ".", 1): v for k, v in mod.get("drc_rules", {}).items()}
    merged.update({k.replace("_", ".", 1): v for k, v in default["drc_rules"].items()})
    for name, value in DECK_ONLY.items():
        merged.setdefault(name, value)
    return merged


def rules() -> dict:
    """Every rule value in um (areas in um2), keyed by the kit's rule name: 'M1.b', 'Gat.c', 'Mn.b', ..."""
    return _rules_for(str(root()))


def rule(name: str) -> float:
    table = rules()
    if name not in table:
        raise KeyError(f"rule {name} is not in the kit's rule table")
    return float(table[name])


@functools.lru_cache(maxsize=None)
def _layers_for(kit_root: str) -> dict:
    text = (Path(kit_root) / "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc").read_text()
    found = {m.group(1): (int(m.group(3)), int(m.group(4)))
             for m in re.finditer(r"^(\w+)\s*=\s*(get_polygons|labels)\((\d+),\s*(\d+)\)", text, re.M)}
    out = {}
    for name, var in LAYER_VARS.items():
        if var not in found:
            raise NoKit(f"nokit: layers_def.drc of {kit_root} does not define {var}")
        out[name] = found[var]
    out["prBoundary"] = PR_BOUNDARY
    return out


def layers() -> dict:
    """Layer name -> (GDS layer, datatype)."""
    return _layers_for(str(root()))


def grid() -> float:
    return rule("grid")


@functools.lru_cache(maxsize=None)
def _stdcell_geometry(kit_root: str) -> dict:
    lef_path = Path(kit_root) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    m = re.search(r"^SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_path.read_text()[:20000], re.S | re.M)
    if not m:
        raise NoKit(f"nokit: {lef_path} has no SITE CoreSite")
    return {"site_width": float(m.group(1)), "row_height": float(m.group(2))}


@functools.lru_cache(maxsize=None)
def _rail_for(kit_root: str) -> float:
    lef_path = Path(kit_root) / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    text = lef_path.read_text()
    m = re.search(r"MACRO sg13g2_fill_1\b.*?PIN VSS.*?RECT\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s*;", text, re.S)
    if not m:
        raise NoKit(f"nokit: {lef_path} has no sg13g2_fill_1 VSS rail")
    return round(float(m.group(2)) - float(m.group(1)), 6)


def rail_width() -> float:
    """Width of the Metal1 VDD/VSS rails of kit cells (centred on the cell's top and bottom edges)."""
    return _rail_for(str(root()))


def site_width() -> float:
    return _stdcell_geometry(str(root()))["site_width"]


def row_height() -> float:
    return _stdcell_geometry(str(root()))["row_height"]


def liberty(corner: str) -> Path:
    return path(*STDCELL, "lib", f"sg13g2_stdcell_{corner}.lib")


def process(corner_name: str) -> str:
    """'typ', 'slow' or 'fast': the first word of a kit corner name."""
    return corner_name.split("_")[0]


@functools.lru_cache(maxsize=None)
def _corner_for(kit_root: str, name: str) -> dict:
    lib = Path(kit_root, *STDCELL, "lib", f"sg13g2_stdcell_{name}.lib")
    if not lib.exists():
        raise NoKit(f"nokit: corner {name} has no kit Liberty {lib}")
    head = lib.read_text()[:6000]
    volt = float(re.search(r"nom_voltage\s*:\s*([\d.]+)", head).group(1))
    temp = float(re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", head).group(1))
    section = MOS_SECTION[process(name)]
    return {"name": name, "voltage": volt, "temperature": temp, "mos_section": section}


def corner(name: str) -> dict:
    """A corner named as the kit's Liberty: {'name', 'voltage', 'temperature', 'mos_section'}."""
    return _corner_for(str(root()), name)


def mos_models() -> Path:
    return path("libs.tech", "ngspice", "models", "cornerMOSlv.lib")


def spiceinit() -> Path:
    return path("libs.tech", "ngspice", ".spiceinit")


def stdcell_gds() -> Path:
    return path(*STDCELL, "gds", "sg13g2_stdcell.gds")


def stdcell_cdl() -> Path:
    return path(*STDCELL, "cdl", "sg13g2_stdcell.cdl")


def stdcell_lef() -> Path:
    return path(*STDCELL, "lef", "sg13g2_stdcell.lef")


def run_drc() -> Path:
    return path(*DRC_DIR, "run_drc.py")


def run_lvs() -> Path:
    return path(*LVS_DIR, "run_lvs.py")


def magicrc() -> Path:
    return path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def openrcx_rules(which: str) -> Path:
    return path("libs.tech", "librelane", "openrcx", f"ihp-sg13g2.{which}.magic.rules")


def env() -> dict:
    """Environment for every tool call: PDK and PDK_ROOT pointed at this kit, one thread."""
    root()
    e = dict(os.environ)
    e.update(PDK=KIT_NAME, OMP_NUM_THREADS="1", TMPDIR=e.get("TMPDIR_UBS", "/tmp"))
    return e


def main():
    """`python3 -m ubs.kit`: say which kit is in use, or stop with the nokit error."""
    import sys
    try:
        print(f"kit {KIT_NAME} at {root()}: {len(rules())} rules, site {site_width()} x {row_height()} um")
    except NoKit as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
