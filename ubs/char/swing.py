"""Floor 3: the checks a ratioed cell needs (cell.yaml `restoring`): its output levels come from a fight between
devices, so it may fall short of a rail or stick in its previous state.

Bench. The cell netlist (hand-written CDL or extracted: anything ubs.char.netlist.load_cell reads) with every input
driven by a kit driver (spec `drivers`: sg13g2_inv_1, and separately sg13g2_inv_2, from the kit's schematic netlist
libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice; its input an ideal ramp of `ramp_ns`, its own supply) and every
output loaded alike. The inputs walk a closed walk over the complete directed graph of input states (every ordered
pair of distinct states once: 12 steps for 2 inputs, single and simultaneous changes). The walk runs twice in one
ngspice process: at the largest load (the kit Liberty's largest index load, 0.3 pF, unless the caller gives load_pf,
e.g. the cell's own claimed max_capacitance) with steps held at most `settle_ns` (or the cell's swing_settle_ns),
and at the kit's smallest index load (1 fF) with steps held at most `light_settle_ns`. Corners: the `characterized`
kit corners and the spec's skewed ones (`swing_corners.skewed`: mos_sf / mos_fs, hot at 1.08 V 125 C and cold at
1.32 V -40 C). Every number is in spec/ubs.yaml `swing_corners`. One ngspice process per corner and driver (both
walks), one per corner for the static currents, one per corner for all mismatch samples, each per round (below);
one thread each, side by side through ubs.jobs.

Holds (spec `holds`). Each step k is held h_k, at most the longest hold S (settle_ns or light_settle_ns); steps
start one after another. Per step and output the walk reads the level at the end of the hold, the level a quarter
of the hold earlier and the level S / RATE_SPAN earlier (the end rate). The step is settled when the end rate
carried on linearly over the rest of the longest hold, rate x (S - h_k), and its drift are both within
`holds.tolerance` VDD (step_settles); a step held S is judged as a fixed walk judges it. A walk runs in rounds,
each from its start (the state carries from step to step): every step neither settled nor held S is held `grow`
times longer (at most S) in the next round, and the last of `rounds` rounds holds every step of a walk still
unsettled for S, so no walk passes with a step that is neither. First holds: the nominal heavy walk S (nothing
earlier tells its holds, and a round reruns the whole walk); it also reads each step at every 1/GRID of its hold,
which gives the shortest hold each step settled in. The mismatch samples (same corner, driver and load) and the
window's widths start from those plus `holds.margin`; only the samples with an unsettled step run again. The light
walk starts at `first_light` of its longest hold. A walk whose transient gives up (time step too small) runs again
at a tenth of the heavy walk's step; one that gives up at its holds even so runs as the fixed walk, with the fixed
walk's own retry. fixed=True holds every step S (the walk as fixed holds read it).

Names. An input state is its bits in the cell's input order ('10': A=1, B=0 for inputs [A, B]); a transition is
'from->to'. A walk step reaches `to` from `from`; its output is read at the end of the step.

Figures (volts unless said; every value plain JSON):
  level (settled level)  an output's voltage at the end of a step's hold (1 ps before the next step's ramp).
  worst_high             the lowest settled level of an output whose function is 1 after its step, over every step,
                         driver and load; worst_high_frac = worst_high / VDD. worst_high_at: the step that set it
                         {output, transition, driver, load_pf}.
  worst_low              likewise the highest settled level of an output whose function is 0; worst_low_frac.
  stuck                  every step whose settled output lies on the wrong side of VDD/2: {output, transition,
                         driver, load_pf, level}. Empty when none.
  drift                  the largest over steps of: a step's change over the last quarter of its hold, or, held
                         shorter than the longest, the larger of that and its end rate over a quarter of the longest
                         hold (settled means drift <= spec `drift` * VDD).
  glitch_peak            over every step in which an output keeps its logic value (for a 2-input XOR exactly the
                         simultaneous changes 01<->10 and 00<->11): how far the output moved toward the other rail
                         during the step (an output held high: its level before the step minus its minimum; held
                         low: its maximum minus its level before), the worst over drivers and both loads;
                         glitch_peak_frac = / VDD; glitch_at {output, transition, driver, load_pf};
                         glitch_by_load_pf {load: the worst at that load}.
  static_current_na      the worst over input states of the cell's static current: the current into its VDD pin plus
                         the currents into the inputs held high (the power its sources deliver, over VDD), from an
                         operating point with ideal input levels and the outputs started at their logic values
                         (.nodeset), so in the state the cell should hold; static_state names the worst state, and
                         static_by_state_na gives each.
  mismatch               the same walk at the largest load over `mismatch.samples` draws of the kit's
                         mos_<x>_mismatch section (agauss per device instance: every transistor of cell and drivers
                         drawn anew), driver `mismatch.driver`; sample k uses ngspice `setseed seed+k` then `reset`
                         (in every round it runs).
                         worst_high / worst_low (and _frac, _at with its sample and seed), stuck (count of samples
                         with a stuck step, and the first few), drift, and `distinct`: how many samples differ in a
                         probe (the cell's supply current late in the walk's first step, once settled: leakage
                         follows each draw's thresholds, where a settled output need not move), to show draws
                         differ.
  window                 (window(), for the datasheet) per restoring role, the total gate width of the role's
                         devices tried over spec `window.widths_um`, the other role nominal, no mismatch, at every
                         swing corner with driver `window.driver`, at the largest load (and at the smallest too when
                         `window.light`; on the XOR's schematic that changed no outcome and costs 5x), judged by the
                         level, stuck and drift gates: smallest_pass_um / largest_pass_um (the passing run around
                         the drawn width, passing at every corner), fail_below_um / fail_above_um (the tried widths
                         just outside), and per corner the same with each failing width's first miss.
  holds                  what the holds cost: per corner {'walks': {driver: {heavy|light: {rounds, simulated_ns,
                         fixed_ns, points}}}, 'mismatch': the same over samples with processes,
                         samples_run_again and fixed_after_giving_up (seeds)}; simulated_ns counts every round,
                         fixed_ns is one walk with every step held the longest, points the accepted time points. The
                         report sums them.
A corner passes when worst_high >= (1 - level) VDD, worst_low <= level VDD, nothing is stuck, drift <= drift VDD
and static_current <= static_max_na, and its mismatch worst levels pass the level gates with no stuck sample and
drift within bounds. The glitch peak is stated, not gated: on simultaneous input changes it is the function's own
hazard (a full adder's sum pulses whatever its circuit), and a full adder's carry glitches by design on single
changes (ubs.char.chain states that per cell).
"""
import concurrent.futures
import functools
import math
import re
from pathlib import Path

import yaml

from ubs import cells, files, kit, spec
from ubs.char import characterize, function, netlist
from ubs.spice import model_lines, run_deck

