"""Floor 3: a path, timed two ways. Can a cell's Liberty be trusted in a block?

The bench is three cells: a kit sg13g2_inv_2 drives one input pin of our cell, the output under test drives a
kit sg13g2_inv_1 with 10 fF on its output. Both ways time the same circuit:

    in_<P> --[sg13g2_inv_2 u_drv_<P>]-- p_<P> --[our cell u_dut]-- o_<Q> --[sg13g2_inv_1 u_load_<Q>]-- y_<Q> (10 fF)

Every input of our cell has its own inv_2 driver and every output its own inv_1 and 10 fF, in both ways, so one
fixed circuit holds every arc: a side input is held at its state by its inv_2 with a constant input (in a block a
gate holds it; for a pass-transistor cell the side driver feeds the output through the passes), other outputs see
the same load as the one under test.

  (a) OpenSTA with the kit's Liberty and ours, on a Verilog netlist of that circuit: `set_input_transition` at the
      inv_2 inputs, `set_load` on every inv_1 output, the side pins of our cell by `set_case_analysis`; arrival at
      y_<Q> for a rise and a fall at in_<P> (unconstrained paths). `report_edges` lists what each timing group of
      our arc gives under that case analysis, so it shows which group (when-conditioned or default) set the delay.
  (b) ngspice, one process per corner for every arc: the kit's schematic netlist for the kit cells, our extracted
      netlist for ours, in_<P> a linear ramp with the same 20-80 % transition as (a), a fixed time step (accuracy
      is set by the maximum step, KIT-NOTES), 50 %-50 % crossings read with `meas`, each arc and edge a `tran` of
      its own from the DC point after `alter` of the input sources.

The two agree when |STA - SPICE| <= max(5 % of SPICE, 3 ps) on the whole path; the segment delays (the inv_2,
our cell, the inv_1) and the slews at each node are reported both ways, so a disagreement is located: a wrong pin
capacitance in our Liberty shows on the inv_2 segment (STA computes its delay from that capacitance), a wrong
table on ours, a wrong output slew on the inv_1.

    arcs = [Arc("A", "PP", {"B": 0, "X1": 1, "X2P": 1, "ZP": 0}), ...]
    result = time_path(cell, netlist, corner, our_liberty, arcs, run_dir)     # PathResult
    result.ok; result.rows[k].sta.delay, .spice.delay, .segments; result.summary()
"""
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from ubs import files, jobs, kit, spice
from ubs.char import netlist as netlist_mod
from ubs.views import liberty

DRIVER = "sg13g2_inv_2"          # ports Y A VDD VSS in the kit's spice netlist
LOAD_CELL = "sg13g2_inv_1"
LOAD_PF = 0.010                  # on the inv_1 output
SLEW_NS = 0.0966                 # 20-80 % transition at the inv_2 input: an index point of the kit's tables
REL_TOL = 0.05                   # the gate: 5 % of the SPICE delay ...
ABS_TOL_NS = 0.003               # ... or 3 ps, whichever is larger
TMAX_S = 1e-12                   # ngspice's fixed maximum step
T0_S = 50e-12                    # the input ramp starts here
WINDOW_S = 5e-9                  # at most this long after the ramp ends ...
SETTLED = 0.998                  # ... each run stops once y_<Q> is this close to its new rail
EDGES = ("rise", "fall")         # the edge at the path input in_<P>
SEGMENTS = ("driver", "cell", "load")


class PathError(RuntimeError):
    """A missing tool or file, a pin the cell does not have, or a run that did not time the path."""


class Arc(NamedTuple):
    """One timing arc of our cell: input pin -> output pin, every other input held at side[pin] (0 or 1)."""
    pin: str
    output: str
    side: dict

    def tag(self) -> str:
        return f"{self.pin}->{self.output} " + (" ".join(f"{p}={v}" for p, v in sorted(self.side.items())) or "-")


@dataclass
class Timing:
    """One way's figures for one arc and input edge (ns): the delay in_<P> -> y_<Q> at 50 %, its three segments
    (driver in_<P> -> p_<P>, cell p_<P> -> o_<Q>, load o_<Q> -> y_<Q>), the edge ('rise'/'fall') and 20-80 % slew
    at p_<P>, o_<Q>, y_<Q> (keys 'p', 'o', 'y'). extra, STA: 'dut_in_slew' (ns) and 'dut_load' (pF) where our
    arc's tables are read, 'driver_load' (pF, the inv_2's load: our pin capacitance), 'groups' [(when or
    'default', ns)] as report_edges lists the enabled groups of our arc for this transition, 'used_group' the one
    whose delay the path took; SPICE: 'side_deviation_v' {pin: largest excursion of a held side input}."""
    delay: float
    segments: dict
    edges: dict
    slews: dict
    extra: dict = field(default_factory=dict)


