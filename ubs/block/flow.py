"""Floor 5: the block flow. ORFS places and routes the demo block around our cell, reading the library as a user
does (its config.mk includes lib/orfs.mk); the kit's decks check the merged GDS (DRC, LVS); OpenRCX extracts each
characterized corner with the kit's rules for it and OpenSTA times it with the kit's Liberty and ours.

    result = run(run_dir)            # BlockResult; result.ok is the verdict
"""
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ubs import files, kit
from ubs.block import constraints, design
from ubs.signoff import drc, lvs
from ubs.views import lef as lef_view

MODULE = "mbedec_demo"
CORE_UM = 60.0
FILL_CELLS = "sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8"
# The platform's grid with straps at a pitch that fits a 60 um core (its own 75.6 um pitch does not).
PDN_TCL = """add_global_connection -net {{{power}}} -pin_pattern {{^{power}$}} -power
add_global_connection -net {{{ground}}} -pin_pattern {{^{ground}$}} -ground
global_connect
set_voltage_domain -name {{CORE}} -power {{{power}}} -ground {{{ground}}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{TopMetal1 TopMetal2}}
add_pdn_ring -grid {{grid}} -layers {{TopMetal1 TopMetal2}} -widths {{5.0}} -spacings {{2.0}} -core_offsets {{4.5}}
add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{0.44}} -followpins -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal1}} -width {{2.2}} -pitch {{20.0}} -offset {{8.0}} -extend_to_core_ring
add_pdn_stripe -grid {{grid}} -layer {{TopMetal2}} -width {{2.2}} -pitch {{20.0}} -offset {{8.0}} -extend_to_core_ring
add_pdn_connect -grid {{grid}} -layers {{Metal1 TopMetal1}}
add_pdn_connect -grid {{grid}} -layers {{TopMetal1 TopMetal2}}
"""


@dataclass
class StaResult:
    corner: str
    wns: float = None
    tns: float = None
    hold_wns: float = None
    setup_slack: float = None                      # worst slack, max paths
    hold_slack: float = None                       # worst slack, min paths
    errors: list = field(default_factory=list)     # Error / Warning lines of the sta log
    arcs: dict = field(default_factory=dict)       # "u_cell_0/A->Y" -> True if a timed path runs through it
    report: Path = None

    @property
    def ok(self):
        return not self.errors and bool(self.arcs) and all(self.arcs.values()) and self.wns is not None


@dataclass
class BlockResult:
    run_dir: Path
    cell: str
    gds: Path = None
    drc_total: int = None
    drc_counts: dict = field(default_factory=dict)
    lvs_match: bool = None
    lvs_reasons: list = field(default_factory=list)
    sta: dict = field(default_factory=dict)          # corner -> StaResult
    seconds: dict = field(default_factory=dict)      # step -> wall time

    @property
    def ok(self):
        return self.drc_total == 0 and bool(self.lvs_match) and bool(self.sta) and all(s.ok for s in self.sta.values())

    def summary(self) -> str:
        lines = [f"block {MODULE} around {self.cell} in {self.run_dir}",
                 f"  DRC {self.drc_total} {self.drc_counts or ''}", f"  LVS {'match' if self.lvs_match else 'MISMATCH ' + '; '.join(self.lvs_reasons[:3])}"]
        for s in self.sta.values():
            lines.append(f"  STA {s.corner}: WNS {s.wns} TNS {s.tns} (worst slack setup {s.setup_slack} "
                         f"hold {s.hold_slack}), "
                         f"arcs {sum(s.arcs.values())}/{len(s.arcs)}, problems {len(s.errors)}")
        lines.append("  seconds " + ", ".join(f"{k} {v:.0f}" for k, v in self.seconds.items()))
        return "\n".join(lines)


def _env():
    env = kit.env()
    env["FLOW_HOME"] = env.get("FLOW_HOME", "/opt/orfs/flow")
    return env


def _sh(cmd, log: Path, cwd=None, check=True):
    with open(log, "w") as out:
        proc = subprocess.run([str(c) for c in cmd], stdout=out, stderr=subprocess.STDOUT, cwd=cwd, env=_env())
    if check and proc.returncode:
        tail = "".join(log.read_text().splitlines(True)[-30:])
        raise RuntimeError(f"{cmd[0]} failed ({proc.returncode}), see {log}:\n{tail}")
    return proc.returncode