ROLES = ("pull_down", "pull_up")
MOS_MODEL = {"nmos": kit.NMOS, "pmos": kit.PMOS}
READ_BEFORE = 1e-12          # a step's level is read this long before the next step's ramp starts
PROBE_AT = 0.9               # mismatch probe: fraction of the first step (settled: the supply current is leakage)
RETRY_STEP = 10              # a walk whose transient gives up runs again with the heavy walk's max step divided by this
RATE_SPAN = 16               # a step's end rate is read over 1/RATE_SPAN of the longest hold (a span fixed in time:
                             # over a shorter one the solver's few-uV ripple reads as a rate); holds are >= 2 spans
GRID = 16                    # the nominal heavy walk also reads each step at every 1/GRID of its hold
FULL = 1 + 1e-9              # a hold this close to the longest is the longest


class SwingError(ValueError):
    """Bad input to the swing check: a missing netlist or subckt, a malformed or unmatched `restoring` entry."""


# ---------------------------------------------------------------- spec, corners, loads

def settings() -> dict:
    return spec.swing()


def corners() -> dict:
    """{name: {'name', 'voltage', 'temperature', 'mos_section'}}: the characterized kit corners, then the skewed."""
    out = {name: kit.corner(name) for name in spec.characterized()}
    for name, e in settings()["skewed"].items():
        out[name] = {"name": name, "voltage": float(e["voltage"]), "temperature": float(e["temperature"]),
                     "mos_section": e["process"]}
    return out


@functools.lru_cache(maxsize=None)
def _loads():
    index = [characterize.kit_index(c)[1] for c in spec.characterized()]
    return min(i[0] for i in index), max(i[-1] for i in index)


def max_load_pf() -> float:
    """The largest load the kit Liberty claims (its max index load)."""
    return _loads()[1]


def min_load_pf() -> float:
    return _loads()[0]


# ---------------------------------------------------------------- the cell's restoring devices

def restoring(cell_name, cells_dir=None) -> dict:
    """cell.yaml `restoring`: {role: [{'device': nmos|pmos, 'gate': net, 'between': [net, net]}, ...]} (a cell with
    several ratioed blocks lists one device description per block); {} when absent."""
    cell = cells.load(cell_name, cells_dir)
    path = cell.folder / "cell.yaml"
    entries = (yaml.safe_load(path.read_text()) or {}).get("restoring") or {}
    if not isinstance(entries, dict):
        raise SwingError(f"{path}: `restoring` must map a role to a device")
    out = {}
    for role, given in entries.items():
        out[role] = given if isinstance(given, list) else [given]
        for e in out[role]:
            ok = (role in ROLES and isinstance(e, dict) and isinstance(e.get("device"), str)
                  and e["device"] in MOS_MODEL
                  and isinstance(e.get("gate"), str) and isinstance(e.get("between"), list) and len(e["between"]) == 2
                  and all(isinstance(n, str) for n in e["between"]))
            if not ok:
                raise SwingError(f"{path}: restoring {role!r} must be one of {ROLES} as "
                                 "{device: nmos|pmos, gate: NET, between: [NET, NET]} (or a list of them)")
    return out


def named_netlist(extracted, cell_name, cells_dir=None) -> Path:
    """The netlist the window and the shrunk copy work on: the extraction when it names the restoring devices'
    nets (they are ports), else the hand-written CDL (an extraction names internal nodes by place, not name)."""
    try:
        load(extracted, cell_name, cells_dir)
        return Path(extracted)
    except SwingError:
        return cells.load(cell_name, cells_dir).cdl


def settle_ns(loaded, s=None) -> float:
    """The heavy walk's longest hold: the spec's, or the cell's own (cell.yaml `swing_settle_ns`, for outputs
    restored by buffers, which settle in a few ns); the drift gate shows whether the outputs settled within it."""
    path = loaded["cell"].folder / "cell.yaml"
    own = (yaml.safe_load(path.read_text()) or {}).get("swing_settle_ns")
    return float(own) if own else float((s or settings())["settle_ns"])


def ratioed_cells(cells_dir=None) -> list:
    """Every cell whose cell.yaml has `restoring`."""
    return [n for n in cells.names(cells_dir) if restoring(n, cells_dir)]


SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si(text: str) -> float:
    """A SPICE number: '0.6u', '600n', '6e-07', '1.0U'."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def _mos(fields):
    """(nodes d g s b, model, {param: text}) of an M or X line of a kit MOS, else None."""
    if not fields or fields[0][0].upper() not in "MX":
        return None
    plain = [f for f in fields[1:] if "=" not in f]
    params = {f.split("=", 1)[0].lower(): f.split("=", 1)[1] for f in fields[1:] if "=" in f}
    if len(plain) != 5 or plain[4].lower() not in (kit.NMOS, kit.PMOS):
        return None
    return plain[:4], plain[4].lower(), params


def _matches(fields, entry, renamed):
    mos = _mos(fields)
    if not mos:
        return False
    (d, g, s, _), model, _ = mos
    net = lambda n: None if n in renamed else n.lower()      # a renamed node is internal, never a port-named net
    return (model == MOS_MODEL[entry["device"]] and net(g) == entry["gate"].lower()
            and sorted(filter(None, (net(d), net(s)))) == sorted(n.lower() for n in entry["between"]))


def _width(fields):
    params = _mos(fields)[2]
    if "w" not in params:
        raise ValueError(f"device {fields[0]} has no w=")
    return si(params["w"]) * si(params.get("m", "1"))


def load(netlist_path, cell_name, cells_dir=None, strict=True) -> dict:
    """A cell netlist ready for the swing decks: {'path', 'cell' (ubs.cells.Cell), 'net' (load_cell's dict),
    'restoring' (cell.yaml's), 'devices' {role: [instance names]}, 'width_um' {role: total gate width}}.
    strict: every restoring description must match a device (the window and the shrunk copy need them); without,
    a role whose nets the netlist does not name (an extraction of internal nodes) has width None."""
    path = Path(netlist_path)
    if not path.is_file():
        raise SwingError(f"{path}: no such netlist file")
    cell = cells.load(cell_name, cells_dir)
    entries = restoring(cell_name, cells_dir)
    if not entries:
        raise SwingError(f"{cell.folder / 'cell.yaml'}: no `restoring` entry: the swing check is for ratioed cells")
    try:
        net = netlist.load_cell(path, cell_name)
    except ValueError as e:
        raise SwingError(f"{path}: no .subckt {cell_name} in it ({e})") from None
    ports = {p.lower() for p in net["ports"]}
    missing = [p for p in list(cell.inputs) + list(cell.outputs) if p.lower() not in ports]
    if missing:
        raise SwingError(f"{path}: .subckt {cell_name} has no port {', '.join(missing)}")
    lines = net["text"].splitlines()[1:-1]
    devices, width = {}, {}
    for role, role_entries in entries.items():
        found = []
        for entry in role_entries:
            mine = [l.split() for l in lines if _matches(l.split(), entry, net["renamed"])]
            if not mine and strict:
                raise SwingError(f"{path}: restoring {role} ({entry['device']}, gate {entry['gate']}, between "
                                 f"{' and '.join(entry['between'])}) matches no device in .subckt {cell_name}")
            found += mine
        devices[role] = [f[0] for f in found]
        width[role] = round(sum(_width(f) for f in found) * 1e6, 6) if found else None
    return {"path": path, "cell": cell, "net": net, "restoring": entries, "devices": devices, "width_um": width}


def _scaled(loaded, factors: dict) -> str:
    """The subckt text with each role's devices' w multiplied by factors[role] (a number or a .param name)."""
    out = []
    for line in loaded["net"]["text"].splitlines():
        fields = line.split()
        role = next((r for r in factors if fields and fields[0] in loaded["devices"][r]), None)
        if role:
            fields = [f"w={{{si(f[2:]):.6e}*{factors[role]}}}" if f.lower().startswith("w=") else f for f in fields]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n"


def damage_of(cell) -> dict:
    """{'role', 'width_um'}: the restoring devices' size the cell's swing check must fail at: spec `damage`, or the
    cell's own (cell.yaml `swing_damage`) where a shrunk restoring device does not reach its outputs."""
    return {**settings()["damage"], **cell.swing_damage}


def write_shrunk(netlist_path, cell_name, out_path, role=None, width_um=None, cells_dir=None) -> Path:
    """A damaged copy of the netlist file: the `role` restoring devices (default damage_of the cell) scaled so their
    total gate width is width_um; every other line as it was (continuations joined)."""
    loaded = load(netlist_path, cell_name, cells_dir)
    damage = damage_of(loaded["cell"])
    role = role or damage["role"]
    width_um = float(width_um if width_um is not None else damage["width_um"])
    if role not in loaded["devices"]:
        raise SwingError(f"{loaded['cell'].folder / 'cell.yaml'}: no restoring {role}")
    factor = width_um / loaded["width_um"][role]
    entries, renamed = loaded["restoring"][role], loaded["net"]["renamed"]
    logical = []
    for line in Path(netlist_path).read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line.rstrip())
    inside, changed, out = False, 0, []
    for line in logical:
        if re.match(rf"\.subckt\s+{re.escape(cell_name)}\b", line, re.I):
            inside = True
        elif inside and re.match(r"\.ends\b", line, re.I):
            inside = False
        fields = line.split()
        if inside and any(_matches(fields, e, renamed) for e in entries):
            fields = [f"{f[:2]}{si(f[2:]) * factor:.6e}" if f.lower().startswith("w=") else f for f in fields]
            line, changed = " ".join(fields), changed + 1
        out.append(line)
    head = (f"* damaged copy of {netlist_path}: restoring {role} of {cell_name} scaled from "
            f"{loaded['width_um'][role]:.4g} um to {width_um:.4g} um total width ({changed} device lines)")
    return files.write_text(out_path, "\n".join([head] + out) + "\n")


# ---------------------------------------------------------------- the walk

complete_walk = function.complete_walk
bits = function.bits          # the first input is the most significant bit


tag = function.tag


def _expect(cell, walk):
    """{output: [logic value after each state of the walk]}."""
    n = len(cell.inputs)
    return {o: [characterize.logic_value(f, dict(zip(cell.inputs, bits(s, n)))) for s in walk]
            for o, f in cell.outputs.items()}


def _node(port, supply):
    return {supply["power"].lower(): "vdd", supply["ground"].lower(): "vss"}.get(port.lower(), "n_" + port.lower())


def _driver_text(driver):
    path = kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice")
    try:
        return netlist.load_cell(path, driver)
    except ValueError:
        raise SwingError(f"{path}: no .subckt {driver} (spec swing_corners drivers)") from None


def _header(loaded, corner, driver, cell_text=None, params=()):
    """Models, drivers, the cell, supplies, one driver per input (its ramp a placeholder PWL), one load per output."""
    cell, net, supply = loaded["cell"], loaded["net"], spec.load()["supply"]
    drv = _driver_text(driver)
    v = corner["voltage"]
    lines = [f"* ubs swing {cell.name} {corner['name']} {driver}", model_lines(corner).rstrip(), drv["text"].rstrip()]
    lines += [f".param {p}=1" for p in params]
    lines += [(cell_text or net["text"]).rstrip(), f"VDD vdd 0 {v}", "VSS vss 0 0", f"VDSUP dsup 0 {v}"]
    for pin in cell.inputs:
        n = _node(pin, supply)
        conn = {"vdd": "dsup", "vss": "0"}
        nodes = []
        for p in drv["ports"]:
            pl = p.lower()
            nodes.append(conn.get(pl) or (n if pl == "y" else "r" + n if pl == "a" else None))
        if None in nodes:
            raise SwingError(f"driver {driver}: ports {drv['ports']} are not Y A VDD VSS")
        lines += [f"VR{n} r{n} 0 PWL(0 0 1 0)", f"XD{n} {' '.join(nodes)} {driver}"]
    lines.append(f"XDUT {' '.join(_node(p, supply) for p in net['ports'])} {cell.name}")
    lines += [f"CL{_node(o, supply)} {_node(o, supply)} 0 1e-15" for o in cell.outputs]
    return lines


# ---------------------------------------------------------------- holds: a step held until its outputs settle

def hold_rule(s=None) -> dict:
    """spec `holds`, checked: tolerance (fraction of VDD), first_heavy / first_light / margin (fractions of the
    longest hold), grow (> 1) and rounds (a count, at least 2: one adaptive round and the fixed one)."""
    s = s or settings()
    rule = s.get("holds")
    shortest = 2 / RATE_SPAN - 1e-12
    limits = {"tolerance": (0, s["drift"]), "first_heavy": (shortest, 1), "first_light": (shortest, 1),
              "margin": (-1e-12, 1), "grow": (1, 1e6), "rounds": (1, 1e6)}
    bad = [k for k, (lo, hi) in limits.items() if not isinstance(rule, dict) or isinstance(rule.get(k), bool)
           or not isinstance(rule.get(k), (int, float)) or not lo < rule[k] <= hi]
    if bad or not isinstance(rule["rounds"], int):
        raise SwingError(f"{spec.SPEC}: swing_corners holds needs tolerance (0, drift], first_heavy and first_light "
                         f"[{2 / RATE_SPAN:g}, 1], margin [0, 1], grow > 1 and a whole number of rounds >= 2; wrong: "
                         f"{bad or ['rounds']}")
    return rule


def step_settles(level, quarter, early, hold_ns, settle_ns, vdd, span_ns=None, s=None) -> dict:
    """The settled gate of one output in one step held hold_ns of its longest hold settle_ns. level: at the end of
    the hold; quarter: at three quarters of it; early: span_ns before the end (default settle_ns / RATE_SPAN).
    {'settled', 'drift', 'rest'}: rest bounds what the rest of the longest hold could still bring, the end rate
    |level - early| / span_ns carried on linearly over settle_ns - hold_ns; drift (the figure the drift gate reads)
    is the larger of the hold's own last-quarter drift and the end rate over a quarter of the longest hold. Settled
    when rest and drift are both within holds.tolerance VDD: its level then reads within that of the fixed hold's,
    and its drift agrees with the fixed walk's. A step held the longest is judged as a fixed walk judges it: drift
    is its own, settled when within the drift gate. A value that is missing or not a number raises SwingError: a
    step is never taken as settled without its reads."""
    s = s or settings()
    given = {"level": level, "quarter": quarter, "early": early, "hold_ns": hold_ns, "settle_ns": settle_ns,
             "vdd": vdd, "span_ns": settle_ns / RATE_SPAN if span_ns is None and _number(settle_ns) else span_ns}
    for name, value in given.items():
        if not _number(value):
            raise SwingError(f"swing: a step's {name} is {value!r}, not a number")
    if not 0 < given["span_ns"] <= hold_ns / 2 or hold_ns > settle_ns * FULL:
        raise SwingError(f"swing: a step held {hold_ns} ns of at most {settle_ns} ns (rate over {given['span_ns']} ns)")
    own = abs(level - quarter)
    if hold_ns >= settle_ns / FULL:
        return {"settled": own <= s["drift"] * vdd, "drift": own, "rest": 0.0}
    rate = abs(level - early) / given["span_ns"]
    rest, drift, tol = rate * (settle_ns - hold_ns), max(own, rate * settle_ns / 4), hold_rule(s)["tolerance"] * vdd
    return {"settled": rest <= tol and drift <= tol, "drift": drift, "rest": rest}


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def next_holds(holds, unsettled, done_rounds, rule=None):
    """The holds of a walk's next round (fractions of the longest hold), or None when it needs none. unsettled: the
    steps (1-based) neither settled nor held the longest. Each is held `grow` times longer (at most the longest);
    the last round allowed holds every step the longest, so a walk never ends with a step that is neither."""
    rule = rule or hold_rule()
    if not unsettled:
        return None
    if done_rounds + 1 >= rule["rounds"]:
        return [1.0] * len(holds)
    return [min(1.0, h * rule["grow"]) if k + 1 in unsettled else h for k, h in enumerate(holds)]


def _walk(kind, load_pf, settle, tmax_ps, holds, suffix, glitch=True, grid=False, probe=False):
    """One walk at one load: kind heavy|light, its longest hold settle (ns), its holds (fractions of it); grid:
    levels read at every GRID-th of each hold too (settled_in); probe: the supply current late in its first step."""
    if not holds or any(not _number(h) or not 2 / RATE_SPAN <= h <= 1 for h in holds):
        raise SwingError(f"swing: holds must be fractions in [{2 / RATE_SPAN:g}, 1] of the longest hold, not {holds}")
    return {"kind": kind, "load_pf": load_pf, "settle_ns": settle, "tmax_ps": tmax_ps, "tmax0_ps": tmax_ps,
            "holds": list(holds),
            "suffix": suffix, "glitch": glitch, "grid": grid, "probe": probe, "rounds": 0, "simulated_ns": 0.0,
            "points": 0}


def _walk_control(loaded, corner, walk, w, s, supply):
    """Control lines for one walk (w: _walk): alter ramps and loads, tran, meas (printed and dropped in batches);
    returns (lines, plan). plan: [(name, kind, output, step)] of every printed value."""
    cell = loaded["cell"]
    v, n, ramp, suffix = corner["voltage"], len(cell.inputs), s["ramp_ns"] * 1e-9, w["suffix"]
    settle = w["settle_ns"] * 1e-9
    t0 = settle / 10                                      # the initial state is held this long
    hold = [h * settle for h in w["holds"]]
    start, t = [], t0
    for h in hold:
        start.append(t)
        t += h
    tstop = t
    expect = _expect(cell, walk)
    lines = [f"alter CL{_node(o, supply)} {w['load_pf'] * 1e-12:.6e}" for o in cell.outputs]
    for i, pin in enumerate(cell.inputs):
        level = [v * (1 - bits(st, n)[i]) for st in walk]             # the driver inverts
        pts = [0.0, level[0]]
        for k in range(1, len(walk)):
            if level[k] != level[k - 1]:
                pts += [start[k - 1], level[k - 1], start[k - 1] + ramp, level[k]]
        lines.append(f"alter @VR{_node(pin, supply)}[pwl] = [ {' '.join(f'{p:.6e}' for p in pts)} ]")
    lines.append(f"tran {w['tmax_ps'] * 1e-12:.4e} {tstop:.6e} 0 {w['tmax_ps'] * 1e-12:.4e}")
    meas = [(f"np{suffix}", "points", None, 0, "let")]
    if w["probe"]:
        meas.append((f"probe{suffix}", "probe", None, 0, f"find i(vdd) at={t0 + PROBE_AT * hold[0]:.6e}"))
    for j, out in enumerate(cell.outputs):
        node = _node(out, supply)
        meas.append((f"lv{j}_0{suffix}", "level", out, 0, f"find v({node}) at={t0 - READ_BEFORE:.6e}"))
        for k in range(1, len(walk)):
            st, h = start[k - 1], hold[k - 1]
            end = st + h - READ_BEFORE
            meas += [(f"lv{j}_{k}{suffix}", "level", out, k, f"find v({node}) at={end:.6e}"),
                     (f"lq{j}_{k}{suffix}", "quarter", out, k, f"find v({node}) at={st + 0.75 * h:.6e}"),
                     (f"le{j}_{k}{suffix}", "early", out, k, f"find v({node}) at={end - settle / RATE_SPAN:.6e}")]
            if w["glitch"] and expect[out][k] == expect[out][k - 1]:
                kind, how = ("gmin", "min") if expect[out][k] else ("gmax", "max")
                meas.append((f"g{j}_{k}{suffix}", kind, out, k, f"{how} v({node}) from={st:.6e} to={end:.6e}"))
            if w["grid"]:
                meas += [(f"gr{j}_{k}_{m}{suffix}", f"grid{m}", out, k,
                          f"find v({node}) at={st + m * h / GRID - READ_BEFORE:.6e}") for m in range(1, GRID)]
    plan = []
    for i in range(0, len(meas), 20):     # printed and dropped as they come: each kept vector slows the next meas
        batch = meas[i:i + 20]
        for name, kind, o, k, how in batch:
            lines.append(f"let {name} = length(time)" if how == "let" else f"meas tran {name} {how}")
            plan.append((name, kind, o, k))
        names = " ".join(b[0] for b in batch)
        lines += [f"print {names}", f"unlet {names}"]
    return lines, plan


def _walk_ns(w) -> float:
    return w["settle_ns"] * (0.1 + sum(w["holds"]))


def _steps(loaded, corner, walk, w, got, driver, s):
    """Per-step records of a walk from its printed values ({(kind, output, step): value}): [{output, step,
    transition, expect, level, drift, glitch, driver, load_pf, hold_ns, settled, rest}], glitch None where the
    output changes its logic value (step_settles gives settled, drift and rest)."""
    cell, n, vdd = loaded["cell"], len(loaded["cell"].inputs), corner["voltage"]
    expect = _expect(cell, walk)
    out = []
    for o in cell.outputs:
        for k in range(1, len(walk)):
            level, hold = got[("level", o, k)], w["holds"][k - 1] * w["settle_ns"]
            judged = step_settles(level, got[("quarter", o, k)], got[("early", o, k)], hold, w["settle_ns"], vdd,
                                  s=s)
            rec = {"output": o, "step": k, "transition": f"{tag(walk[k - 1], n)}->{tag(walk[k], n)}",
                   "expect": expect[o][k], "level": level, "drift": judged["drift"], "glitch": None, "driver": driver,
                   "load_pf": round(w["load_pf"], 6), "hold_ns": round(hold, 6), "settled": judged["settled"],
                   "rest": judged["rest"]}
            before = got[("level", o, k - 1)]
            if ("gmin", o, k) in got:
                rec["glitch"] = before - got[("gmin", o, k)]
            elif ("gmax", o, k) in got:
                rec["glitch"] = got[("gmax", o, k)] - before
            out.append(rec)
    return out


def _settled_in(loaded, corner, walk, w, got, s) -> list:
    """Per step of a grid walk: the shortest hold (fraction of the longest) at which step_settles passes every
    output, reading its levels at the grid (the rate over one grid span, a longer span than a walk held that
    long reads); the step's own hold when no shorter one does. The holds later samples start from."""
    settle, vdd, out = w["settle_ns"], corner["voltage"], []
    for k in range(1, len(walk)):
        h = w["holds"][k - 1]
        best = h
        for m in range(2, GRID):
            ok = True
            for o in loaded["cell"].outputs:
                g = lambda i: got[(f"grid{i}", o, k)] if i < GRID else got[("level", o, k)]
                q = 0.75 * m
                quarter = g(int(q)) + (g(int(q) + 1) - g(int(q))) * (q - int(q))
                ok = ok and step_settles(g(m), quarter, g(m - 1), h * m / GRID * settle, settle, vdd,
                                         span_ns=h / GRID * settle, s=s)["settled"]
            if ok:
                best = h * m / GRID
                break
        out.append(best)
    return out


def _rounds(loaded, corner, driver, run_dir, name, runs, header, retry=True) -> int:
    """Run walks in rounds until each step of each walk has settled or been held the longest: runs {key: {'prefix':
    control lines before its walks (setseed, alterparam), 'walks': [_walk]}}, every walk from its start in each
    round it needs. One ngspice process per round for every run that needs it; with retry, the runs whose transient
    gave up run again at a tenth of the heavy walk's step ('retried'); a run that still gives up runs as the fixed
    walk ('fixed': every step held the longest, then with retry a tenth of the step, whose giving up raises
    SpiceError, as before holds adapted); without retry, one that gives up there is marked 'gave_up'. Each walk
    gets its last round's 'records', 'rounds', 'simulated_ns', 'points' (accepted time points), 'probe_value' and
    'settled_in' where asked. Returns the number of processes."""
    s, supply, walk = settings(), spec.load()["supply"], complete_walk(len(loaded["cell"].inputs))
    rule = hold_rule(s)
    todo = {key: list(run["walks"]) for key, run in runs.items()}
    processes = 0
    for r in range(1, rule["rounds"] + 1):
        todo = {key: ws for key, ws in todo.items() if ws}
        if not todo:
            break
        label = name if r == 1 else f"{name}_r{r}"

        def deck(keys):
            control, plans = [], {}
            for key in keys:
                control += runs[key]["prefix"]
                for w in todo[key]:
                    lines, plans[id(w)] = _walk_control(loaded, corner, walk, w, s, supply)
                    control += lines + ["destroy all"]
            text = "\n".join(header + [".control", "set numdgt=10"] + control + [".endc", ".end"]) + "\n"
            return text, plans

        def gave_up(keys, values):
            return [key for key in keys if any(p[0].lower() not in values for w in todo[key] for p in plans[id(w)])]

        def again(keys, tag, last):     # the transient gave up (time step too small): a tenth of the step
            for key in keys:
                runs[key]["retried"] = True
                for w in todo[key]:
                    if w["kind"] == "heavy":
                        w["tmax_ps"] = s["tmax_ps"] / RETRY_STEP
            text, more = deck(keys)
            plans.update(more)
            expect = [p[0] for key in keys for w in todo[key] for p in more[id(w)]] if last else ()
            values.update(run_deck(text, run_dir, f"{label}_{tag}", expect=expect, partial=not last))
            return gave_up(keys, values)

        text, plans = deck(todo)
        values = run_deck(text, run_dir, label, partial=True)
        processes += 1
        missing = gave_up(todo, values)
        if missing and retry:
            missing, processes = again(missing, "again", False), processes + 1
        if missing:                 # gave up at these holds: the fixed walk, and its retry, as before holds adapted
            for key in missing:
                runs[key].update(fixed=True, retried=False)
                for w in todo[key]:
                    w["holds"], w["tmax_ps"] = [1.0] * len(w["holds"]), w["tmax0_ps"]
            text, more = deck(missing)
            plans.update(more)
            values.update(run_deck(text, run_dir, f"{label}_fixed", partial=True))
            missing, processes = gave_up(missing, values), processes + 1
            if missing and retry:
                missing, processes = again(missing, "fixed_again", True), processes + 1
        for key in list(todo):
            if key in missing:
                runs[key]["gave_up"], todo[key] = True, []
                continue
            for w in list(todo[key]):
                got = {(kind, o, k): values[nm.lower()] for nm, kind, o, k in plans[id(w)]}
                w["records"] = _steps(loaded, corner, walk, w, got, driver, s)
                w["rounds"] += 1
                w["simulated_ns"] += _walk_ns(w)
                w["points"] += int(got[("points", None, 0)])
                if w["probe"]:
                    w["probe_value"] = got[("probe", None, 0)]
                if w["grid"]:
                    w["settled_in"] = _settled_in(loaded, corner, walk, w, got, s)
                short = {rec["step"] for rec in w["records"] if not rec["settled"] and w["holds"][rec["step"] - 1] < 1}
                holds = next_holds(w["holds"], short, w["rounds"], rule)
                if holds is None:
                    todo[key].remove(w)
                else:
                    w["holds"] = holds
    left = [w for key, run in runs.items() if not run.get("gave_up") for w in run["walks"]
            if any(not rec["settled"] and rec["hold_ns"] < w["settle_ns"] / FULL for rec in w["records"])]
    if any(todo.values()) or left:
        raise SwingError(f"swing: {name}: a walk ends with a step neither settled nor held the longest")
    return processes


def _stats(walks) -> dict:
    """What the holds cost, over walks: rounds (the most any took), simulated_ns (every round), fixed_ns (once,
    every step held the longest), points (accepted time points, every round)."""
    return {"rounds": max(w["rounds"] for w in walks),
            "simulated_ns": round(sum(w["simulated_ns"] for w in walks), 3),
            "fixed_ns": round(sum(w["settle_ns"] * (0.1 + len(w["holds"])) for w in walks), 3),
            "points": sum(w["points"] for w in walks)}


def _at(rec, *extra):
    keys = ("output", "transition", "driver", "load_pf") + extra
    return {k: rec[k] for k in keys if k in rec}


def summarize(steps, vdd) -> dict:
    """Worst levels, stuck steps, drift and glitch over step records (see the module docstring)."""
    highs = [r for r in steps if r["expect"] == 1]
    lows = [r for r in steps if r["expect"] == 0]
    hi = min(highs, key=lambda r: r["level"])
    lo = max(lows, key=lambda r: r["level"])
    glitches = [r for r in steps if r["glitch"] is not None]
    g = max(glitches, key=lambda r: r["glitch"]) if glitches else None
    extra = ("sample", "seed")
    return {"worst_high": hi["level"], "worst_high_frac": hi["level"] / vdd, "worst_high_at": _at(hi, *extra),
            "worst_low": lo["level"], "worst_low_frac": lo["level"] / vdd, "worst_low_at": _at(lo, *extra),
            "stuck": [dict(_at(r, *extra), level=r["level"]) for r in steps
                      if (r["level"] > vdd / 2) != bool(r["expect"])],
            "drift": max(r["drift"] for r in steps),
            "glitch_peak": g["glitch"] if g else 0.0, "glitch_peak_frac": g["glitch"] / vdd if g else 0.0,
            "glitch_at": _at(g) if g else None}


# ---------------------------------------------------------------- the runs

def _load(load_pf):
    """The walk's load: load_pf, else the kit Liberty's largest index load."""
    load_pf = max_load_pf() if load_pf is None else float(load_pf)
    if not load_pf > 0:
        raise SwingError(f"swing: an output load must be positive, not {load_pf} pF")
    return load_pf


def _first(loaded, kind, default, fixed, first):
    """A walk's first holds: every step the longest when fixed, else first[kind] when given, else default."""
    n = len(complete_walk(len(loaded["cell"].inputs))) - 1
    if fixed:
        return [1.0] * n
    given = (first or {}).get(kind)
    if given is None:
        return [default] * n
    if len(given) != n:
        raise SwingError(f"swing: {kind} walk holds: {len(given)} given for {n} steps")
    return list(given)


def _walk_pair(loaded, load_pf, suffix="", heavy_only=False, fixed=False, first=None, grid=False, probe=False,
               s=None):
    """The heavy walk (load_pf, steps of settle_ns at most) and, unless heavy_only, the light one (the smallest
    index load, light_settle_ns)."""
    s = s or settings()
    rule = hold_rule(s)
    out = [_walk("heavy", load_pf, settle_ns(loaded, s), s["tmax_ps"],
                 _first(loaded, "heavy", rule["first_heavy"], fixed, first), "_h" + suffix, glitch=not heavy_only,
                 grid=grid, probe=probe)]
    if not heavy_only:
        out.append(_walk("light", min_load_pf(), s["light_settle_ns"], s["light_tmax_ps"],
                         _first(loaded, "light", rule["first_light"], fixed, first), "_l" + suffix))
    return out


def nominal_walk(loaded, corner, driver, run_dir, load_pf=None, fixed=False, first=None, heavy_only=False,
                 grid=True) -> dict:
    """Both walks at one corner with one driver, nominal models, in rounds: {'steps': the records of both walks'
    last rounds, 'walks': {heavy|light: _stats}, 'settled_in': with grid, the heavy walk's shortest settled holds
    per step (fractions of its longest hold), 'processes'}. fixed: every step held the longest (the walk as fixed
    holds read it); first: {heavy|light: [fractions]} the first round's holds instead of spec `holds`."""
    walks = _walk_pair(loaded, _load(load_pf), heavy_only=heavy_only, fixed=fixed, first=first, grid=grid)
    runs = {driver: {"prefix": [], "walks": walks}}
    processes = _rounds(loaded, corner, driver, run_dir, f"walk_{corner['name']}_{driver}", runs,
                        _header(loaded, corner, driver))
    return {"steps": [r for w in walks for r in w["records"]], "walks": {w["kind"]: _stats([w]) for w in walks},
            "settled_in": walks[0].get("settled_in"), "processes": processes}


def static_currents(loaded, corner, run_dir) -> dict:
    """{state tag: nA}: the cell's static current per input state (module docstring), one operating point over
    one copy of the cell per state."""
    cell, net, supply = loaded["cell"], loaded["net"], spec.load()["supply"]
    v, n = corner["voltage"], len(cell.inputs)
    states = list(range(1 << n))
    expect = _expect(cell, states)
    lines = [f"* ubs swing static {cell.name} {corner['name']}", model_lines(corner).rstrip(), net["text"].rstrip()]
    nodesets, names = [], []
    for st in states:
        node = lambda p: f"{_node(p, supply)}_{st}"
        lines += [f"VDD_{st} {node(supply['power'])} 0 {v}", f"VSS_{st} {node(supply['ground'])} 0 0"]
        for pin, b in zip(cell.inputs, bits(st, n)):
            lines.append(f"VI{_node(pin, supply)}_{st} {node(pin)} 0 {v * b}")
        lines.append(f"XDUT_{st} {' '.join(node(p) for p in net['ports'])} {cell.name}")
        nodesets += [f"v({node(o)})={v * expect[o][st]}" for o in cell.outputs]
        high = [f" - i(VI{_node(pin, supply)}_{st})" for pin, b in zip(cell.inputs, bits(st, n)) if b]
        names.append((st, f"is_{st}", f"let is_{st} = -i(VDD_{st})" + "".join(high)))
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "set numdgt=10", "op"] + [cmd for _, _, cmd in names]
    lines += ["print " + " ".join(name for _, name, _ in names), ".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", run_dir, f"static_{corner['name']}", expect=[n for _, n, _ in names])
    return {tag(st, n): values[name] * 1e9 for st, name, _ in names}


def _mismatch_corner(corner):
    return dict(corner, mos_section=corner["mos_section"] + "_mismatch")


def mismatch_walk(loaded, corner, run_dir, samples=None, seed=None, driver=None, load_pf=None, holds=None,
                  fixed=False) -> dict:
    """The largest-load walk over mismatch samples, one ngspice process per round: {'samples': [{'seed', 'probe',
    'steps', 'rounds'}], 'holds': _stats, ...}. The samples start from holds (fractions of the longest hold: the
    holds the nominal walk at this corner, driver and load settled in; run here when not given) plus spec
    `holds.margin`; only samples with an unsettled step run again. fixed: every step held the longest."""
    s = settings()
    m, rule = s["mismatch"], hold_rule(s)
    samples = int(m["samples"] if samples is None else samples)
    seed = int(m["seed"] if seed is None else seed)
    driver = driver or m["driver"]
    load_pf = _load(load_pf)
    mc = _mismatch_corner(corner)
    processes = 0
    if not fixed and holds is None:
        nominal = nominal_walk(loaded, corner, driver, run_dir, load_pf, heavy_only=True)
        holds, processes = nominal["settled_in"], nominal["processes"]
    start = None if fixed else {"heavy": [min(1.0, h + rule["margin"]) for h in holds]}
    runs = {k: {"prefix": [f"setseed {seed + k}", "reset"],
                "walks": _walk_pair(loaded, load_pf, f"_s{k}", heavy_only=True, fixed=fixed, first=start, probe=True,
                                    s=s)}
            for k in range(samples)}
    processes += _rounds(loaded, mc, driver, run_dir, f"mismatch_{corner['name']}", runs, _header(loaded, mc, driver))
    result = []
    for k in range(samples):
        w = runs[k]["walks"][0]
        for r in w["records"]:
            r.update(sample=k, seed=seed + k)
        result.append({"seed": seed + k, "probe": w["probe_value"], "steps": w["records"], "rounds": w["rounds"]})
    walks = [runs[k]["walks"][0] for k in range(samples)]
    return {"driver": driver, "seed": seed, "load_pf": load_pf, "samples": result,
            "retried": [k for k in range(samples) if runs[k].get("retried")],
            "holds": dict(_stats(walks), processes=processes,
                          samples_run_again=sum(1 for w in walks if w["rounds"] > 1),
                          fixed_after_giving_up=[seed + k for k in range(samples) if runs[k].get("fixed")])}


def _mismatch_figures(mc, vdd):
    steps = [r for smp in mc["samples"] for r in smp["steps"]]
    worst = summarize(steps, vdd)
    stuck_samples = sorted({r["sample"] for r in worst["stuck"]})
    return {"samples": len(mc["samples"]), "seed": mc["seed"], "driver": mc["driver"],
            "load_pf": mc["load_pf"],
            "worst_high": worst["worst_high"], "worst_high_frac": worst["worst_high_frac"],
            "worst_high_at": worst["worst_high_at"], "worst_low": worst["worst_low"],
            "worst_low_frac": worst["worst_low_frac"], "worst_low_at": worst["worst_low_at"],
            "stuck_samples": len(stuck_samples), "stuck": worst["stuck"][:5], "drift": worst["drift"],
            "distinct": len({f"{smp['probe']:.6e}" for smp in mc["samples"]}),
            "retried_at_a_tenth_step": [mc["seed"] + k for k in mc.get("retried", [])]}


# ---------------------------------------------------------------- gates

def level_misses(fig, vdd, s=None, where="") -> list:
    """The level, stuck and drift gates on a summary (nominal or mismatch): a list of misses, empty on a pass."""
    s = s or settings()
    lim = s["level"]
    out = [f"{where}stuck: {fig['stuck']}"] if fig.get("stuck") else []
    if fig["worst_high"] < (1 - lim) * vdd:
        out.append(f"{where}high {fig['worst_high']:.4f} V < {1 - lim:g} VDD ({(1 - lim) * vdd:.4f} V) at "
                   f"{fig['worst_high_at']}")
    if fig["worst_low"] > lim * vdd:
        out.append(f"{where}low {fig['worst_low']:.4f} V > {lim:g} VDD ({lim * vdd:.4f} V) at {fig['worst_low_at']}")
    if fig["drift"] > s["drift"] * vdd:
        out.append(f"{where}not settled: drift {fig['drift']:.4f} V > {s['drift']:g} VDD")
    return out


def corner_misses(fig, s=None) -> list:
    """Every gate of one corner's figures (levels, stuck, drift, static current, mismatch)."""
    s = s or settings()
    vdd = fig["voltage"]
    out = level_misses(fig, vdd, s, f"{fig['corner']}: ")
    if fig["static_current_na"] > s["static_max_na"]:
        out.append(f"{fig['corner']}: static current {fig['static_current_na']:.4g} nA > {s['static_max_na']:g} nA "
                   f"in state {fig['static_state']}")
    if fig.get("mismatch"):
        out += level_misses(fig["mismatch"], vdd, s, f"{fig['corner']} mismatch: ")
    return out


# ---------------------------------------------------------------- the check

def _corners_named(corner_names):
    all_corners = corners()
    names = list(corner_names or all_corners)
    unknown = [c for c in names if c not in all_corners]
    if unknown:
        raise SwingError(f"{spec.SPEC}: no swing corner {', '.join(unknown)} (known: {', '.join(all_corners)})")
    return all_corners, names


def _run_dir(run_dir, *parts):
    return Path(run_dir).joinpath(*parts)


def _mismatch_after(nominal, loaded, corner, run_dir, samples, load_pf, fixed):
    """The mismatch walk, its samples starting from the holds the nominal walk (a future, or None) settled in."""
    holds = nominal.result()["settled_in"] if nominal is not None and not fixed else None
    return mismatch_walk(loaded, corner, run_dir, samples, load_pf=load_pf, holds=holds, fixed=fixed)


def measure(netlist_path, cell_name, run_dir, corner_names=None, drivers=None, mismatch=True, samples=None,
            load_pf=None, cells_dir=None, fixed=False) -> dict:
    """The swing check of a cell netlist: {'cell', 'netlist', 'load_pf', 'light_load_pf', 'restoring_um',
    'corners': {corner: figures}, 'misses': [...], 'passes': bool, 'runs': ngspice processes, 'holds': what the
    holds cost over every walk}. Figures per corner: voltage, temperature, process, the summary of summarize() over
    drivers and loads, per-driver summaries, static_current_na / static_state / static_by_state_na, mismatch (when
    asked), and holds {'walks': {driver: {heavy|light: _stats}}, 'mismatch': _stats with processes and
    samples_run_again}. fixed: every walk step held the longest."""
    loaded = load(netlist_path, cell_name, cells_dir, strict=False)     # levels need no device names
    load_pf = _load(load_pf)
    s = settings()
    hold_rule(s)
    all_corners, names = _corners_named(corner_names)
    drivers = list(drivers or s["drivers"])
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(names) * (len(drivers) + 2))) as pool:
        for c in names:
            corner = all_corners[c]
            for d in drivers:       # the mismatch driver's walk also reads the holds its samples start from
                grid = mismatch and not fixed and d == s["mismatch"]["driver"]
                tasks[(c, "walk", d)] = pool.submit(nominal_walk, loaded, corner, d, _run_dir(run_dir, c, d),
                                                    load_pf, fixed, grid=grid)
            tasks[(c, "static", None)] = pool.submit(static_currents, loaded, corner, _run_dir(run_dir, c, "static"))
            if mismatch:
                nominal = tasks.get((c, "walk", s["mismatch"]["driver"]))
                tasks[(c, "mismatch", None)] = pool.submit(_mismatch_after, nominal, loaded, corner,
                                                           _run_dir(run_dir, c, "mismatch"), samples, load_pf, fixed)
        done = {k: f.result() for k, f in tasks.items()}
    out, processes, costs = {}, 0, []
    for c in names:
        corner = all_corners[c]
        vdd = corner["voltage"]
        walks = {d: done[(c, "walk", d)] for d in drivers}
        steps = [r for d in drivers for r in walks[d]["steps"]]
        fig = {"corner": c, "voltage": vdd, "temperature": corner["temperature"], "process": corner["mos_section"]}
        fig.update(summarize(steps, vdd))
        fig["glitch_by_load_pf"] = {str(load): max((r["glitch"] for r in steps if r["load_pf"] == load
                                                    and r["glitch"] is not None), default=0.0)
                                    for load in sorted({r["load_pf"] for r in steps})}
        fig["drivers"] = {d: summarize(walks[d]["steps"], vdd) for d in drivers}
        static = done[(c, "static", None)]
        worst_state = max(static, key=static.get)
        fig.update(static_current_na=static[worst_state], static_state=worst_state, static_by_state_na=static)
        fig["holds"] = {"walks": {d: walks[d]["walks"] for d in drivers}}
        processes += 1 + sum(walks[d]["processes"] for d in drivers)
        costs += [st for d in drivers for st in walks[d]["walks"].values()]
        if mismatch:
            mc = done[(c, "mismatch", None)]
            fig["mismatch"] = _mismatch_figures(mc, vdd)
            fig["holds"]["mismatch"] = mc["holds"]
            processes += mc["holds"]["processes"]
            costs.append(mc["holds"])
        fig["misses"] = corner_misses(fig, s)
        fig["passes"] = not fig["misses"]
        out[c] = fig
    misses = [m for f in out.values() for m in f["misses"]]
    holds = {"tolerance": hold_rule(s)["tolerance"], "fixed": bool(fixed),
             **{k: round(sum(st[k] for st in costs), 3) for k in ("simulated_ns", "fixed_ns", "points")}}
    return {"cell": cell_name, "netlist": str(loaded["path"]), "load_pf": load_pf, "light_load_pf": min_load_pf(),
            "restoring_um": loaded["width_um"], "settle_ns": settle_ns(loaded), "light_settle_ns": s["light_settle_ns"],
            "level": s["level"], "transitions": len(complete_walk(len(loaded["cell"].inputs))) - 1,
            "drivers": drivers, "corners": out, "misses": misses, "passes": not misses, "runs": processes,
            "holds": holds}


