"""Floor 4: the library as a user's flow reads it, merged from every cell's views (sorted by cell name).

Committed in lib/: ubs_stdcell.lef, ubs_stdcell__<corner>.lib (one per characterized corner), ubs_stdcell.v,
ubs_stdcell.cdl, and for OpenROAD-flow-scripts orfs.mk (the fragment a design's config.mk includes) with the
pre-floorplan script it names. Built, not committed: <gds-from>/lib/ubs_stdcell.gds from each cell's GDS.

    python3 -m ubs.views.library [--gds-from DIR]     # cell layouts from DIR/<cell>/<cell>.gds (default build/)
"""
import argparse
import datetime
import os
import re
import sys
from pathlib import Path

import gdstk

from ubs import cells, files, kit, spec
from ubs.views import liberty

NAME = "ubs_stdcell"
LIB = cells.ROOT / "lib"
ORFS_MK = LIB / "orfs.mk"
PRE_FLOORPLAN = f"{NAME}_pre_floorplan.tcl"
GDS_VAR = "UBS_STDCELL_GDS"       # the fragment's GDS; a design may set it before the include
DONT_USE = "ubs_*"                # Yosys (abc, dfflibmap) and OpenROAD (set_dont_use) both take the pattern
STAMP = datetime.datetime(2000, 1, 1)   # a fixed GDS timestamp: equal inputs give equal bytes
MERGED = "merged by ubs.views.library"


def liberty_name(corner) -> str:
    return f"{NAME}__{corner}.lib"


def flow_kind(corner) -> str:
    """TYP, SLOW or FAST: the ORFS variables (ADDITIONAL_<kind>_LIBS, <kind>_LIB_FILES) a corner goes to."""
    return kit.process(corner).upper()


def gds_path(folder=None) -> Path:
    """The merged GDS built from folder/<cell>/<cell>.gds (default build/)."""
    return Path(folder or cells.BUILD) / "lib" / f"{NAME}.gds"


def _read(path, what) -> str:
    try:
        return Path(path).read_text()
    except OSError as e:
        raise FileNotFoundError(f"{path}: cannot read the {what} ({e.strerror})") from None


def _source(cell, suffix) -> str:
    return f"cells/{cell.name}/{cell.name}{suffix}"


def _one_header(headers) -> str:
    """headers: [(path, header)] of the per-cell files; a merged file has one, so they must be equal."""
    (first, text), *rest = headers
    for path, other in rest:
        if other != text:
            raise ValueError(f"{path}: its header differs from {first}'s; a merged file has one header")
    return text


def _liberty_parts(path, cell_name):
    """(comment before the library group, library header up to the cell group, the cell group) of a one-cell Liberty."""
    text = _read(path, f"Liberty of {cell_name}")
    toks = [m for m in liberty.TOKEN.finditer(text) if not m.group().startswith("/*")]
    depth, body, groups, close = 0, None, [], None
    for k, m in enumerate(toks):
        if m.group() == "{":
            head = toks[k - 4] if k >= 4 else m
            if depth == 0 and head.group() == "library":
                lib_start, body = head.start(), m.end()
            elif depth == 1 and head.group() == "cell":
                groups.append([toks[k - 2].group().strip('"'), text.rfind("\n", 0, head.start()) + 1, None])
            depth += 1
        elif m.group() == "}":
            depth -= 1
            if depth == 1 and groups and groups[-1][2] is None:
                groups[-1][2] = m.end()
            elif depth == 0 and body is not None:
                close = m.start()
                break
    if body is None or close is None or len(groups) != 1 or groups[0][0] != cell_name:
        raise ValueError(f"{path}: not one library group holding one cell group ({cell_name})")
    _, start, end = groups[0]
    if text[end:close].strip():
        raise ValueError(f"{path}: groups after cell {cell_name} that a merge would drop")
    return text[:lib_start].strip(), text[body:start].lstrip("\n"), text[start:end]