def _fresh(path: Path) -> Path:
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def prepare(run_dir: Path, cell: design.CustomCell, count: int) -> Path:
    """Write the Verilog, SDC, PDN script and config.mk into run_dir/src; returns config.mk. The cell comes in as
    the library ships it: config.mk includes lib/orfs.mk (LEF checked against the GDS here, Liberty, DONT_USE_CELLS,
    PRE_FLOORPLAN_TCL) with the fragment's GDS variable pointed at cell.gds."""
    src = run_dir / "src"
    src.mkdir(parents=True, exist_ok=True)
    problems = lef_view.check_pins(cell.lef, cell.gds, cell.name)
    if problems:
        raise RuntimeError(f"LEF of {cell.name}: " + "; ".join(problems))
    verilog = files.write_text(src / f"{MODULE}.v", design.verilog(MODULE, cell, count))
    sdc = files.write_text(src / f"{MODULE}.sdc", constraints.sdc_text())
    spec = constraints.load_spec()
    power, ground = spec["supply"]["power"], spec["supply"]["ground"]
    pdn = files.write_text(src / "pdn.tcl", PDN_TCL.format(power=power, ground=ground))
    margin = 17.5  # the platform's CORE_MARGIN: room for its TopMetal power ring
    rows = int(CORE_UM / kit.row_height())
    core_top = margin + rows * kit.row_height()
    die = 2 * margin + CORE_UM
    settings = constraints.flow_settings(
        MODULE, verilog, sdc, cell.gds,
        DIE_AREA=f"0 0 {die:g} {die:g}", CORE_AREA=f"{margin:g} {margin:g} {margin + CORE_UM:g} {core_top:g}",
        FILL_CELLS=FILL_CELLS, PDN_TCL=pdn, PLACE_DENSITY="0.65")
    return files.write_text(src / "config.mk", constraints.config_mk_text(settings))


def results_dir(run_dir: Path) -> Path:
    return run_dir / "flow" / "results" / kit.KIT_NAME / MODULE / "base"


def place_and_route(run_dir: Path, config: Path, num_cores: int = 2) -> Path:
    """ORFS from synthesis to the merged GDS; returns 6_final.gds."""
    work = _fresh(run_dir / "flow")  # make would take stale results (a truncated 6_final.cdl, an old LEF) as current
    flow_home = _env()["FLOW_HOME"]
    _sh(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
         f"NUM_CORES={num_cores}", f"FLOW_HOME={flow_home}"], run_dir / "flow.log", cwd=flow_home)
    return results_dir(run_dir) / "6_final.gds"


def _openroad(script: str, folder: Path, name: str):
    tcl = files.write_text(folder / f"{name}.tcl", script)
    _sh(["openroad", "-exit", "-no_init", "-threads", "1", tcl], folder / f"{name}.log", cwd=folder)


def lvs_netlist(run_dir: Path, cell: design.CustomCell) -> Path:
    """openroad write_cdl (fillers included) of 6_final.odb, concatenated with the kit's CDL and ours."""
    folder = _fresh(run_dir / "lvs")
    top = folder / "top_only.cdl"
    masters = f"{kit.stdcell_cdl()} {Path(cell.cdl).resolve()}"
    _openroad(f"read_db {results_dir(run_dir) / '6_final.odb'}\n"
              f"write_cdl -include_fillers -masters {{{masters}}} {top}\n", folder, "write_cdl")
    parts = [top.read_text(), kit.stdcell_cdl().read_text(), Path(cell.cdl).read_text()]
    return files.write_text(folder / f"{MODULE}.cdl", "\n".join(parts))


def pins_on_datatype_2(gds: Path) -> int:
    """Copy any pin shapes the flow wrote on datatype 16 to datatype 2 (the kit decks read 2); returns how many."""
    layout = db.Layout()
    layout.read(str(gds))
    moved = 0
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != 16:
            continue
        target = layout.layer(info.layer, 2)
        for cell in layout.each_cell():
            for shape in cell.shapes(index).each():
                cell.shapes(target).insert(shape)
                moved += 1
    if moved:
        tmp = gds.with_name(gds.name + ".tmp.gds")
        layout.write(str(tmp))
        tmp.replace(gds)
    return moved