@dataclass
class Row:
    arc: Arc
    edge: str                    # at the path input
    sta: Timing
    spice: Timing

    @property
    def error_ns(self) -> float:
        return self.sta.delay - self.spice.delay

    @property
    def error_rel(self) -> float:
        return self.sta.delay / self.spice.delay - 1

    @property
    def ok(self) -> bool:
        return self.sta.edges == self.spice.edges and agrees(self.sta.delay, self.spice.delay)

    def text(self) -> str:
        seg = " ".join(f"{s} {self.sta.segments[s] * 1e3:6.1f}/{self.spice.segments[s] * 1e3:6.1f}" for s in SEGMENTS)
        edges = "" if self.sta.edges == self.spice.edges else f"  EDGES STA {self.sta.edges} SPICE {self.spice.edges}"
        used = self.sta.extra.get("used_group")
        return (f"{'ok  ' if self.ok else 'FAIL'} {self.arc.tag():40s} in {self.edge:4s} "
                f"STA {self.sta.delay * 1e3:7.2f} ps SPICE {self.spice.delay * 1e3:7.2f} ps "
                f"({100 * self.error_rel:+5.2f} %, {self.error_ns * 1e3:+5.2f} ps); ps STA/SPICE: {seg}"
                + (f"; group {used}" if used else "") + edges)


@dataclass
class PathResult:
    cell: str
    corner: str
    rows: list
    run_dir: Path
    seconds: dict                # 'sta', 'spice': wall time of each tool run (one thread each)
    warnings: list = field(default_factory=list)   # OpenSTA warning lines

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(r.ok for r in self.rows)

    def arcs(self) -> list:
        """The arcs timed, in order (each row is one of them at one input edge)."""
        out = []
        for r in self.rows:
            if r.arc not in out:
                out.append(r.arc)
        return out

    def worst(self) -> Row:
        return max(self.rows, key=lambda r: abs(r.error_rel))

    def summary(self) -> str:
        head = (f"{self.cell} at {self.corner}: {len(self.rows)} arc edges, "
                f"worst {100 * self.worst().error_rel:+.2f} % ({self.worst().arc.tag()} in {self.worst().edge}); "
                f"STA {self.seconds.get('sta', 0):.1f} s, ngspice {self.seconds.get('spice', 0):.1f} s")
        return "\n".join([head] + ["  " + r.text() for r in self.rows])


def agrees(sta_ns: float, spice_ns: float, rel: float = REL_TOL, abs_ns: float = ABS_TOL_NS) -> bool:
    """The gate: |STA - SPICE| within max(rel * SPICE, abs_ns)."""
    return abs(sta_ns - spice_ns) <= max(rel * abs(spice_ns), abs_ns)


