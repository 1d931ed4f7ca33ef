"""The library as users get it (lib/): the committed files are what the committed per-cell views merge into; every
consumer reads them cleanly (OpenSTA, Yosys, OpenROAD, Icarus, Verilator); lib/orfs.mk's DONT_USE_CELLS pattern and
pre-floorplan script reach Yosys and OpenROAD; the merged GDS of this session's rebuilt cells holds every cell."""
import dataclasses
import re
import shutil
import subprocess

import gdstk
import pytest

from ubs import cells, kit, spec
from ubs.views import lef, library, verilog

CELLS = [cells.load(n) for n in cells.names()]
CORNERS = spec.characterized()
LIB = library.LIB
OUR_LEF, OUR_V = LIB / f"{library.NAME}.lef", LIB / f"{library.NAME}.v"
TECH_LEF = kit.path(*kit.STDCELL, "lef", "sg13g2_tech.lef")
PROBLEM = re.compile(r"^.*\b(?:warning|error)\b.*$", re.I | re.M)


def _run(cmd, cwd):
    """Exit code and the merged stdout/stderr of a tool run in cwd."""
    done = subprocess.run([str(c) for c in cmd], cwd=cwd, env=kit.env(), capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def _differing(folder) -> list:
    """Names of the merged files in folder whose text differs from (or is missing in) the committed lib/."""
    return sorted(p.name for p in folder.iterdir()
                  if not (LIB / p.name).is_file() or (LIB / p.name).read_text() != p.read_text())


# -- (a) lib/ is the merge of the committed views -----------------------------------------------------------

def test_committed_library_is_the_merge_of_the_committed_views(tmp_path):
    written = library.write(tmp_path, library.texts(CELLS, CORNERS))
    assert sorted(p.name for p in LIB.iterdir()) == sorted(p.name for p in written)
    assert _differing(tmp_path) == []


def test_a_doctored_cell_view_is_caught(tmp_path):
    """One Liberty value changed in a copy of a cell's views: the merge no longer equals lib/."""
    cell = CELLS[0]
    folder = shutil.copytree(cell.folder, tmp_path / "cells" / cell.name)
    view = folder / f"{cell.name}__{CORNERS[0]}.lib"
    text = view.read_text()
    m = re.search(r"cell_leakage_power : ([\d.]+);", text)
    view.write_text(text.replace(m.group(0), f"cell_leakage_power : {float(m.group(1)) * 2:g};", 1))
    doctored = [dataclasses.replace(c, folder=folder) if c is cell else c for c in CELLS]
    library.write(tmp_path / "lib", library.texts(doctored, CORNERS))
    assert _differing(tmp_path / "lib") == [library.liberty_name(CORNERS[0])]


def test_missing_corner_liberty_is_named():
    with pytest.raises(FileNotFoundError, match=rf"{CELLS[0].name}__typ_1p50V_25C\.lib: missing"):
        library.liberty_text(CELLS, "typ_1p50V_25C")


def test_two_corners_of_one_kind_are_refused():
    with pytest.raises(ValueError, match="typ_1p20V_25C and typ_1p50V_25C both go to ADDITIONAL_TYP_LIBS"):
        library.orfs_mk_text(["typ_1p20V_25C", "typ_1p50V_25C"])


# -- (b) every consumer reads the library cleanly -------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty(tmp_path, corner):
    lib = LIB / library.liberty_name(corner)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"UBS cells [llength [get_lib_cells {library.NAME}_{corner}/*]]\"\n")
    code, out = _run(["sta", "-exit", "-no_init", "-no_splash", script], tmp_path)
    assert code == 0 and PROBLEM.findall(out) == [], out
    assert f"UBS cells {len(CELLS)}" in out, out


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_the_liberty(tmp_path, corner):
    code, out = _run(["yosys", "-p", f"read_liberty -lib {LIB / library.liberty_name(corner)}"], tmp_path)
    assert code == 0 and PROBLEM.findall(out) == [], out
    assert f"Imported {len(CELLS)} cell types from liberty file" in out, out