def extract(run_dir: Path, corner: str, rules: Path) -> Path:
    """OpenRCX on 6_final.odb with the kit's rules for this corner; returns the SPEF."""
    folder = run_dir / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / f"{corner}.spef"
    _openroad(f"read_db {results_dir(run_dir) / '6_final.odb'}\n"
              "define_process_corner -ext_model_index 0 X\n"
              f"extract_parasitics -ext_model_file {rules}\n"
              f"write_spef {spef}.tmp\n", folder, f"rcx_{corner}")
    Path(f"{spef}.tmp").replace(spef)
    return spef


def _arc_checks(cell: design.CustomCell, count: int):
    """(key, tcl) per instance, input pin and input edge: a max path must run through the pin and the output."""
    for i in range(count):
        inst = f"u_cell_{i}"
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                key = f"{inst}/{pin}({edge})->{cell.output}"
                yield key, (f"report_checks -path_delay max -{edge}_through [get_pins {inst}/{pin}] "
                            f"-through [get_pins {inst}/{cell.output}] -digits 3")


def sta_script(run_dir: Path, cell: design.CustomCell, count: int, corner: str, libs, spef: Path) -> str:
    final = results_dir(run_dir)
    lines = [f"read_liberty {lib}" for lib in libs]
    lines += [f"read_verilog {final / '6_final.v'}", f"link_design {MODULE}",
              f"read_sdc {run_dir / 'src' / f'{MODULE}.sdc'}", "set_propagated_clock [all_clocks]",
              f"read_spef {spef}",
              'puts "UBS_SECTION annotation"', "report_parasitic_annotation -report_unannotated",
              'puts "UBS_SECTION unconnected"',  # outputs with no net (CTS dummy loads) cannot be annotated
              "foreach pin [get_pins -hierarchical *] {",
              '  if {[get_property $pin direction] == "output" && [$pin net] == "NULL"} {',
              "    puts [get_full_name $pin]", "  }", "}",
              'puts "UBS_SECTION summary"', "report_wns -digits 3", "report_tns -digits 3",
              "report_wns -min -digits 3", "report_worst_slack -max -digits 3", "report_worst_slack -min -digits 3",
              'puts "UBS_SECTION setup"', "report_checks -path_delay max -fields {slew cap} -digits 3",
              'puts "UBS_SECTION hold"', "report_checks -path_delay min -fields {slew cap} -digits 3",
              'puts "UBS_SECTION limits"', "report_check_types -max_slew -max_capacitance -max_fanout -violators"]
    for i in range(count):
        for pin in cell.inputs:
            lines += [f'puts "UBS_SECTION edges u_cell_{i}/{pin}"',
                      f"report_edges -from [get_pins u_cell_{i}/{pin}] -to [get_pins u_cell_{i}/{cell.output}]"]
    for key, tcl in _arc_checks(cell, count):
        lines += [f'puts "UBS_SECTION arc {key}"', tcl]
    return "\n".join(lines) + "\n"


def _sections(text: str) -> dict:
    out, name = {}, "head"
    for line in text.splitlines():
        if line.startswith("UBS_SECTION "):
            name = line[len("UBS_SECTION "):]
            out[name] = []
        else:
            out.setdefault(name, []).append(line)
    return {k: "\n".join(v) for k, v in out.items()}


def _value(text, pattern):
    m = re.search(pattern, text, re.M)
    return float(m.group(1)) if m else None