def liberty_text(cell_list, corner) -> str:
    """One library (ubs_stdcell_<corner>): the per-cell files' header once, then each cell group under its comment."""
    headers, groups = [], []
    for cell in cell_list:
        path = cell.view(f"__{corner}.lib")
        if not path.is_file():
            raise FileNotFoundError(f"{path}: missing; {cell.name} has no Liberty at {corner}, "
                                    "which spec/ubs.yaml lists as characterized (build the cell)")
        comment, header, group = _liberty_parts(path, cell.name)
        headers.append((path, header))
        groups.append(("  " + comment.replace("\n", "\n  ") + "\n" if comment else "") + group + "\n")
    sources = ", ".join(_source(c, f"__{corner}.lib") for c in cell_list)
    return (f"/* {NAME} at {corner}: every cell of urboothslice in one library, {MERGED} from\n"
            f"   {sources}.\n   How each cell was characterized is said above its cell group. */\n"
            f"library ({NAME}_{corner}) {{\n{_one_header(headers)}" + "".join(groups) + "}\n")


def lef_text(cell_list) -> str:
    """The per-cell LEFs' header once, every MACRO, END LIBRARY."""
    headers, macros = [], []
    for cell in cell_list:
        path = cell.view(".lef")
        text = _read(path, f"LEF of {cell.name}")
        found = list(re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.M | re.S))
        if [m.group(1) for m in found] != [cell.name]:
            raise ValueError(f"{path}: not one MACRO {cell.name}")
        m = found[0]
        if text[m.end():].split() != ["END", "LIBRARY"]:
            raise ValueError(f"{path}: text after END {cell.name} other than END LIBRARY")
        headers.append((path, text[:m.start()]))
        macros.append(m.group())
    sources = ", ".join(_source(c, ".lef") for c in cell_list)
    return (f"# {NAME}: every cell of urboothslice, {MERGED} from {sources}.\n"
            "# Read after the kit's sg13g2_tech.lef and sg13g2_stdcell.lef (which define CoreSite).\n"
            + _one_header(headers) + "\n".join(macros) + "\nEND LIBRARY\n")


def verilog_text(cell_list) -> str:
    parts = []
    for cell in cell_list:
        path = cell.view(".v")
        text = _read(path, f"Verilog of {cell.name}")
        if not re.search(rf"^module {re.escape(cell.name)}\b", text, re.M):
            raise ValueError(f"{path}: no module {cell.name}")
        parts.append(text)
    return (f"// {NAME}: the models of every cell of urboothslice, {MERGED} from their cells/<cell>/<cell>.v.\n"
            "// Delays in specify blocks as min:typ:max; define USE_POWER_PINS for the VDD, VSS ports.\n\n"
            + "\n".join(parts))


def cdl_text(cell_list) -> str:
    parts = []
    for cell in cell_list:
        parts.append(_read(cell.cdl, f"CDL of {cell.name}"))
        cells.cdl_ports(cell.cdl, cell.name)       # raises, naming the file, without .SUBCKT <cell>
    return (f"* {NAME}: the schematics of every cell of urboothslice, {MERGED} from their cells/<cell>/<cell>.cdl.\n"
            + "\n".join(parts))


def orfs_mk_text(corners) -> str:
    """The fragment a design's config.mk includes: paths relative to the fragment itself."""
    lines = [f"# {NAME} in OpenROAD-flow-scripts (platform ihp-sg13g2): include this file from a design's config.mk.",
             "# Generated by ubs/views/library.py; do not edit. Paths are relative to this file (any checkout works).",
             f"# The GDS is built, not committed (`make` writes build/lib/{NAME}.gds): set {GDS_VAR} before",
             "# the include to use another.",
             "UBS_STDCELL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
             f"{GDS_VAR} ?= $(abspath $(UBS_STDCELL_DIR)/../build/lib/{NAME}.gds)",
             f"export ADDITIONAL_LEFS += $(UBS_STDCELL_DIR)/{NAME}.lef",
             f"export ADDITIONAL_GDS += $({GDS_VAR})"]
    kinds = {}
    for corner in corners:
        kind = flow_kind(corner)
        if kind in kinds:
            raise ValueError(f"{spec.SPEC}: characterized corners {kinds[kind]} and {corner} both go to "
                             f"ADDITIONAL_{kind}_LIBS")
        kinds[kind] = corner
        lines.append(f"export ADDITIONAL_{kind}_LIBS += $(UBS_STDCELL_DIR)/{liberty_name(corner)}")
    lines += ["# Synthesis and the resizer never map logic onto our cells (Yosys and OpenROAD both take the pattern).",
              f"export DONT_USE_CELLS += {DONT_USE}",
              "# Before floorplan our instances get their supplies, then dont_touch: never swapped or removed.",
              "# A design with a PRE_FLOORPLAN_TCL of its own sources $::env(UBS_PRE_FLOORPLAN_TCL) from it.",
              f"export UBS_PRE_FLOORPLAN_TCL := $(UBS_STDCELL_DIR)/{PRE_FLOORPLAN}",
              "export PRE_FLOORPLAN_TCL ?= $(UBS_PRE_FLOORPLAN_TCL)", ""]
    return "\n".join(lines)