# -- what the caller gives ---------------------------------------------------------------------------------------
def _cell_group(lib_path, cell: str) -> dict:
    """The parsed `cell (name)` group of a Liberty file (ubs.views.liberty.parse: plain Liberty syntax)."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise PathError(f"Liberty {lib_path} does not exist")
    try:
        lib = liberty.parse(lib_path.read_text())
    except (ValueError, IndexError) as e:
        raise PathError(f"Liberty {lib_path} is unreadable: {e}") from None
    c = next((g for g in lib["groups"] if g["type"] == "cell" and g["name"] == cell), None)
    if c is None:
        raise PathError(f"Liberty {lib_path} has no cell {cell}")
    return c


def liberty_pins(lib_path, cell: str) -> dict:
    """{'inputs': [...], 'outputs': [...]} of a cell in a Liberty file (pin directions, in file order)."""
    pins = [g for g in _cell_group(lib_path, cell)["groups"] if g["type"] == "pin"]
    return {"inputs": [g["name"] for g in pins if g["attrs"].get("direction") == "input"],
            "outputs": [g["name"] for g in pins if g["attrs"].get("direction") == "output"]}


def liberty_arcs(lib_path, cell: str) -> list:
    """Every timing group of a cell: [(related pin, output, when or None, timing_sense)] in file order."""
    return [(t["attrs"]["related_pin"], pin["name"], t["attrs"].get("when"), t["attrs"].get("timing_sense"))
            for pin in _cell_group(lib_path, cell)["groups"] if pin["type"] == "pin"
            for t in pin["groups"] if t["type"] == "timing"]


def table_point(index_1, index_2, slew, load) -> tuple:
    """((i, j), bracket): the table point that weighs most in OpenSTA's bilinear lookup at (slew, load), and the
    four points it interpolates between."""
    def side(index, x):
        k = max(0, min(len(index) - 2, next((n for n in range(len(index) - 1) if x <= index[n + 1]), len(index) - 2)))
        w = (index[k + 1] - x) / (index[k + 1] - index[k])
        return (k, w), (k + 1, 1 - w)
    pairs = [((i, j), wi * wj) for i, wi in side(index_1, slew) for j, wj in side(index_2, load)]
    return max(pairs, key=lambda p: p[1])[0], sorted(p for p, _ in pairs)


def our_table(lib_path, cell: str, output: str, pin: str, kind: str) -> tuple:
    """(index_1, index_2, values) of one table of our arc pin -> output ('cell_rise', ...): the one use of
    ubs.views.liberty.read_cell here (its arcs are per related pin of the single output for now)."""
    c = liberty.read_cell(lib_path, cell)
    arcs = c["arcs"].get(output, c["arcs"])           # arcs[output][pin] once read_cell is per output
    if pin not in arcs:
        raise PathError(f"Liberty {lib_path}: {cell} has no arc {pin} -> {output}")
    return c["index_1"], c["index_2"], arcs[pin][kind]


def table_arcs(result: dict) -> list:
    """The arcs a characterization result (ubs.char.characterize, result.json) made its tables under, per output
    and pin: each distinct side state of table_state[out_edge]['side'] (two arcs where the rise and fall tables
    were made under different states), or, for a non-unate arc written as when-conditioned groups, the states
    each group's tables were made under (arc['when'][when]['table_state'])."""
    out = []
    for output, by_pin in result["arcs"].items():
        for pin, arc in by_pin.items():
            states = [t["side"] for t in arc.get("table_state", {}).values()]
            states += [t["side"] for w in arc.get("when", {}).values() for t in w.get("table_state", {}).values()]
            if not states:
                raise PathError(f"result of {result.get('cell')}: arc {pin} -> {output} names no side state")
            seen = []
            for side in states:
                side = {p: int(v) for p, v in side.items()}
                if side not in seen:
                    seen.append(side)
                    out.append(Arc(pin, output, side))
    return out


def check_arcs(arcs, inputs, outputs, where) -> list:
    """Arcs as Arc tuples, each naming a pin and output the cell has and a 0/1 state for every other input."""
    checked = []
    for a in arcs:
        a = Arc(*a)
        if a.pin not in inputs:
            raise PathError(f"{where}: arc {a.pin}->{a.output}: unknown input pin {a.pin} (inputs {inputs})")
        if a.output not in outputs:
            raise PathError(f"{where}: arc {a.pin}->{a.output}: unknown output pin {a.output} (outputs {outputs})")
        want = set(inputs) - {a.pin}
        if set(a.side) != want:
            raise PathError(f"{where}: arc {a.pin}->{a.output}: side state must give every other input "
                            f"{sorted(want)}, got {sorted(a.side)}")
        if any(v not in (0, 1) for v in a.side.values()):
            raise PathError(f"{where}: arc {a.pin}->{a.output}: side values must be 0 or 1, got {a.side}")
        checked.append(Arc(a.pin, a.output, {p: int(a.side[p]) for p in inputs if p != a.pin}))
    if not checked:
        raise PathError(f"{where}: no arcs given")
    return checked