# ---------------------------------------------------------------- the window of restoring sizes

def _window_corner(loaded, corner, widths, driver, run_dir, roles, load_pf, light, fixed):
    """({role: {width_um: [misses]}}, processes) at one corner: every width by alterparam + reset, in rounds; the
    widths start from the holds the drawn sizes' walk settled in."""
    params = {role: f"swing_k_{role}" for role in loaded["devices"]}
    header = _header(loaded, corner, driver, _scaled(loaded, params), params.values())
    s = settings()
    rule, processes, start = hold_rule(s), 0, None
    if not fixed:                 # the drawn sizes, nominal: the holds the widths start from
        drawn = {"drawn": {"prefix": [f"alterparam {p}=1" for p in params.values()] + ["reset"],
                           "walks": _walk_pair(loaded, load_pf, "_d", heavy_only=True, grid=True)}}
        processes += _rounds(loaded, corner, driver, run_dir, f"window_{corner['name']}_drawn", drawn, header)
        start = {"heavy": [min(1.0, h + rule["margin"]) for h in drawn["drawn"]["walks"][0]["settled_in"]]}
    runs = {}
    for role in roles:
        for j, w in enumerate(widths):
            k = w / loaded["width_um"][role]
            sets = [f"alterparam {p}={k if r == role else 1:.6g}" for r, p in params.items()]
            runs[(role, w)] = {"prefix": sets + ["reset"],
                               "walks": _walk_pair(loaded, load_pf, f"_{role[5]}{j}", heavy_only=not light,
                                                   fixed=fixed, first=start, s=s)}
    processes += _rounds(loaded, corner, driver, run_dir, f"window_{corner['name']}", runs, header, retry=False)
    out = {role: {} for role in roles}
    for (role, w), run in runs.items():
        if run.get("gave_up"):      # the transient gave up: not shown
            out[role][w] = [f"{corner['name']}: {role} {w:g} um: the transient gave up (time step too small)"]
            continue
        steps = [r for walk in run["walks"] for r in walk["records"]]
        out[role][w] = level_misses(summarize(steps, corner["voltage"]), corner["voltage"])
    return out, processes


