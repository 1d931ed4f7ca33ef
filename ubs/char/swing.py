"""Floor 3: the checks a ratioed cell needs (cell.yaml `restoring`): its output levels come from a fight between
devices, so it may fall short of a rail or stick in its previous state.

Bench. The cell netlist (hand-written CDL or extracted: anything ubs.char.netlist.load_cell reads) with every input
driven by a kit driver (spec `drivers`: sg13g2_inv_1, and separately sg13g2_inv_2, from the kit's schematic netlist
libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice; its input an ideal ramp of `ramp_ns`, its own supply) and every
output loaded alike. The inputs walk a closed walk over the complete directed graph of input states (every ordered
pair of distinct states once: 12 steps for 2 inputs, single and simultaneous changes). The walk runs twice in one
ngspice process: at the largest load (the kit Liberty's largest index load, 0.3 pF, unless the caller gives load_pf,
e.g. the cell's own claimed max_capacitance) with steps of `settle_ns`, and at the kit's smallest index load (1 fF)
with steps of `light_settle_ns`. Corners: the `characterized` kit corners and the spec's skewed ones
(`swing_corners.skewed`: mos_sf / mos_fs, hot at 1.08 V 125 C and cold at 1.32 V -40 C). Every number is in
spec/ubs.yaml `swing_corners`. One ngspice process per corner and driver (both walks), one per corner for the
static currents, one per corner for all mismatch samples; one thread each, side by side through ubs.jobs.

Names. An input state is its bits in the cell's input order ('10': A=1, B=0 for inputs [A, B]); a transition is
'from->to'. A walk step reaches `to` from `from`; its output is read at the end of the step.

Figures (volts unless said; every value plain JSON):
  level (settled level)  an output's voltage at the end of a step (1 ps before the next step's ramp starts).
  worst_high             the lowest settled level of an output whose function is 1 after its step, over every step,
                         driver and load; worst_high_frac = worst_high / VDD. worst_high_at: the step that set it
                         {output, transition, driver, load_pf}.
  worst_low              likewise the highest settled level of an output whose function is 0; worst_low_frac.
  stuck                  every step whose settled output lies on the wrong side of VDD/2: {output, transition,
                         driver, load_pf, level}. Empty when none.
  drift                  the largest change of a settled output over the last quarter of its step (settled means
                         drift <= spec `drift` * VDD).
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
                         drawn anew), driver `mismatch.driver`; sample k uses ngspice `setseed seed+k` then `reset`.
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
A corner passes when worst_high >= (1 - level) VDD, worst_low <= level VDD, nothing is stuck, drift <= drift VDD
and static_current <= static_max_na, and its mismatch worst levels pass the level gates with no stuck sample and
drift within bounds. The glitch peak is stated, not gated: on simultaneous input changes it is the function's own
hazard (a full adder's sum pulses whatever its circuit), and a full adder's carry glitches by design on single
changes (ubs.char.chain states that per cell).
"""
import concurrent.futures
import functools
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
RETRY_STEP = 10              # a mismatch sample whose transient gives up runs again with its max step divided by this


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
            ok = (role in ROLES and isinstance(e, dict) and isinstance(e.get("device"), str) and e["device"] in MOS_MODEL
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


def settle_ns(loaded) -> float:
    """The heavy walk's step: the spec's, or the cell's own (cell.yaml `swing_settle_ns`, for outputs restored by
    buffers, which settle in a few ns); the drift gate shows whether the outputs settled within it."""
    path = loaded["cell"].folder / "cell.yaml"
    own = (yaml.safe_load(path.read_text()) or {}).get("swing_settle_ns")
    return float(own) if own else float(settings()["settle_ns"])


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


def _walk_control(loaded, corner, walk, load_f, settle, tmax, suffix, glitch=True):
    """Control lines for one walk at one load: alter ramps and loads, tran, meas; returns (lines, plan).
    plan: [(name, kind, output, step)] of every printed value."""
    cell, supply, s = loaded["cell"], spec.load()["supply"], settings()
    v, n, ramp = corner["voltage"], len(cell.inputs), s["ramp_ns"] * 1e-9
    settle *= 1e-9
    t0 = settle / 10                                      # the initial state is held this long
    start = [t0 + (k - 1) * settle for k in range(1, len(walk))]
    tstop = start[-1] + settle
    expect = _expect(cell, walk)
    lines = [f"alter CL{_node(o, supply)} {load_f:.6e}" for o in cell.outputs]
    for i, pin in enumerate(cell.inputs):
        level = [v * (1 - bits(st, n)[i]) for st in walk]             # the driver inverts
        pts = [0.0, level[0]]
        for k in range(1, len(walk)):
            if level[k] != level[k - 1]:
                pts += [start[k - 1], level[k - 1], start[k - 1] + ramp, level[k]]
        lines.append(f"alter @VR{_node(pin, supply)}[pwl] = [ {' '.join(f'{p:.6e}' for p in pts)} ]")
    lines.append(f"tran {tmax * 1e-12:.4e} {tstop:.6e} 0 {tmax * 1e-12:.4e}")
    plan = []
    for j, out in enumerate(cell.outputs):
        node = _node(out, supply)
        meas = [(f"lv{j}_0{suffix}", "level", out, 0, f"find v({node}) at={t0 - READ_BEFORE:.6e}")]
        for k in range(1, len(walk)):
            end = start[k - 1] + settle - READ_BEFORE
            meas += [(f"lv{j}_{k}{suffix}", "level", out, k, f"find v({node}) at={end:.6e}"),
                     (f"lq{j}_{k}{suffix}", "quarter", out, k, f"find v({node}) at={start[k - 1] + 0.75 * settle:.6e}")]
            if glitch and expect[out][k] == expect[out][k - 1]:
                kind, how = ("gmin", "min") if expect[out][k] else ("gmax", "max")
                meas.append((f"g{j}_{k}{suffix}", kind, out, k,
                             f"{how} v({node}) from={start[k - 1]:.6e} to={end:.6e}"))
        for name, kind, o, k, how in meas:
            lines.append(f"meas tran {name} {how}")
            plan.append((name, kind, o, k))
    for i in range(0, len(plan), 20):
        lines.append("print " + " ".join(p[0] for p in plan[i:i + 20]))
    return lines, plan


def _steps(loaded, corner, walk, plan, values, driver, load_f):
    """Per-step records from a walk's printed values: [{output, transition, expect, level, drift, glitch, driver,
    load_pf}], glitch None where the output changes its logic value."""
    cell, n = loaded["cell"], len(loaded["cell"].inputs)
    expect = _expect(cell, walk)
    got = {(kind, o, k): values[name.lower()] for name, kind, o, k in plan}
    out = []
    for o in cell.outputs:
        for k in range(1, len(walk)):
            level = got[("level", o, k)]
            rec = {"output": o, "transition": f"{tag(walk[k - 1], n)}->{tag(walk[k], n)}", "expect": expect[o][k],
                   "level": level, "drift": abs(level - got[("quarter", o, k)]), "glitch": None,
                   "driver": driver, "load_pf": round(load_f * 1e12, 6)}
            before = got[("level", o, k - 1)]
            if ("gmin", o, k) in got:
                rec["glitch"] = before - got[("gmin", o, k)]
            elif ("gmax", o, k) in got:
                rec["glitch"] = got[("gmax", o, k)] - before
            out.append(rec)
    return out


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

def _walks(loaded, corner, walk, load_pf, suffix="", heavy_only=False, tmax_ps=None):
    """Control lines and [(load_pf, plan)] of both walks (load_pf, then the smallest index load), or the first alone;
    tmax_ps overrides the heavy walk's maximum step."""
    s = settings()
    heavy, plan_h = _walk_control(loaded, corner, walk, load_pf * 1e-12, settle_ns(loaded), tmax_ps or s["tmax_ps"],
                                  "_h" + suffix, glitch=not heavy_only)
    if heavy_only:
        return heavy, [(load_pf, plan_h)]
    light, plan_l = _walk_control(loaded, corner, walk, min_load_pf() * 1e-12, s["light_settle_ns"],
                                  s["light_tmax_ps"], "_l" + suffix)
    return heavy + ["destroy all"] + light, [(load_pf, plan_h), (min_load_pf(), plan_l)]


def _load(load_pf):
    """The walk's load: load_pf, else the kit Liberty's largest index load."""
    load_pf = max_load_pf() if load_pf is None else float(load_pf)
    if not load_pf > 0:
        raise SwingError(f"swing: an output load must be positive, not {load_pf} pF")
    return load_pf


def nominal_walk(loaded, corner, driver, run_dir, load_pf=None) -> list:
    """Both walks at one corner with one driver, nominal models: step records."""
    walk = complete_walk(len(loaded["cell"].inputs))

    def deck(tmax_ps=None):
        control, plans = _walks(loaded, corner, walk, _load(load_pf), tmax_ps=tmax_ps)
        return "\n".join(_header(loaded, corner, driver) + [".control", "set numdgt=10"] + control +
                         [".endc", ".end"]) + "\n", plans
    text, plans = deck()
    names = [p[0] for _, plan in plans for p in plan]
    name = f"walk_{corner['name']}_{driver}"
    values = run_deck(text, run_dir, name, partial=True)
    if any(n.lower() not in values for n in names):    # the transient gave up (time step too small): a tenth of the step
        text, plans = deck(settings()["tmax_ps"] / RETRY_STEP)
        values = run_deck(text, run_dir, f"{name}_again", expect=names)
    steps = []
    for load, plan in plans:
        steps += _steps(loaded, corner, walk, plan, values, driver, load * 1e-12)
    return steps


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


def mismatch_walk(loaded, corner, run_dir, samples=None, seed=None, driver=None, load_pf=None) -> dict:
    """The largest-load walk over mismatch samples in one ngspice process: {'samples': [{'seed', 'probe', 'steps'}]}."""
    m = settings()["mismatch"]
    samples = int(m["samples"] if samples is None else samples)
    seed = int(m["seed"] if seed is None else seed)
    driver = driver or m["driver"]
    load_pf = _load(load_pf)
    mc = _mismatch_corner(corner)
    walk = complete_walk(len(loaded["cell"].inputs))
    s = settings()
    first = settle_ns(loaded) / 10 + PROBE_AT * settle_ns(loaded)

    def deck(ks, tmax_ps=None):
        control, names, plans = [], [], []
        for k in ks:
            lines, [(_, plan)] = _walks(loaded, mc, walk, load_pf, f"_s{k}", heavy_only=True, tmax_ps=tmax_ps)
            probe = f"probe_s{k}"
            control += [f"setseed {seed + k}", "reset"] + lines + \
                       [f"meas tran {probe} find i(vdd) at={first * 1e-9:.6e}", f"print {probe}", "destroy all"]
            names += [p[0] for p in plan] + [probe]
            plans.append((k, plan, probe))
        text = "\n".join(_header(loaded, mc, driver) + [".control", "set numdgt=10"] + control + [".endc", ".end"])
        return text + "\n", names, plans

    text, names, plans = deck(range(samples))
    values = run_deck(text, run_dir, f"mismatch_{corner['name']}", partial=True)
    failed = sorted({k for k, plan, probe in plans if any(n.lower() not in values for n in [probe] + [p[0] for p in plan])})
    if failed:          # a sample whose transient gave up (time step too small): again, with a tenth of the step
        text, again, _ = deck(failed, s["tmax_ps"] / RETRY_STEP)
        values.update(run_deck(text, run_dir, f"mismatch_{corner['name']}_again", expect=again))
    result = []
    for k, plan, probe in plans:
        steps = _steps(loaded, corner, walk, plan, values, driver, load_pf * 1e-12)
        for r in steps:
            r.update(sample=k, seed=seed + k)
        result.append({"seed": seed + k, "probe": values[probe], "steps": steps})
    return {"driver": driver, "seed": seed, "load_pf": load_pf, "samples": result, "retried": failed}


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


def measure(netlist_path, cell_name, run_dir, corner_names=None, drivers=None, mismatch=True, samples=None,
            load_pf=None, cells_dir=None) -> dict:
    """The swing check of a cell netlist: {'cell', 'netlist', 'load_pf', 'light_load_pf', 'restoring_um',
    'corners': {corner: figures}, 'misses': [...], 'passes': bool, 'runs': ngspice processes}. Figures per corner:
    voltage, temperature, process, the summary of summarize() over drivers and loads, per-driver summaries,
    static_current_na / static_state / static_by_state_na, and mismatch (when asked)."""
    loaded = load(netlist_path, cell_name, cells_dir, strict=False)     # levels need no device names
    load_pf = _load(load_pf)
    s = settings()
    all_corners, names = _corners_named(corner_names)
    drivers = list(drivers or s["drivers"])
    tasks = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(names) * (len(drivers) + 2))) as pool:
        for c in names:
            corner = all_corners[c]
            for d in drivers:
                tasks[(c, "walk", d)] = pool.submit(nominal_walk, loaded, corner, d, _run_dir(run_dir, c, d),
                                                    load_pf)
            tasks[(c, "static", None)] = pool.submit(static_currents, loaded, corner, _run_dir(run_dir, c, "static"))
            if mismatch:
                tasks[(c, "mismatch", None)] = pool.submit(mismatch_walk, loaded, corner,
                                                           _run_dir(run_dir, c, "mismatch"), samples, load_pf=load_pf)
        done = {k: f.result() for k, f in tasks.items()}
    out = {}
    for c in names:
        corner = all_corners[c]
        vdd = corner["voltage"]
        steps = [r for d in drivers for r in done[(c, "walk", d)]]
        fig = {"corner": c, "voltage": vdd, "temperature": corner["temperature"], "process": corner["mos_section"]}
        fig.update(summarize(steps, vdd))
        fig["glitch_by_load_pf"] = {str(load): max((r["glitch"] for r in steps if r["load_pf"] == load
                                                    and r["glitch"] is not None), default=0.0)
                                    for load in sorted({r["load_pf"] for r in steps})}
        fig["drivers"] = {d: summarize(done[(c, "walk", d)], vdd) for d in drivers}
        static = done[(c, "static", None)]
        worst_state = max(static, key=static.get)
        fig.update(static_current_na=static[worst_state], static_state=worst_state, static_by_state_na=static)
        if mismatch:
            fig["mismatch"] = _mismatch_figures(done[(c, "mismatch", None)], vdd)
        fig["misses"] = corner_misses(fig, s)
        fig["passes"] = not fig["misses"]
        out[c] = fig
    misses = [m for f in out.values() for m in f["misses"]]
    return {"cell": cell_name, "netlist": str(loaded["path"]), "load_pf": load_pf, "light_load_pf": min_load_pf(),
            "restoring_um": loaded["width_um"], "settle_ns": settle_ns(loaded), "light_settle_ns": s["light_settle_ns"],
            "level": s["level"], "transitions": len(complete_walk(len(loaded["cell"].inputs))) - 1,
            "drivers": drivers, "corners": out, "misses": misses, "passes": not misses, "runs": len(tasks)}