def test_openroad_reads_the_lef_after_the_kits(tmp_path):
    lefs = [TECH_LEF, kit.stdcell_lef(), OUR_LEF]
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {p}\n" for p in lefs))
    code, out = _run(["openroad", "-exit", "-no_init", "-no_splash", script], tmp_path)
    assert code == 0 and PROBLEM.findall(out) == [], out
    assert f"{OUR_LEF}, created {len(CELLS)} library cells" in out, out


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic", "power_pins"])
def test_icarus_compiles_the_verilog(tmp_path, defines):
    """-T typ picks the typ of each min:typ:max delay, which Icarus otherwise warns it is choosing."""
    code, out = _run(["iverilog", "-T", "typ", *defines, "-o", tmp_path / "lib.vvp", OUR_V], tmp_path)
    assert code == 0 and out == "", out


def _top(power: bool) -> str:
    """A module instantiating every cell, each pin on a port of its own; with power, VDD and VSS too."""
    pins = {c.name: list(c.inputs) + list(c.outputs) for c in CELLS}
    supplies = ["VDD", "VSS"] if power else []
    ports = supplies + [f"{n}_{p}" for n, ps in pins.items() for p in ps]
    lines = ["`timescale 1ns/1ps", f"module ubs_top ({', '.join(ports)});"]
    if power:
        lines.append("  inout VDD, VSS;")
    for c in CELLS:
        lines += [f"  input {', '.join(f'{c.name}_{p}' for p in c.inputs)};",
                  f"  output {', '.join(f'{c.name}_{p}' for p in c.outputs)};"]
        conns = [f".{p}({c.name}_{p})" for p in pins[c.name]] + [f".{s}({s})" for s in supplies]
        lines.append(f"  {c.name} u_{c.name} ({', '.join(conns)});")
    return "\n".join(lines + ["endmodule", ""])


@pytest.mark.parametrize("power", [False, True], ids=["logic", "power_pins"])
def test_verilator_lints_the_verilog(tmp_path, power):
    """Read as a cell library (-v) under a design instantiating every cell: the way a design reads it. Linted as a
    top-level file it also draws DECLFILENAME (the file is named for the library) and, from two cells, MULTITOP."""
    (tmp_path / "ubs_top.v").write_text(_top(power))
    defines = ["-DUSE_POWER_PINS"] if power else []
    _, out = _run(["verilator", "--lint-only", "-Wall", *defines, "ubs_top.v", "-v", OUR_V], tmp_path)
    kinds = set(re.findall(r"^%Warning-(\w+):", out, re.M))
    errors = [l for l in re.findall(r"^%Error.*$", out, re.M) if not l.startswith("%Error: Exiting due to")]
    assert kinds == {"SPECIFYIGN"} and errors == [], out


# -- lib/orfs.mk: DONT_USE_CELLS and the pre-floorplan script --------------------------------------------------

def test_fragment_paths_follow_its_checkout(tmp_path):
    """lib/ copied into another checkout and included by a relative path: every path points into that checkout."""
    other = tmp_path / "elsewhere"
    shutil.copytree(LIB, other / "lib")
    (tmp_path / "design").mkdir()
    names = ["ADDITIONAL_LEFS", "ADDITIONAL_GDS", "PRE_FLOORPLAN_TCL",
             *(f"ADDITIONAL_{library.flow_kind(c)}_LIBS" for c in CORNERS)]
    (tmp_path / "design" / "config.mk").write_text("include ../elsewhere/lib/orfs.mk\n"
                                                  + "".join(f"$(info {n}=$({n}))\n" for n in names) + "all: ;@:\n")
    code, out = _run(["make", "-s", "-f", "config.mk"], tmp_path / "design")
    values = dict(re.findall(r"^(\w+)=(.*)$", out, re.M))
    assert code == 0 and values["ADDITIONAL_GDS"] == str(other / "build" / "lib" / f"{library.NAME}.gds"), out
    assert values["ADDITIONAL_LEFS"] == str(other / "lib" / OUR_LEF.name)
    assert values["PRE_FLOORPLAN_TCL"] == str(other / "lib" / library.PRE_FLOORPLAN)
    for c in CORNERS:
        assert values[f"ADDITIONAL_{library.flow_kind(c)}_LIBS"] == str(other / "lib" / library.liberty_name(c))