# -- (a) OpenSTA -------------------------------------------------------------------------------------------------
def verilog_text(cell: str, inputs, outputs, module: str = "ubs_path") -> str:
    ports = [f"in_{p}" for p in inputs] + [f"y_{q}" for q in outputs]
    lines = [f"// the path bench around {cell} (ubs.char.path)", f"module {module} ({', '.join(ports)});"]
    lines += [f"  input in_{p};" for p in inputs] + [f"  output y_{q};" for q in outputs]
    lines += [f"  wire p_{p};" for p in inputs] + [f"  wire o_{q};" for q in outputs]
    lines += [f"  {DRIVER} u_drv_{p} (.A(in_{p}), .Y(p_{p}));" for p in inputs]
    conns = ", ".join([f".{p}(p_{p})" for p in inputs] + [f".{q}(o_{q})" for q in outputs])
    lines.append(f"  {cell} u_dut ({conns});")
    lines += [f"  {LOAD_CELL} u_load_{q} (.A(o_{q}), .Y(y_{q}));" for q in outputs]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(kit_lib, our_lib, verilog, arcs, slew_ns, load_pf, module="ubs_path") -> str:
    """OpenSTA (3.1.0) under set_case_analysis: a timing group whose `when` is false is disabled; when one group's
    `when` is true the default (unconditioned) group of the same pins is left out of the path search, though
    report_edges still lists it as enabled (tests/test_path.py triples a default group to show it)."""
    lines = [f"read_liberty {kit_lib}", f"read_liberty {our_lib}", f"read_verilog {verilog}",
             f"link_design {module}", f"set_input_transition {slew_ns:.6g} [all_inputs]",
             f"set_load {load_pf:.6g} [all_outputs]", 'puts "UBS_SECTION ready"']
    for k, a in enumerate(arcs):
        pins = " ".join(f"u_dut/{p}" for p in a.side)
        for p, v in a.side.items():
            lines.append(f"set_case_analysis {v} [get_pins u_dut/{p}]")
        for edge in EDGES:
            lines += [f'puts "UBS_SECTION {k} {edge}"',
                      f"report_checks -unconstrained -{edge}_from [get_ports in_{a.pin}] -to [get_ports y_{a.output}] "
                      "-fields {slew cap input_pin} -digits 6 -no_line_splits"]
        lines += [f'puts "UBS_SECTION {k} groups"',
                  f"report_edges -from [get_pins u_dut/{a.pin}] -to [get_pins u_dut/{a.output}] -digits 6"]
        if pins:
            lines.append(f"unset_case_analysis [get_pins {{{pins}}}]")
    lines.append('puts "UBS_SECTION end"')
    return "\n".join(lines) + "\n"


def sections(text: str) -> dict:
    out, name = {}, "head"
    for line in text.splitlines():
        if line.startswith("UBS_SECTION "):
            name = line[len("UBS_SECTION "):].strip()
            out[name] = []
        else:
            out.setdefault(name, []).append(line)
    return {k: "\n".join(v) for k, v in out.items()}


PATH_LINE = re.compile(r"^\s*(?:(?P<cap>-?[\d.]+)\s+)?(?P<slew>-?[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>-?[\d.]+)"
                       r"\s+(?P<edge>[\^v])\s+(?P<pin>\S+)")
GROUP_HEAD = re.compile(r"^(\S+) -> (\S+) (\S+)$")
GROUP_ARC = re.compile(r"^\s+([\^v]) -> ([\^v]) (-?[\d.]+):(-?[\d.]+)(\s+disabled)?\s*$")
EDGE = {"^": "rise", "v": "fall"}


def parse_path(text: str) -> dict:
    """{pin: {'edge', 'arrival', 'slew', 'cap'}} from one report_checks -fields {slew cap} (ns, pF)."""
    points = {}
    for line in text.splitlines():
        m = PATH_LINE.match(line)
        if m:
            points[m.group("pin")] = {"edge": EDGE[m.group("edge")], "arrival": float(m.group("time")),
                                      "slew": float(m.group("slew")),
                                      "cap": float(m.group("cap")) if m.group("cap") else None}
    return points


def parse_groups(text: str) -> list:
    """report_edges: [{'cond': when or None, 'disabled': bool, 'arcs': {(in_edge, out_edge): (ns, disabled)}}]."""
    groups = []
    for line in text.splitlines():
        if GROUP_HEAD.match(line):
            groups.append({"cond": None, "disabled": False, "arcs": {}})
        elif not groups:
            continue
        elif line.strip() == "Disabled by constant":
            groups[-1]["disabled"] = True
        elif line.strip().startswith("Condition:"):
            groups[-1]["cond"] = line.split(":", 1)[1].strip()
        else:
            m = GROUP_ARC.match(line)
            if m:
                groups[-1]["arcs"][(EDGE[m.group(1)], EDGE[m.group(2)])] = (float(m.group(4)), bool(m.group(5)))
    return groups