def _bounds(widths, passing, nominal):
    """The contiguous passing run of widths around the nominal (or the first passing run): its ends and the widths
    tried just outside them."""
    ok = [w for w in widths if w in passing]
    if not ok:
        return {"smallest_pass_um": None, "largest_pass_um": None, "fail_below_um": None, "fail_above_um": None}
    anchor = min(ok, key=lambda w: abs(w - nominal))
    i = widths.index(anchor)
    lo = i
    while lo > 0 and widths[lo - 1] in passing:
        lo -= 1
    hi = i
    while hi + 1 < len(widths) and widths[hi + 1] in passing:
        hi += 1
    return {"smallest_pass_um": widths[lo], "largest_pass_um": widths[hi],
            "fail_below_um": widths[lo - 1] if lo > 0 else None,
            "fail_above_um": widths[hi + 1] if hi + 1 < len(widths) else None,
            "other_passing_um": [w for w in ok if not widths[lo] <= w <= widths[hi]]}


def window(netlist_path, cell_name, run_dir, corner_names=None, widths=None, driver=None, roles=None, load_pf=None,
           light=None, cells_dir=None, fixed=False) -> dict:
    """The window of restoring-device sizes that pass the level, stuck and drift gates at every swing corner.
    {'driver', 'widths_um', 'corners', 'runs', role: {'nominal_um', 'smallest_pass_um', 'largest_pass_um',
    'fail_below_um', 'fail_above_um', 'other_passing_um', 'per_corner': {corner: the same bounds and
    'failing_um': {width: its first miss}}}} for each role (default: every role of cell.yaml `restoring`).
    fixed: every walk step held the longest."""
    loaded = load(netlist_path, cell_name, cells_dir)
    load_pf = _load(load_pf)
    roles = list(roles or loaded["devices"])
    unknown = [r for r in roles if r not in loaded["devices"]]
    if unknown:
        raise SwingError(f"{loaded['cell'].folder / 'cell.yaml'}: no restoring {', '.join(unknown)}")
    w_spec = settings()["window"]
    widths = sorted(float(w) for w in (widths or w_spec["widths_um"]))
    driver = driver or w_spec["driver"]
    light = bool(w_spec.get("light", False) if light is None else light)
    all_corners, names = _corners_named(corner_names)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(names))) as pool:
        futures = {c: pool.submit(_window_corner, loaded, all_corners[c], widths, driver,
                                  _run_dir(run_dir, c, "window"), roles, load_pf, light, fixed) for c in names}
        got = {c: f.result() for c, f in futures.items()}
    per = {c: g[0] for c, g in got.items()}
    out = {"netlist": str(loaded["path"]), "driver": driver, "widths_um": widths, "corners": names,
           "runs": sum(g[1] for g in got.values()), "load_pf": load_pf, "light_load": light}
    for role in roles:
        nominal = loaded["width_um"][role]
        everywhere = {w for w in widths if all(not per[c][role][w] for c in names)}
        entry = {"nominal_um": nominal, **_bounds(widths, everywhere, nominal), "per_corner": {}}
        for c in names:
            passing = {w for w in widths if not per[c][role][w]}
            entry["per_corner"][c] = dict(_bounds(widths, passing, nominal),
                                          failing_um={str(w): per[c][role][w][0] for w in widths if per[c][role][w]})
        out[role] = entry
    return out