def test_dont_use_pattern_keeps_yosys_abc_off_our_cells(tmp_path):
    """Each cell's function synthesized with the kit's and our Liberty: with the fragment's pattern no cell of ours
    is used; without it abc takes at least one (so the check can fail)."""
    libs = [kit.liberty(CORNERS[0]), LIB / library.liberty_name(CORNERS[0])]
    used = {}
    for dont_use in ([], ["-dont_use", library.DONT_USE]):
        for c in CELLS:
            outs = ", ".join(c.outputs)
            (tmp_path / "f.v").write_text(f"module f ({', '.join(c.inputs)}, {outs});\n"
                                          f"  input {', '.join(c.inputs)};\n  output {outs};\n"
                                          + "".join(f"  assign {o} = {verilog.verilog_expr(f)};\n"
                                                    for o, f in c.outputs.items()) + "endmodule\n")
            abc = " ".join(["abc", *(f"-liberty {p}" for p in libs), *dont_use])
            code, log = _run(["yosys", "-p", f"read_liberty -lib {' '.join(map(str, libs))}; read_verilog f.v; "
                              f"synth -top f; {abc}; stat"], tmp_path)
            assert code == 0, log
            used[(bool(dont_use), c.name)] = re.findall(r"^\s+\d+\s.*\b(ubs_\w+)\s*$", log, re.M)
    assert not any(v for (du, _), v in used.items() if du), used
    assert any(v for (du, _), v in used.items() if not du), used


def test_dont_use_pattern_and_pre_floorplan_script_in_openroad(tmp_path):
    """set_dont_use with the fragment's pattern marks every cell; the fragment's PRE_FLOORPLAN_TCL connects each
    instance's supplies and then marks it dont_touch."""
    (tmp_path / "ubs_top.v").write_text(_top(power=False))
    supply = spec.load()["supply"]
    lines = [f"read_lef {p}" for p in (TECH_LEF, kit.stdcell_lef(), OUR_LEF)]
    lines += [f"read_liberty {kit.liberty(CORNERS[0])}", f"read_liberty {LIB / library.liberty_name(CORNERS[0])}",
              "read_verilog ubs_top.v", "link_design ubs_top", f"set_dont_use {{{library.DONT_USE}}}",
              "report_dont_use", f"source {LIB / library.PRE_FLOORPLAN}",
              "foreach inst [[ord::get_db_block] getInsts] {",
              "  set nets {}",
              f"  foreach pin {{{supply['power']} {supply['ground']}}} {{",
              "    set net [[$inst findITerm $pin] getNet]",
              '    lappend nets [expr {$net eq "NULL" ? "-" : [$net getName]}]', "  }",
              '  puts "UBS [[$inst getMaster] getName] [$inst isDoNotTouch] $nets"', "}"]
    (tmp_path / "t.tcl").write_text("\n".join(lines) + "\n")
    code, out = _run(["openroad", "-exit", "-no_init", "-no_splash", "t.tcl"], tmp_path)
    assert code == 0 and PROBLEM.findall(out) == [], out
    listed = out.split("Don't Use Cells:")[1].split()
    assert all(c.name in listed for c in CELLS), out
    found = sorted(re.findall(r"^UBS (\S+) (\d) (.*)$", out, re.M))
    assert found == sorted((c.name, "1", f"{supply['power']} {supply['ground']}") for c in CELLS), out


# -- (c) the merged GDS ---------------------------------------------------------------------------------------

def test_merged_gds_holds_every_cell_with_its_boundary(built):
    """This session's rebuilt layouts (build/test/<cell>/<cell>.gds) merged into build/test/lib/ubs_stdcell.gds, as
    `python3 -m ubs.views.library --gds-from build/test` does; each cell has its prBoundary at the LEF's SIZE."""
    assert built, "the first CI stage builds its cells before the library is merged"
    folder = next(iter(built.values())).out.parent
    gds = library.merge_gds({n: b.gds for n, b in built.items()}, library.gds_path(folder))
    read = gdstk.read_gds(str(gds))
    assert sorted(c.name for c in read.top_level()) == sorted(built)
    merged = {c.name: c for c in read.cells}
    macros = lef.read_lef_pins(OUR_LEF)
    layer, datatype = kit.layers()["prBoundary"]
    for name in built:
        boxes = [p.bounding_box() for p in merged[name].polygons if (p.layer, p.datatype) == (layer, datatype)]
        assert len(boxes) == 1, f"{name}: prBoundary {boxes}"
        (x0, y0), (x1, y1) = boxes[0]
        assert (round(x0, 4), round(y0, 4)) == (0, 0), name
        assert (round(x1 - x0, 4), round(y1 - y0, 4)) == macros[name]["size"], name
        assert lef.check_pins(OUR_LEF, gds, name) == [], name