def time_corner(run_dir: Path, cell: design.CustomCell, count: int, corner: str, libs, spef: Path) -> StaResult:
    """OpenSTA at one corner; problems are warnings/errors in its log, unannotated nets and limit violations."""
    folder = run_dir / "sta"
    tcl = files.write_text(folder / f"sta_{corner}.tcl", sta_script(run_dir, cell, count, corner, libs, spef))
    log = folder / f"sta_{corner}.log"
    _sh(["sta", "-exit", "-no_init", "-no_splash", tcl], log, cwd=folder, check=False)
    text = log.read_text()
    parts = _sections(text)
    result = StaResult(corner=corner, report=log)
    summary = parts.get("summary", "")
    result.wns = _value(summary, r"^wns max (\S+)")
    result.tns = _value(summary, r"^tns max (\S+)")
    result.hold_wns = _value(summary, r"^wns min (\S+)")
    result.setup_slack = _value(summary, r"^worst slack max (\S+)")
    result.hold_slack = _value(summary, r"^worst slack min (\S+)")
    result.errors = [l for l in text.splitlines() if re.match(r"\s*(Error|Warning)", l)]
    if "UBS_SECTION summary" not in text:
        result.errors.append("sta stopped before its reports")
    listed = [l.strip() for l in parts.get("annotation", "").splitlines() if l.startswith(" ")]
    unconnected = set(parts.get("unconnected", "").split())
    if "annotation" not in parts or set(listed) - unconnected:
        result.errors.append(f"SPEF leaves drivers unannotated: {sorted(set(listed) - unconnected)}")
    if re.search(r"VIOLATED", parts.get("limits", "")):
        result.errors.append("limit violations: " + parts["limits"].strip()[:500])
    for key, _ in _arc_checks(cell, count):
        inst = key.split("/")[0]
        body = parts.get(f"arc {key}", "")
        result.arcs[key] = f"{inst}/{cell.output} ({cell.name})" in body and "No paths found" not in body
    for i in range(count):
        for pin in cell.inputs:
            edges = parts.get(f"edges u_cell_{i}/{pin}", "")
            if not re.search(r"\d\.\d+", edges):
                result.errors.append(f"no timing arc u_cell_{i}/{pin} -> {cell.output} in the Liberty")
    return result


def run(run_dir, cell: design.CustomCell = None, count: int = 6, num_cores: int = 2) -> BlockResult:
    """The whole block flow in run_dir: views, ORFS, DRC, LVS, per-corner extraction and STA."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = cell or design.mbedec_cell()
    missing = cell.missing()
    if missing:
        raise FileNotFoundError(f"views of {cell.name} not built yet: {', '.join(missing)}")
    result = BlockResult(run_dir=run_dir, cell=cell.name)
    for stale in ("sta", "drc"):
        _fresh(run_dir / stale)
    clock = time.monotonic()

    def lap(step):
        nonlocal clock
        now = time.monotonic()
        result.seconds[step] = now - clock
        clock = now

    config = prepare(run_dir, cell, count)
    result.gds = place_and_route(run_dir, config, num_cores)
    pins_on_datatype_2(result.gds)
    lap("flow")
    checked = drc.run(result.gds, MODULE, run_dir / "drc")
    result.drc_total, result.drc_counts = checked.total, checked.counts
    lap("drc")
    compared = lvs.run(result.gds, lvs_netlist(run_dir, cell), MODULE, run_dir / "lvs" / "run")
    result.lvs_match, result.lvs_reasons = compared.match, compared.reasons
    lap("lvs")
    for corner, entry in constraints.corners(cell.libs).items():
        spef = extract(run_dir, corner, entry["rcx"])
        result.sta[corner] = time_corner(run_dir, cell, count, corner, entry["liberty"], spef)
    lap("sta")
    summary = run_dir / "summary.txt"
    files.write_text(summary, result.summary() + "\n")
    return result


def evidence(result: BlockResult, row_cells) -> dict:
    """The short report of the manifest's block check: met once the block is signed off and uses every row cell."""
    used = [result.cell]
    lacking = [c for c in row_cells if c not in used]
    corners = ", ".join(c for c, s in result.sta.items() if s.ok) or "no corner"
    return {"met": result.ok and not lacking, "cells": used, "drc_violations": result.drc_total,
            "lvs_match": bool(result.lvs_match), "timed": {c: s.ok for c, s in result.sta.items()},
            "measured": f"DRC {result.drc_total}, LVS {'match' if result.lvs_match else 'mismatch'}, timed at {corners}; "
                        f"uses {', '.join(used)}" + (f"; lacks {', '.join(lacking)}" if lacking else "")}