def _sta_exe() -> str:
    exe = shutil.which("sta")
    if not exe:
        raise PathError("OpenSTA (sta) is not on PATH; the path bench needs it")
    return exe


def sta_paths(cell: str, corner: str, our_lib, arcs, run_dir, slew_ns=SLEW_NS, load_pf=LOAD_PF,
              kit_lib=None, name=None) -> tuple:
    """(a): ({(k, edge): Timing}, warnings, seconds) for arcs[k] and the path-input edge, one OpenSTA run.
    kit_lib defaults to the kit's Liberty of the corner."""
    our_lib = Path(our_lib).resolve()
    pins = liberty_pins(our_lib, cell)
    arcs = check_arcs(arcs, pins["inputs"], pins["outputs"], str(our_lib))
    kit_lib = Path(kit_lib).resolve() if kit_lib else kit.liberty(corner)
    run_dir = Path(run_dir).resolve()
    v = files.write_text(run_dir / "path.v", verilog_text(cell, pins["inputs"], pins["outputs"]))
    name = name or f"sta_{corner}"
    tcl = files.write_text(run_dir / f"{name}.tcl",
                           sta_script(kit_lib, our_lib, v, arcs, slew_ns, load_pf))
    start = time.monotonic()
    proc = jobs.run([_sta_exe(), "-exit", "-no_init", "-no_splash", tcl.name], cwd=run_dir, env=kit.env(),
                    capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = proc.stdout + proc.stderr
    log = files.write_text(run_dir / f"{name}.log", text)
    errors = [l for l in text.splitlines() if re.match(r"\s*Error", l)]
    if proc.returncode or errors or "UBS_SECTION end" not in text:
        tail = "\n".join((errors or text.splitlines())[-10:])
        raise PathError(f"OpenSTA failed on {tcl} (exit {proc.returncode}), see {log}:\n{tail}")
    warnings = [l for l in text.splitlines() if re.match(r"\s*Warning", l)]
    parts = sections(text)
    out = {}
    for k, a in enumerate(arcs):
        groups = parse_groups(parts[f"{k} groups"])
        for edge in EDGES:
            pts = parse_path(parts[f"{k} {edge}"])
            need = [f"in_{a.pin}", f"u_dut/{a.pin}", f"u_dut/{a.output}", f"y_{a.output}"]
            if any(n not in pts for n in need):
                raise PathError(f"OpenSTA found no path in_{a.pin} ({edge}) -> y_{a.output} through "
                                f"u_dut/{a.pin} -> u_dut/{a.output} for arc {a.tag()} (see {log})")
            t_a, t_o, t_y = (pts[n]["arrival"] for n in need[1:])
            t_in = pts[f"in_{a.pin}"]["arrival"]
            d_cell = t_o - t_a
            edge_key = (pts[need[1]]["edge"], pts[need[2]]["edge"])
            enabled = [(g["cond"] or "default", g["arcs"][edge_key][0]) for g in groups
                       if edge_key in g["arcs"] and not g["arcs"][edge_key][1]]
            used = [name for name, d in enabled if abs(d - d_cell) <= 2e-6]
            if any(u != "default" for u in used):       # a true `when` leaves the default group out
                used = [u for u in used if u != "default"]
            out[(k, edge)] = Timing(
                delay=t_y - t_in, segments={"driver": t_a - t_in, "cell": d_cell, "load": t_y - t_o},
                edges={"p": pts[need[1]]["edge"], "o": pts[need[2]]["edge"], "y": pts[need[3]]["edge"]},
                slews={"p": pts[need[1]]["slew"], "o": pts[need[2]]["slew"], "y": pts[need[3]]["slew"]},
                extra={"dut_in_slew": pts[need[1]]["slew"],
                       "dut_load": next((p["cap"] for n, p in pts.items() if n == need[2]), None),
                       "driver_load": pts.get(f"u_drv_{a.pin}/Y", {}).get("cap"),
                       "groups": enabled, "used_group": "+".join(used) or "?"})
    return out, warnings, seconds


# -- (b) ngspice -------------------------------------------------------------------------------------------------
def _node(port, inputs, outputs):
    if port in inputs:
        return f"p_{port}".lower()
    if port in outputs:
        return f"o_{port}".lower()
    if port.upper() in ("VDD", "VSS"):
        return port.lower()
    raise PathError(f"port {port} is neither an input, an output nor a supply")


def spice_deck(cell_text: str, cell: str, ports, inputs, outputs, corner: dict, arcs, slew_ns=SLEW_NS,
               load_pf=LOAD_PF, tmax=TMAX_S, window=WINDOW_S) -> tuple:
    """(deck text, [(k, edge, run index)], tstop): every arc and edge one `tran` of one ngspice process."""
    v = corner["voltage"]
    ramp = slew_ns * 1e-9 / 0.6                      # 0-100 % time of a linear ramp with this 20-80 % slew
    tstop = T0_S + ramp + window
    lines = [f"* ubs path bench: {DRIVER} -> {cell} -> {LOAD_CELL} + {load_pf} pF at {corner['name']}",
             spice.model_lines(corner).rstrip(),
             f'.include "{kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice")}"', cell_text.rstrip(),
             f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for p in inputs:
        n = p.lower()
        lines += [f"VIN_{n} in_{n} 0 pwl(0 0 1 0)", f"XDRV_{n} p_{n} in_{n} vdd vss {DRIVER}"]
    lines.append(f"XDUT {' '.join(_node(p, inputs, outputs) for p in ports)} {cell}")
    for q in outputs:
        n = q.lower()
        lines += [f"XLOAD_{n} y_{n} o_{n} vdd vss {LOAD_CELL}", f"CLOAD_{n} y_{n} 0 {load_pf * 1e-12:.6e}"]
    lines += [".control", "set numdgt=10"]
    runs = []
    for k, a in enumerate(arcs):
        for edge in EDGES:
            r = len(runs)
            runs.append((k, edge, r))
            v0, v1 = (0.0, v) if edge == "rise" else (v, 0.0)
            for p in inputs:
                if p == a.pin:
                    pwl = f"0 {v0} {T0_S:.6e} {v0} {T0_S + ramp:.6e} {v1}"
                else:                                  # the inv_2 inverts: its input is the complement
                    level = 0.0 if a.side[p] else v
                    pwl = f"0 {level} 1 {level}"
                lines.append(f"alter @vin_{p.lower()}[pwl] = [ {pwl} ]")
            nodes = {"in": f"in_{a.pin.lower()}", "p": f"p_{a.pin.lower()}", "o": f"o_{a.output.lower()}",
                     "y": f"y_{a.output.lower()}"}
            y, vh = nodes["y"], v / 2                  # stop once y has settled, whichever way it goes
            lines += ["op", f"if v({y}) > {vh:.6f}", f"  stop when v({y}) < {(1 - SETTLED) * v:.6f}", "else",
                      f"  stop when v({y}) > {SETTLED * v:.6f}", "end", "destroy all",
                      f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}"]
            lines.append(f"meas tran r{r}_t_in when v({nodes['in']})={v / 2:.6f} cross=1")
            names = [f"r{r}_t_in"]
            for key in ("p", "o", "y"):
                for frac, tag in ((0.5, "t"), (0.2, "a"), (0.8, "b")):
                    lines.append(f"meas tran r{r}_{tag}_{key} when v({nodes[key]})={frac * v:.6f} cross=LAST")
                    names.append(f"r{r}_{tag}_{key}")
                lines += [f"let r{r}_i_{key} = v({nodes[key]})[0]",
                          f"let r{r}_f_{key} = v({nodes[key]})[length(v({nodes[key]})) - 1]"]
                names += [f"r{r}_i_{key}", f"r{r}_f_{key}"]
            for p in inputs:                           # how still the side inputs are held
                if p != a.pin:
                    level = v * a.side[p]
                    lines.append(f"let r{r}_dev_{p.lower()} = vecmax(abs(v(p_{p.lower()}) - {level}))")
                    names.append(f"r{r}_dev_{p.lower()}")
            lines += [f"print {n}" for n in names] + ["destroy all", "delete all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", runs, tstop


def spice_paths(cell: str, netlist, corner_name: str, arcs, run_dir, inputs, outputs, slew_ns=SLEW_NS,
                load_pf=LOAD_PF, tmax=TMAX_S, window=WINDOW_S) -> tuple:
    """(b): ({(k, edge): Timing}, seconds), one ngspice process for every arc and edge at the corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PathError(f"netlist {netlist} of {cell} does not exist")
    try:
        sub = netlist_mod.load_cell(netlist, cell)
    except (ValueError, StopIteration) as e:
        raise PathError(f"netlist {netlist}: {e}") from None
    missing = [p for p in list(inputs) + list(outputs) if p not in sub["ports"]]
    if missing:
        raise PathError(f"netlist {netlist}: .subckt {cell} has no port {missing} (ports {sub['ports']})")
    arcs = check_arcs(arcs, list(inputs), list(outputs), str(netlist))
    corner = kit.corner(corner_name)
    v = corner["voltage"]
    deck, runs, tstop = spice_deck(sub["text"], cell, sub["ports"], list(inputs), list(outputs), corner, arcs,
                                   slew_ns, load_pf, tmax, window)
    name = f"path_{corner_name}"
    start = time.monotonic()
    expect = [f"r{r}_{w}_{k}" for _, _, r in runs for w in "if" for k in "poy"]
    got = spice.run_deck(deck, run_dir, name, expect)
    seconds = time.monotonic() - start
    deck_path = Path(run_dir) / f"{name}.sp"
    out = {}
    for k, edge, r in runs:
        a = arcs[k]
        edges, t, slews = {}, {}, {}
        for key in ("p", "o", "y"):
            i, f = got[f"r{r}_i_{key}"], got[f"r{r}_f_{key}"]
            if abs(f - i) < 0.5 * v or (key == "y" and min(abs(f), abs(f - v)) > 0.05 * v):
                raise PathError(f"{deck_path}: arc {a.tag()}, input {edge}: node {key} went from {i:.3f} V to "
                                f"{f:.3f} V; the path must switch and y settle at a rail within the window (is "
                                f"the side state sensitizing? is {window * 1e9:g} ns long enough?)")
            edges[key] = "rise" if f > i else "fall"
            names = [f"r{r}_{w}_{key}" for w in "tab"]
            lost = [n for n in names + [f"r{r}_t_in"] if n not in got]
            if lost:
                raise PathError(f"{deck_path}: arc {a.tag()}, input {edge}: no crossing {lost} (see the .out)")
            t[key] = got[names[0]]
            slews[key] = abs(got[names[2]] - got[names[1]]) * 1e9
        t_in = got[f"r{r}_t_in"]
        dev = {p: got.get(f"r{r}_dev_{p.lower()}") for p in a.side}
        out[(k, edge)] = Timing(
            delay=(t["y"] - t_in) * 1e9,
            segments={"driver": (t["p"] - t_in) * 1e9, "cell": (t["o"] - t["p"]) * 1e9,
                      "load": (t["y"] - t["o"]) * 1e9},
            edges=edges, slews=slews, extra={"side_deviation_v": dev})
    return out, seconds


# -- both ---------------------------------------------------------------------------------------------------------
def time_path(cell: str, netlist, corner: str, our_lib, arcs, run_dir, slew_ns=SLEW_NS, load_pf=LOAD_PF,
              tmax=TMAX_S, window=WINDOW_S, kit_lib=None) -> PathResult:
    """Both ways at one corner for every arc (both input edges of each); see the module's docstring."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    pins = liberty_pins(our_lib, cell)
    arcs = check_arcs(arcs, pins["inputs"], pins["outputs"], str(our_lib))
    netlist = Path(netlist)
    if not netlist.is_file():                  # before the STA run: a bad input stops at once
        raise PathError(f"netlist {netlist} of {cell} does not exist")
    spice.ngspice_exe()
    sta, warnings, t_sta = sta_paths(cell, corner, our_lib, arcs, run_dir, slew_ns, load_pf, kit_lib)
    sim, t_spice = spice_paths(cell, netlist, corner, arcs, run_dir, pins["inputs"], pins["outputs"], slew_ns,
                               load_pf, tmax, window)
    rows = [Row(arcs[k], edge, sta[(k, edge)], sim[(k, edge)]) for k in range(len(arcs)) for edge in EDGES]
    return PathResult(cell, corner, rows, run_dir, {"sta": t_sta, "spice": t_spice}, warnings)


def restamp(result: PathResult, sta: dict) -> PathResult:
    """The same SPICE figures against other STA figures (a doctored Liberty's): {(k, edge): Timing}."""
    arcs = result.arcs()
    rows = [Row(r.arc, r.edge, sta[(arcs.index(r.arc), r.edge)], r.spice) for r in result.rows]
    return PathResult(result.cell, result.corner, rows, result.run_dir, dict(result.seconds), list(result.warnings))