# ---------------------------------------------------------------- the window of restoring sizes

def _window_corner(loaded, corner, widths, driver, run_dir, roles, load_pf, light):
    """{role: {width_um: [misses]}} at one corner: one process, every width by alterparam + reset."""
    walk = complete_walk(len(loaded["cell"].inputs))
    params = {role: f"swing_k_{role}" for role in loaded["devices"]}
    text = _scaled(loaded, params)
    control, names, plans = [], [], []
    for role in roles:
        for j, w in enumerate(widths):
            k = w / loaded["width_um"][role]
            sets = [f"alterparam {p}={k if r == role else 1:.6g}" for r, p in params.items()]
            lines, pl = _walks(loaded, corner, walk, load_pf, f"_{role[5]}{j}", heavy_only=not light)
            control += sets + ["reset"] + lines + ["destroy all"]
            names += [p[0] for _, plan in pl for p in plan]
            plans.append((role, w, pl))
    deck = _header(loaded, corner, driver, text, params.values()) + [".control", "set numdgt=10"] + control + \
        [".endc", ".end"]
    values = run_deck("\n".join(deck) + "\n", run_dir, f"window_{corner['name']}", partial=True)
    out = {role: {} for role in roles}
    for role, w, pl in plans:
        if any(p[0].lower() not in values for _, plan in pl for p in plan):   # the transient gave up: not shown
            out[role][w] = [f"{corner['name']}: {role} {w:g} um: the transient gave up (time step too small)"]
            continue
        steps = []
        for load, plan in pl:
            steps += _steps(loaded, corner, walk, plan, values, driver, load * 1e-12)
        out[role][w] = level_misses(summarize(steps, corner["voltage"]), corner["voltage"])
    return out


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
           light=None, cells_dir=None) -> dict:
    """The window of restoring-device sizes that pass the level, stuck and drift gates at every swing corner.
    {'driver', 'widths_um', 'corners', 'runs', role: {'nominal_um', 'smallest_pass_um', 'largest_pass_um',
    'fail_below_um', 'fail_above_um', 'other_passing_um', 'per_corner': {corner: the same bounds and
    'failing_um': {width: its first miss}}}} for each role (default: every role of cell.yaml `restoring`)."""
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
                                  _run_dir(run_dir, c, "window"), roles, load_pf, light) for c in names}
        per = {c: f.result() for c, f in futures.items()}
    out = {"netlist": str(loaded["path"]), "driver": driver, "widths_um": widths, "corners": names,
           "runs": len(names), "load_pf": load_pf, "light_load": light}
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