def pre_floorplan_text(power, ground) -> str:
    return "\n".join([
        f"# {NAME}: keep our cells through OpenROAD-flow-scripts (lib/orfs.mk names this PRE_FLOORPLAN_TCL).",
        "# Supplies first: dont_touch before global_connect leaves the instances unpowered.",
        f"add_global_connection -net {{{power}}} -pin_pattern {{^{power}$}} -power",
        f"add_global_connection -net {{{ground}}} -pin_pattern {{^{ground}$}} -ground",
        "global_connect",
        f'set_dont_touch [get_cells -hierarchical -filter "ref_name =~ {DONT_USE}"]', ""])


def texts(cell_list, corners) -> dict:
    """{file name in lib/: text} merged from the committed views of cell_list."""
    cell_list = sorted(cell_list, key=lambda c: c.name)
    supply = spec.load()["supply"]
    out = {f"{NAME}.lef": lef_text(cell_list), f"{NAME}.v": verilog_text(cell_list), f"{NAME}.cdl": cdl_text(cell_list),
           "orfs.mk": orfs_mk_text(corners), PRE_FLOORPLAN: pre_floorplan_text(supply["power"], supply["ground"])}
    out.update({liberty_name(c): liberty_text(cell_list, c) for c in corners})
    return out


def write(folder, made: dict) -> list:
    """Write each file through a temporary name; returns the paths."""
    return [files.write_text(Path(folder) / name, text) for name, text in sorted(made.items())]


def merge_gds(sources: dict, out) -> Path:
    """sources: {cell name: its GDS}. Each cell with what it references goes into one library, written to out."""
    merged, owner = None, {}
    for name, path in sorted(sources.items()):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: no layout of {name} (`make cells` builds it)")
        lib = gdstk.read_gds(str(path))
        top = next((c for c in lib.cells if c.name == name), None)
        if top is None:
            raise ValueError(f"{path}: no cell {name}")
        if merged is None:
            merged = gdstk.Library(NAME, unit=lib.unit, precision=lib.precision)
        elif (lib.unit, lib.precision) != (merged.unit, merged.precision):
            raise ValueError(f"{path}: units {lib.unit}, {lib.precision} differ from the other cells'")
        for c in [top, *top.dependencies(True)]:
            if c.name in owner:
                raise ValueError(f"{path}: cell {c.name} is also in {owner[c.name]}")
            owner[c.name] = path
            merged.add(c)
    if merged is None:
        raise ValueError("no cells to merge")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    merged.write_gds(str(tmp), timestamp=STAMP)
    os.replace(tmp, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ubs.views.library",
                                     description="Merge every cell's views into lib/ and their layouts into one GDS.")
    parser.add_argument("--gds-from", type=Path, default=cells.BUILD, metavar="DIR",
                        help="read DIR/<cell>/<cell>.gds, write DIR/lib/ubs_stdcell.gds (default build/)")
    args = parser.parse_args(argv)
    try:
        kit.root()
        names = cells.names()
        made = texts([cells.load(n) for n in names], spec.characterized())
        gds = merge_gds({n: args.gds_from / n / f"{n}.gds" for n in names}, gds_path(args.gds_from))
        write(LIB, made)
    except (kit.NoKit, OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{NAME}: {len(names)} cells into {len(made)} files in {LIB} and {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
