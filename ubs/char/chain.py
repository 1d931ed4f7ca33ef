"""Floor 3: the checks a chaining cell needs (cell.yaml `chain`): a full adder whose carry out feeds the next one's
carry in. Its carry may be formed on pass devices and its inputs may drive sources and drains, so a cell that is
right alone can still fail in ripple: a weak level passed on, a carry edge that slows stage by stage, a carry that
glitches where it should hold.

Bench (`chain`, check 1): `stages` copies of the cell (CDL or extracted: anything ubs.char.netlist.load_cell reads,
ports as cell.yaml names them) in ripple, CO of stage k into CI of stage k+1. Every chain input (A0.., B0.., CI0) is
driven by a kit sg13g2_inv_1 whose input is an ideal ramp of RAMP_NS; every sum S0.. and the last carry drive a kit
sg13g2_inv_1's input (its output open). The carry out of stage k is named CO<k+1> (the carry into bit k+1). One
ngspice process per corner:
  1. the carry timed: from the operating point of the propagating state (a = ..1010, b = ~a: every stage
     propagates), CI0 rises; from the other one, it falls. Each a transient at ngspice's tolerances with a fine
     maximum step (TMAX_EDGE_PS: a tenth of the fastest edge, KIT-NOTES), stopped once the last carry is within
     EDGE_SETTLED of its rail. Figures: CI0 -> CO<k> at 50 %/50 % for every stage (the chain delay: CI0 ->
     CO<stages>) and each carry's 20-80 % transition; the slowest carry edge is the largest of them.
  2. the vectors, only if the last carry followed CI0 both ways (else the chain has failed, and the vectors would
     cost the most of the run for nothing): VECTORS pseudo-random vectors (a, b, ci; random.Random(SEED)), then the
     full carry propagation (ci 0 -> 1 -> 0 under the propagating operands), one every STEP_NS, in one transient.
     Every S and CO is read READ_BEFORE_NS before the next vector and compared with the arithmetic model (model():
     the bits of a + b + ci). A miss: a level more than LEVEL of VDD from the model's rail ('wrong' past half), or
     not settled (it moved more than DRIFT of VDD over the step's last quarter). Levels only, so a long maximum
     step with damped trapezoidal integration and tolerances far below the gate (VECTOR_OPTIONS).
A transient that gives up ('Timestep too small') runs once more with looser tolerances and a finer step
(AGAIN_OPTIONS); tried_again says so.

Bench (`glitch`, check 3): one cell, every input driven by a sg13g2_inv_1 as in the chain, S and CO each into a
sg13g2_inv_1 (the chain's load on its last carry, the lightest a carry sees there). The inputs walk every
single-input change that leaves the carry (the majority) alone, from every input state (holding_walk: 12 for a
full adder), one every GLITCH_STEP_NS. Per change, the peak excursion of CO toward the other rail from its level
at the change, as a fraction of VDD; the worst of them per corner. cell.yaml `chain.glitch_max` makes it a gate.

Timed two ways (`timed_two_ways`, check 2): the chain of bench 1, propagating, in OpenSTA (as ubs.char.path runs
it) with the kit's Liberty and ours, the operands by set_case_analysis, the drivers' inputs at the ramp's 20-80 %
transition: arrival at CI0 and at every CO<k> for a rise and a fall of CI0, against ngspice (bench 1, part 1).
Agreement: CI0 -> CO<stages> within STA_TOL of ngspice, at typ and slow. cell.yaml `chain.sta_within_pct` makes a
miss fail; without it the disagreement is a stated figure.

Planted fault (`cut_carry`, check 4): a copy of the netlist with the carry node cut in two: the channel ends on it
of the transmission gates (devices whose other channel end is on an input) move to a new net <node>_cut; the rest
(a buffer's gates, the port, parasitic capacitors) keep the node. The node: cell.yaml `chain.carry_node` where the
netlist has that net, else the one net joined by MOS channels both to the carry in and to an operand (an extraction
names internal nets by place). The chain check must fail on the copy.

    figures = measure(netlist, cell, run_dir)        # checks 1 and 3 at every characterized corner
    timed = timed_two_ways(netlist, cell, {corner: our_lib}, run_dir, measured=figures)
    faulty = cut_carry(netlist, cell, run_dir / "cut.spice")
Results are plain data (YAML-safe): times in ns, levels in V, excursions as fractions of VDD.
"""
import concurrent.futures
import random
import re
import time
from pathlib import Path

import numpy as np

from ubs import cells, files, jobs, kit, spec
from ubs.char import function, netlist
from ubs.char import path as path_mod
from ubs.spice import model_lines, run_deck

DRIVER = "sg13g2_inv_1"          # drives every chain input; its input an ideal ramp
LOAD = "sg13g2_inv_1"            # every sum and the last carry drive one's input
RAMP_NS = 0.05                   # the drivers' input ramp, 0-100 % (20-80 %: 0.6 of it, for STA)
VECTORS = 64                     # pseudo-random vectors before the carry propagation
SEED = 9                         # issue 9: the vectors are the same in every run
LEVEL = 0.05                     # a settled level within this fraction of VDD of its rail
DRIFT = 0.02                     # settled: it moved at most this fraction of VDD over its step's last quarter
                                 # (ubs_fa_1's carry tail moves 1.1 % there at fast: an RC tail, not a drift)
READ_BEFORE_NS = 0.001           # a vector's levels are read this long before the next one starts
STEP_NS = {"typ": 2.0, "slow": 3.2, "fast": 1.2}      # one vector per step: ubs_fa_1 settles (1 %) within 0.62 of it
TMAX_VECTOR_PS = 100.0           # levels only
VECTOR_OPTIONS = "reltol=0.003 vntol=1e-4 abstol=1e-9 xmu=0.3"
# ... damped trapezoidal steps, tolerances far below the 5 % gate: levels within 0.3 mV of a 20 ps step at ngspice's
# defaults, in a third of the time. At the defaults ngspice gave up on some vectors ('Timestep too small' at a
# supply branch or an input, whatever the step or the method); these, with RSHUNT, passed every deck tried.
RSHUNT = "rshunt=1e11"           # every deck: 12 pA at most into any node (the kit's maintainers' advice)
DEFAULT_OPTIONS = "reltol=0.001 vntol=1e-6 abstol=1e-12 xmu=0.5"   # ngspice's, for the timed edges
AGAIN_OPTIONS = "vntol=1e-4 abstol=1e-9"   # a second try where a transient gave up: these for every transient,
AGAIN_TMAX_VECTOR_PS = 20.0                # this step for the vectors, half for the edges
TMAX_EDGE_PS = 2.0               # the timed carry: a tenth of the fastest edge (KIT-NOTES)
EDGE_T0_NS = 0.02                # the timed edge's ramp starts here
EDGE_WINDOW_NS = {"typ": 2.5, "slow": 4.0, "fast": 2.0}   # at most this long (ubs_fa_1 settles in 1.2, 1.8,
                                 # 0.8 ns); each run stops once the last carry has settled
EDGE_SETTLED = 0.98              # ... this close to its new rail
GLITCH_STEP_NS = {"typ": 0.8, "slow": 1.2, "fast": 0.6}   # ubs_fa_1 settles (1 %) within 0.67 of it
TMAX_GLITCH_PS = 5.0             # glitch peaks within 0.1 % of VDD of a 1 ps step
STA_TOL = 0.10                   # timed two ways: |STA - SPICE| within this fraction of SPICE
SHOW_MISSES = 8                  # the first misses kept in a result


class ChainError(ValueError):
    """Bad input: a cell without `chain`, a netlist without the cell or its ports, a carry node not found."""


# ---------------------------------------------------------------- the cell

def _cell(cell, cells_dir=None) -> cells.Cell:
    """A cells.Cell (given, or loaded by name) with a `chain` entry whose pins it has."""
    if not isinstance(cell, cells.Cell):
        cell = cells.load(cell, cells_dir)
    c = cell.chain
    if not c:
        raise ChainError(f"{cell.folder / 'cell.yaml'}: no `chain` entry: the chain checks are for chaining cells")
    return cell


def roles(cell) -> dict:
    """{'carry_in', 'carry_out', 'operands': [two input pins], 'sum': output pin, 'stages'} of a chaining cell."""
    c = cell.chain
    operands = [p for p in cell.inputs if p != c["carry_in"]]
    sums = [o for o in cell.outputs if o != c["carry_out"]]
    if len(operands) != 2 or len(sums) != 1:
        raise ChainError(f"{cell.folder / 'cell.yaml'}: a chaining cell is a full adder: two operand inputs besides "
                         f"{c['carry_in']} and one sum output besides {c['carry_out']} (got {operands}, {sums})")
    return {"carry_in": c["carry_in"], "carry_out": c["carry_out"], "operands": operands, "sum": sums[0],
            "stages": int(c["stages"])}


# ---------------------------------------------------------------- vectors and the model

def vectors(stages=4, count=None, seed=None) -> list:
    """[(a, b, ci)]: `count` (VECTORS) pseudo-random vectors (a, b: stages-bit words; random.Random(seed), SEED),
    then the full carry propagation: a = ..1010, b = ~a (every stage propagates), ci 0, 1, 0."""
    count = VECTORS if count is None else count
    rng = random.Random(SEED if seed is None else seed)
    out = [(rng.getrandbits(stages), rng.getrandbits(stages), rng.getrandbits(1)) for _ in range(count)]
    a, b = propagating(stages)
    return out + [(a, b, 0), (a, b, 1), (a, b, 0)]


def propagating(stages) -> tuple:
    """(a, b) with a ^ b all ones: a = ..1010 (stage 0 gets A=0, B=1; stage 1 A=1, B=0; ...)."""
    a = sum(1 << k for k in range(stages) if k % 2)
    return a, a ^ ((1 << stages) - 1)


def model(a, b, ci, stages) -> dict:
    """The arithmetic sum a + b + ci: {'sum': [bit k of the sum], 'carry': [carry out of stage k]} for k < stages;
    the carry out of stage k is the carry of the low k+1 bits."""
    mask = lambda k: (1 << (k + 1)) - 1
    return {"sum": [((a + b + ci) >> k) & 1 for k in range(stages)],
            "carry": [((a & mask(k)) + (b & mask(k)) + ci) >> (k + 1) for k in range(stages)]}


# ---------------------------------------------------------------- decks

def _kit_cell(name) -> dict:
    return netlist.load_cell(kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice"), name)


def _inv(inst, y, a, cellname=DRIVER) -> str:
    """An instance line of a kit inverter (ports Y A VDD VSS, in the kit netlist's order)."""
    ports = _kit_cell(cellname)["ports"]
    nodes = {"y": y, "a": a, "vdd": "vdd", "vss": "vss"}
    return f"{inst} {' '.join(nodes[p.lower()] for p in ports)} {cellname}"


def _subckt(netlist_path, cell) -> dict:
    path = Path(netlist_path)
    if not path.is_file():
        raise ChainError(f"{path}: no such netlist")
    try:
        sub = netlist.load_cell(path, cell.name)
    except (ValueError, StopIteration) as e:
        raise ChainError(f"{path}: {e}") from None
    missing = [p for p in cell.ports if p not in sub["ports"]]
    if missing:
        raise ChainError(f"{path}: .subckt {cell.name} has no port {', '.join(missing)} (ports {sub['ports']})")
    return sub


def _chain_node(pin, k, r) -> str:
    """The chain's net at `pin` of stage k: c<k> the carry into stage k (c0 = CI0), the operands and sums by pin."""
    if pin == r["carry_in"]:
        return f"c{k}"
    if pin == r["carry_out"]:
        return f"c{k + 1}"
    if pin.upper() in ("VDD", "VSS"):
        return pin.lower()
    return f"{pin.lower()}{k}"


def _inputs(r) -> list:
    """The chain's driven nets, in (pin, stage) order: every operand of every stage, then CI0."""
    return [(p, k) for p in r["operands"] for k in range(r["stages"])] + [(r["carry_in"], 0)]


def _bit(vec, pin, k, r) -> int:
    a, b, ci = vec
    if pin == r["carry_in"]:
        return ci
    word = a if pin == r["operands"][0] else b
    return (word >> k) & 1


def chain_circuit(cell, sub, corner) -> list:
    """Deck lines: models, the kit inverter, the cell, the chain with its drivers (placeholder PWL sources VR_<net>)
    and loads."""
    r = roles(cell)
    v = corner["voltage"]
    lines = [f"* ubs chain: {r['stages']} x {cell.name} at {corner['name']}", model_lines(corner).rstrip(),
             f".options {RSHUNT}",
             _kit_cell(DRIVER)["text"].rstrip(), sub["text"].rstrip(), f"VDD vdd 0 {v}", "VSS vss 0 0"]
    for pin, k in _inputs(r):
        n = _chain_node(pin, k, r)
        lines += [f"VR_{n} r_{n} 0 PWL(0 0 1 0)", _inv(f"XD_{n}", n, f"r_{n}")]
    for k in range(r["stages"]):
        lines.append(f"XS{k} {' '.join(_chain_node(p, k, r) for p in sub['ports'])} {cell.name}")
    loaded = [_chain_node(r["sum"], k, r) for k in range(r["stages"])] + [f"c{r['stages']}"]
    lines += [_inv(f"XL_{n}", f"l_{n}", n, LOAD) for n in loaded]
    return lines


def _pwl(levels, step, t0=0.0) -> str:
    """PWL points of a driver input holding levels[j] from step j on (a ramp of RAMP_NS at each change)."""
    ramp = RAMP_NS * 1e-9
    pts = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        if levels[j] != levels[j - 1]:
            pts += [(t0 + j * step, levels[j - 1]), (t0 + j * step + ramp, levels[j])]
    if len(pts) == 1:
        pts.append((1.0, levels[0]))
    return " ".join(f"{t:.6e} {x:.6g}" for t, x in pts)


def _set_inputs(r, vecs, step, v, t0=0.0) -> list:
    """alter lines giving every driver input its walk over `vecs` (the driver inverts)."""
    return [f"alter @VR_{_chain_node(p, k, r)}[pwl] = [ "
            f"{_pwl([v * (1 - _bit(x, p, k, r)) for x in vecs], step, t0)} ]" for p, k in _inputs(r)]


def chain_deck(cell, sub, corner, vecs, step, again=False) -> str:
    """One ngspice process: CI0 rising and falling while every stage propagates (edge_rise.data, edge_fall.data),
    then, if the last carry followed both ways, the vectors (vectors.data; else none: a chain whose carry does not
    propagate has failed already). again: the settings of a second try after a transient gave up."""
    r = roles(cell)
    v, s = corner["voltage"], r["stages"]
    watched = [_chain_node(r["sum"], k, r) for k in range(s)] + [f"c{k + 1}" for k in range(s)]
    carries = [f"c{k}" for k in range(s + 1)]
    window = EDGE_WINDOW_NS[kit.process(corner["name"])] * 1e-9
    a, b = propagating(s)
    lines = chain_circuit(cell, sub, corner) + [".control", "set wr_singlescale", "set wr_vecnames",
                                                f"option {DEFAULT_OPTIONS} {AGAIN_OPTIONS if again else ''}".rstrip()]
    t = TMAX_EDGE_PS * 1e-12 / (2 if again else 1)
    last = f"v(c{s})"
    for edge, (ci_from, ci_to) in (("rise", (0, 1)), ("fall", (1, 0))):
        stop = f"{last} > {EDGE_SETTLED * v:.6f}" if edge == "rise" else f"{last} < {(1 - EDGE_SETTLED) * v:.6f}"
        followed = f"vecmax({last}) gt {v / 2:.6f}" if edge == "rise" else f"vecmin({last}) lt {v / 2:.6f}"
        lines += _set_inputs(r, [(a, b, ci_from), (a, b, ci_to)], EDGE_T0_NS * 1e-9, v)   # CI0 moves at T0
        lines += [f"stop when {stop} when time > {EDGE_T0_NS * 1e-9:.4e}",
                  f"tran {t:.3e} {EDGE_T0_NS * 1e-9 + window:.6e} 0 {t:.3e}",
                  f"wrdata edge_{edge}.data {' '.join(f'v({n})' for n in carries)}",
                  f"let followed = {followed}", f'set {edge}_followed = "$&followed"', "destroy all", "delete all"]
    options, t = (VECTOR_OPTIONS, TMAX_VECTOR_PS * 1e-12)
    if again:
        options, t = f"{DEFAULT_OPTIONS} {AGAIN_OPTIONS}", AGAIN_TMAX_VECTOR_PS * 1e-12
    lines += ["if $rise_followed and $fall_followed", f"option {options}"] + _set_inputs(r, vecs, step, v)
    lines += [f"tran {t:.3e} {len(vecs) * step:.6e} 0 {t:.3e}",
              f"wrdata vectors.data {' '.join(f'v({n})' for n in watched)}", "end"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _fresh(run_dir):
    """No waveforms of an earlier run left in run_dir: a deck that skips a part must not leave an old one readable."""
    for old in Path(run_dir).glob("*.data"):
        old.unlink()


def gave_up(run_dir, name) -> bool:
    """Whether a transient of run_dir/name.sp gave up (ngspice: 'Timestep too small', then 'aborted')."""
    return "aborted" in (Path(run_dir) / f"{name}.out").read_text()


# ---------------------------------------------------------------- reading waveforms

def _read(path) -> tuple:
    """(t, {column name: values}) of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return data[:, 0], {re.sub(r"^v\((.*)\)$", r"\1", n).lower(): data[:, i] for i, n in enumerate(names) if i}


def crossing(t, y, level, rising, after=0.0):
    """The first time after `after` that y crosses `level` going up (rising) or down; None if it never does."""
    s = (y >= level) if rising else (y <= level)
    k = np.nonzero(~s[:-1] & s[1:] & (t[1:] > after))[0]
    if not len(k):
        return None
    k = k[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def name(kind, pin, k) -> str:
    """A chain output as the issue names them: the sum of stage k S<k>, its carry out CO<k+1> (the carry into bit
    k+1; the chain's carry in is CI0)."""
    return f"{pin}{k + 1}" if kind == "carry" else f"{pin}{k}"


def judge_vectors(t, waves, cell, vecs, step, vdd, check_model=model) -> dict:
    """Levels of every sum and carry after every vector against check_model: {'misses', 'miss_count',
    'worst_level_error_frac', 'worst_level_at', 'drift_frac', 'vectors'}."""
    r = roles(cell)
    s = r["stages"]
    misses, worst, drift = [], (0.0, None), 0.0
    for j, vec in enumerate(vecs):
        want = check_model(*vec, s)
        end = (j + 1) * step - READ_BEFORE_NS * 1e-9
        quarter = (j + 0.75) * step
        for kind, pin in (("sum", r["sum"]), ("carry", r["carry_out"])):
            for k in range(s):
                net = _chain_node(pin, k, r)
                level = float(np.interp(end, t, waves[net]))
                moved = abs(level - float(np.interp(quarter, t, waves[net]))) / vdd
                error = abs(level - vdd * want[kind][k]) / vdd
                at = {"vector": j, "a": vec[0], "b": vec[1], "ci": vec[2], "output": name(kind, pin, k),
                      "expect": want[kind][k], "level": round(level, 5)}
                drift = max(drift, moved)
                if error > worst[0]:
                    worst = (error, at)
                if error > LEVEL:
                    misses.append(dict(at, why="wrong" if error > 0.5 else "level"))
                elif moved > DRIFT:
                    misses.append(dict(at, why=f"not settled (moved {moved * 100:.1f} % of VDD)"))
    return {"vectors": len(vecs), "miss_count": len(misses), "misses": misses[:SHOW_MISSES],
            "worst_level_error_frac": round(worst[0], 5), "worst_level_at": worst[1], "drift_frac": round(drift, 5)}


def judge_run(run_dir, cell, corner_name, check_model=model) -> dict:
    """judge_vectors() on the vectors a chain() run left in run_dir (another model, without simulating again)."""
    step = STEP_NS[kit.process(corner_name)] * 1e-9
    return judge_vectors(*_read(Path(run_dir) / "vectors.data"), cell, vectors(roles(cell)["stages"]), step,
                         kit.corner(corner_name)["voltage"], check_model)


def judge_edge(t, waves, stages, vdd, edge) -> dict:
    """CI0 -> CO_k (50 %/50 %) for every stage and each carry's 20-80 % transition (ns); None where it never
    crossed."""
    rising = edge == "rise"
    frac = lambda f: f if rising else 1 - f
    t_in = crossing(t, waves["c0"], vdd / 2, rising)
    t0 = EDGE_T0_NS * 1e-9                 # a pass carry starts with CI0 itself: its 20 % may come before CI0's 50 %
    arrivals, slews = [], []
    for k in range(1, stages + 1):
        y = waves[f"c{k}"]
        t50 = crossing(t, y, vdd / 2, rising, t0)
        t20 = crossing(t, y, frac(0.2) * vdd, rising, t0)
        t80 = crossing(t, y, frac(0.8) * vdd, rising, t0)
        arrivals.append(None if t50 is None or t_in is None else round((t50 - t_in) * 1e9, 5))
        slews.append(None if t20 is None or t80 is None else round(abs(t80 - t20) * 1e9, 5))
    return {"arrivals_ns": arrivals, "slews_ns": slews, "ci_slew_ns": _slew(t, waves["c0"], vdd, rising)}


def _slew(t, y, vdd, rising):
    t20, t80 = (crossing(t, y, f * vdd, rising) for f in ((0.2, 0.8) if rising else (0.8, 0.2)))
    return None if t20 is None or t80 is None else round(abs(t80 - t20) * 1e9, 5)


# ---------------------------------------------------------------- check 1: the chain

def _corner(name) -> dict:
    c = kit.corner(name)
    return {"corner": name, "voltage": c["voltage"], "temperature": c["temperature"], "process": c["mos_section"]}


def chain(netlist_path, cell, corner_name, run_dir, check_model=model, cells_dir=None) -> dict:
    """Check 1 at one corner (module docstring): the vectors against the model, the carry timed; one ngspice
    process."""
    cell = _cell(cell, cells_dir)
    r = roles(cell)
    sub = _subckt(netlist_path, cell)
    corner = kit.corner(corner_name)
    vdd, s = corner["voltage"], r["stages"]
    step = STEP_NS[kit.process(corner_name)] * 1e-9
    vecs = vectors(s)
    run_dir = Path(run_dir)
    start = time.monotonic()
    _fresh(run_dir)
    run_deck(chain_deck(cell, sub, corner, vecs, step), run_dir, "chain")
    again = gave_up(run_dir, "chain")
    if again:
        _fresh(run_dir)
        run_deck(chain_deck(cell, sub, corner, vecs, step, again=True), run_dir, "chain_again")
        if gave_up(run_dir, "chain_again"):
            raise ChainError(f"{run_dir}: a transient gave up twice ('Timestep too small'; see chain.out and "
                             "chain_again.out)")
    fig = dict(_corner(corner_name), step_ns=step * 1e9, tried_again=again)
    edges = {e: judge_edge(*_read(run_dir / f"edge_{e}.data"), s, vdd, e) for e in ("rise", "fall")}
    fig["carry_arrivals_ns"] = {e: x["arrivals_ns"] for e, x in edges.items()}
    fig["carry_slews_ns"] = {e: x["slews_ns"] for e, x in edges.items()}
    fig["ci_slew_ns"] = {e: x["ci_slew_ns"] for e, x in edges.items()}
    fig["delay_ns"] = {e: x["arrivals_ns"][-1] for e, x in edges.items()}
    co = lambda k: name("carry", r["carry_out"], k)
    timed = [(sl, f"{co(k)} {e}") for e, x in edges.items() for k, sl in enumerate(x["slews_ns"])]
    lost = [at for sl, at in timed if sl is None]
    lost += [f"{co(s - 1)} {e}" for e, d in fig["delay_ns"].items() if d is None]
    if (run_dir / "vectors.data").is_file():
        fig.update(judge_run(run_dir, cell, corner_name, check_model))
    else:                                        # the deck ran no vectors: the last carry did not follow CI0
        fig.update(vectors=0, miss_count=0, misses=[], worst_level_error_frac=None, worst_level_at=None,
                   drift_frac=None)
        lost = lost or [f"{co(s - 1)}"]
    if lost:
        fig["slowest_carry_edge_ns"], fig["slowest_carry_edge_at"] = None, "never switched: " + ", ".join(lost)
        fig["misses"].insert(0, {"why": f"the propagating carry did not switch: {', '.join(sorted(set(lost)))}"
                                        + ("" if fig["vectors"] else "; no vectors run")})
        fig["miss_count"] += 1
    else:
        fig["slowest_carry_edge_ns"], fig["slowest_carry_edge_at"] = max(timed)
    fig["passes"] = fig["miss_count"] == 0
    fig["seconds"] = round(time.monotonic() - start, 2)
    return fig


# ---------------------------------------------------------------- check 3: the carry glitch

def holding_walk(cell) -> list:
    """The input states (ints, bits in the cell's input order) of a walk that takes every single-input change
    leaving the carry (the majority of the two operands and the carry in) unchanged, once each: out from and back
    to the all-0 state through each one-hot state, one step (all inputs at once) to the all-1 state, out and back
    through each state with one 0. 2n + 1 + 2n steps for n inputs; every change is measured but the jump."""
    n = len(cell.inputs)
    full = (1 << n) - 1
    walk = [0]
    for i in range(n):
        walk += [1 << i, 0]
    walk.append(full)
    for i in range(n):
        walk += [full ^ (1 << i), full]
    return walk


def glitch_deck(cell, sub, corner, step, again=False) -> str:
    """The cell, each input driven by an inv_1, its sum and carry out each into an inv_1 (the chain's load on its
    last carry): glitch.data holds the carry."""
    r = roles(cell)
    v = corner["voltage"]
    n, walk = len(cell.inputs), holding_walk(cell)
    lines = [f"* ubs chain glitch: {cell.name} at {corner['name']}", model_lines(corner).rstrip(),
             f".options {RSHUNT}",
             _kit_cell(DRIVER)["text"].rstrip(), sub["text"].rstrip(), f"VDD vdd 0 {v}", "VSS vss 0 0"]
    node = lambda p: p.lower() if p.upper() in ("VDD", "VSS") else f"n_{p.lower()}"
    for i, pin in enumerate(cell.inputs):
        levels = [v * (1 - function.bits(st, n)[i]) for st in walk]      # the driver inverts
        lines += [f"VR_{pin.lower()} r_{pin.lower()} 0 PWL({_pwl(levels, step)})",
                  _inv(f"XD_{pin.lower()}", node(pin), f"r_{pin.lower()}")]
    lines.append(f"XDUT {' '.join(node(p) for p in sub['ports'])} {cell.name}")
    lines += [_inv(f"XL_{o.lower()}", f"l_{o.lower()}", node(o), LOAD) for o in cell.outputs]
    t = TMAX_GLITCH_PS * 1e-12 / (5 if again else 1)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"] + ([f"option {AGAIN_OPTIONS}"] if again else [])
    lines += [f"tran {t:.3e} {len(walk) * step:.6e} 0 {t:.3e}",
              f"wrdata glitch.data v({node(r['carry_out'])})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def majority(bits) -> int:
    return int(sum(bits) * 2 > len(bits))


def glitch(netlist_path, cell, corner_name, run_dir, cells_dir=None) -> dict:
    """Check 3 at one corner (module docstring): {'peaks': {transition: fraction of VDD}, 'worst_frac', 'worst_at',
    'misses' (a carry that ended away from its rail), 'glitch_max', 'passes' (within chain.glitch_max, or True when
    the cell states none)}."""
    cell = _cell(cell, cells_dir)
    r = roles(cell)
    sub = _subckt(netlist_path, cell)
    corner = kit.corner(corner_name)
    vdd = corner["voltage"]
    step = GLITCH_STEP_NS[kit.process(corner_name)] * 1e-9
    n, walk = len(cell.inputs), holding_walk(cell)
    run_dir = Path(run_dir)
    start = time.monotonic()
    _fresh(run_dir)
    run_deck(glitch_deck(cell, sub, corner, step), run_dir, "glitch")
    again = gave_up(run_dir, "glitch")
    if again:
        run_deck(glitch_deck(cell, sub, corner, step, again=True), run_dir, "glitch_again")
        if gave_up(run_dir, "glitch_again"):
            raise ChainError(f"{run_dir}: the glitch transient gave up twice (see glitch.out, glitch_again.out)")
    t, waves = _read(run_dir / "glitch.data")
    y = waves[f"n_{r['carry_out'].lower()}"]
    ins = [cell.inputs.index(p) for p in (*r["operands"], r["carry_in"])]
    carry_of = lambda st: majority([function.bits(st, n)[i] for i in ins])
    peaks, misses = {}, []
    for j in range(1, len(walk)):
        before, after = carry_of(walk[j - 1]), carry_of(walk[j])
        tag = f"{function.tag(walk[j - 1], n)}->{function.tag(walk[j], n)}"
        end = float(np.interp((j + 1) * step - READ_BEFORE_NS * 1e-9, t, y))
        if abs(end - vdd * after) > LEVEL * vdd:
            misses.append({"transition": tag, "expect": after, "level": round(end, 5)})
        if before != after or bin(walk[j - 1] ^ walk[j]).count("1") != 1:
            continue
        window = (t >= j * step) & (t <= (j + 1) * step)
        level0 = float(np.interp(j * step, t, y))
        peaks[tag] = round(float((level0 - y[window].min() if before else y[window].max() - level0) / vdd), 5)
    worst = max(peaks, key=peaks.get)
    limit = cell.chain.get("glitch_max")
    return dict(_corner(corner_name), step_ns=step * 1e9, tried_again=again, inputs=list(cell.inputs), peaks=peaks,
                worst_frac=peaks[worst], worst_at=worst, glitch_max=limit, misses=misses[:SHOW_MISSES],
                passes=not misses and (limit is None or peaks[worst] < float(limit)),
                seconds=round(time.monotonic() - start, 2))


# ---------------------------------------------------------------- both, every corner

def measure(netlist_path, cell, run_dir, corners=None, glitches=True, check_model=model, cells_dir=None) -> dict:
    """Check 1 and check 3 at every corner (default: the characterized ones), side by side (ubs.jobs shares the
    cores): {'cell', 'netlist', 'stages', 'vectors', 'seed', 'corners': {corner: chain()}, 'glitch': {corner:
    glitch()}, 'chain_passes', 'glitch_passes', 'passes', 'misses': [text]}."""
    cell = _cell(cell, cells_dir)
    r = roles(cell)
    _subckt(netlist_path, cell)                      # a bad input stops before any run
    corners = list(corners or spec.characterized())
    run_dir = Path(run_dir)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(corners)) as pool:
        chains = {c: pool.submit(chain, netlist_path, cell, c, run_dir / c / "chain", check_model) for c in corners}
        held = {c: pool.submit(glitch, netlist_path, cell, c, run_dir / c / "glitch") for c in corners} \
            if glitches else {}
        chains = {c: f.result() for c, f in chains.items()}
        held = {c: f.result() for c, f in held.items()}
    misses = [f"{c}: {m}" for c, f in chains.items() for m in f["misses"]]
    misses += [f"{c} glitch: {m}" for c, g in held.items() for m in g["misses"]]
    misses += [f"{c} glitch: {g['worst_frac'] * 100:.1f} % of VDD >= {float(g['glitch_max']) * 100:g} % at "
               f"{g['worst_at']}" for c, g in held.items() if g["glitch_max"] is not None
               and g["worst_frac"] >= float(g["glitch_max"])]
    chain_ok = all(f["passes"] for f in chains.values())
    glitch_ok = all(g["passes"] for g in held.values())
    return {"cell": cell.name, "netlist": str(netlist_path), "stages": r["stages"],
            "vectors": len(vectors(r["stages"])),
            "random_vectors": VECTORS, "seed": SEED, "driver": DRIVER, "load": LOAD, "level": LEVEL,
            "corners": chains, "glitch": held, "chain_passes": chain_ok, "glitch_passes": glitch_ok,
            "passes": chain_ok and glitch_ok, "misses": misses}


# ---------------------------------------------------------------- check 2: timed two ways

def chain_verilog(cell, module="ubs_chain") -> str:
    """The chain of bench 1 as a Verilog netlist: in_<net> -> inv_1 -> <net>; each sum and the last carry into an
    inv_1 whose output is the port y_<net>."""
    r = roles(cell)
    s = r["stages"]
    driven = [_chain_node(p, k, r) for p, k in _inputs(r)]
    loaded = [_chain_node(r["sum"], k, r) for k in range(s)] + [f"c{s}"]
    inner = [f"c{k}" for k in range(1, s)]
    lines = [f"// the chain bench of {cell.name} (ubs.char.chain)",
             f"module {module} ({', '.join([f'in_{n}' for n in driven] + [f'y_{n}' for n in loaded])});"]
    lines += [f"  input in_{n};" for n in driven] + [f"  output y_{n};" for n in loaded]
    lines += [f"  wire {n};" for n in driven + inner + loaded]
    lines += [f"  {DRIVER} u_drv_{n} (.A(in_{n}), .Y({n}));" for n in driven]
    for k in range(s):
        conns = ", ".join(f".{p}({_chain_node(p, k, r)})" for p in list(cell.inputs) + list(cell.outputs))
        lines.append(f"  {cell.name} u_s{k} ({conns});")
    lines += [f"  {LOAD} u_load_{n} (.A({n}), .Y(y_{n}));" for n in loaded]
    return "\n".join(lines) + "\nendmodule\n"


def sta_script(cell, kit_lib, our_lib, verilog, module="ubs_chain") -> str:
    """OpenSTA: the operands held propagating (set_case_analysis on the cell pins), CI0's driver input ramped;
    a rise and a fall of CI0 through every stage to the last carry's load."""
    r = roles(cell)
    s = r["stages"]
    a, b = propagating(s)
    lines = [f"read_liberty {kit_lib}", f"read_liberty {our_lib}", f"read_verilog {verilog}", f"link_design {module}",
             f"set_input_transition {0.6 * RAMP_NS:.6g} [all_inputs]", "set_load 0 [all_outputs]"]
    for k in range(s):
        for p, word in zip(r["operands"], (a, b)):
            lines.append(f"set_case_analysis {(word >> k) & 1} [get_pins u_s{k}/{p}]")
    through = " ".join(f"-through [get_pins u_s{k}/{r['carry_out']}]" for k in range(s))
    for edge, driver_edge in (("rise", "fall"), ("fall", "rise")):       # the driver inverts
        lines += [f'puts "UBS_SECTION {edge}"',
                  f"report_checks -unconstrained -{driver_edge}_from [get_ports in_c0] {through} "
                  f"-to [get_ports y_c{s}] -fields {{slew cap input_pin}} -digits 6 -no_line_splits"]
    return "\n".join(lines + ['puts "UBS_SECTION end"']) + "\n"


def sta_chain(cell, corner_name, our_lib, run_dir, kit_lib=None) -> dict:
    """{edge of CI0: {'arrivals_ns': [CI0 -> each CO], 'ci_slew_ns', 'slews_ns': [each CO], 'edges': [at CI0 and
    each CO]}} from one OpenSTA run."""
    r = roles(cell)
    s = r["stages"]
    run_dir = Path(run_dir).resolve()
    our_lib = Path(our_lib).resolve()
    if not our_lib.is_file():
        raise ChainError(f"Liberty {our_lib} does not exist")
    kit_lib = Path(kit_lib).resolve() if kit_lib else kit.liberty(corner_name)
    v = files.write_text(run_dir / "chain.v", chain_verilog(cell))
    tcl = files.write_text(run_dir / f"sta_{corner_name}.tcl", sta_script(cell, kit_lib, our_lib, v))
    proc = jobs.run([path_mod._sta_exe(), "-exit", "-no_init", "-no_splash", tcl.name], cwd=run_dir, env=kit.env(),
                    capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    log = files.write_text(run_dir / f"sta_{corner_name}.log", text)
    errors = [l for l in text.splitlines() if re.match(r"\s*Error", l)]
    if proc.returncode or errors or "UBS_SECTION end" not in text:
        raise ChainError(f"OpenSTA failed on {tcl} (exit {proc.returncode}), see {log}: {(errors or [''])[-1]}")
    parts = path_mod.sections(text)
    out = {}
    for edge in ("rise", "fall"):
        pts = path_mod.parse_path(parts[edge])
        need = [f"u_s0/{r['carry_in']}"] + [f"u_s{k}/{r['carry_out']}" for k in range(s)]
        if any(n not in pts for n in need):
            raise ChainError(f"OpenSTA found no path CI0 ({edge}) through every stage's {r['carry_out']} "
                             f"(see {log})")
        t0 = pts[need[0]]["arrival"]
        out[edge] = {"arrivals_ns": [round(pts[n]["arrival"] - t0, 5) for n in need[1:]],
                     "ci_slew_ns": pts[need[0]]["slew"], "slews_ns": [pts[n]["slew"] for n in need[1:]],
                     "edges": [pts[n]["edge"] for n in need]}
    return out


def timed_two_ways(netlist_path, cell, libs: dict, run_dir, measured=None, cells_dir=None) -> dict:
    """Check 2 at typ and slow (those of `libs`, {corner: our Liberty}): CI0 -> CO<stages> for a rise and a fall of
    CI0, OpenSTA against ngspice, within cell.yaml `chain.sta_within_pct` (else STA_TOL). ngspice's figures come
    from `measured` (a measure() result of the same netlist) where it has the corner, else from a chain() run here.
    {'cell', 'tolerance_pct', 'gate' (chain.sta_within_pct, or None: a stated figure), 'corners': {corner: {edge:
    {'sta_ns', 'spice_ns', 'error_pct', 'ok', 'per_stage_sta_ns', 'per_stage_spice_ns' (CI0 -> each CO), 'sta_edges'
    (at CI0 and each CO), 'ci_slew_sta_ns', 'ci_slew_spice_ns'}, 'worst_error_pct', 'ok'}}, 'worst_error_pct', 'ok',
    'passes' (ok, or no gate)}; an error is None where ngspice saw no edge."""
    cell = _cell(cell, cells_dir)
    triple = spec.triple_corners()
    wanted = [c for c in (triple["typ"], triple["max"]) if c in libs]
    if not wanted:
        raise ChainError(f"timed two ways needs our Liberty at {triple['typ']} or {triple['max']}; got {list(libs)}")
    gate = cell.chain.get("sta_within_pct")
    tol = float(gate) if gate is not None else STA_TOL * 100
    run_dir = Path(run_dir)
    out = {}
    for c in wanted:
        sim = (measured or {}).get("corners", {}).get(c) or chain(netlist_path, cell, c, run_dir / c / "chain")
        sta = sta_chain(cell, c, libs[c], run_dir / c / "sta")
        rows = {}
        for edge in ("rise", "fall"):
            got, want = sta[edge]["arrivals_ns"][-1], sim["delay_ns"][edge]
            err = None if want is None else round((got / want - 1) * 100, 2)
            rows[edge] = {"sta_ns": got, "spice_ns": want, "error_pct": err,
                          "ok": err is not None and abs(err) <= tol and set(sta[edge]["edges"]) == {edge},
                          "per_stage_sta_ns": sta[edge]["arrivals_ns"],
                          "per_stage_spice_ns": sim["carry_arrivals_ns"][edge], "sta_edges": sta[edge]["edges"],
                          "ci_slew_sta_ns": sta[edge]["ci_slew_ns"], "ci_slew_spice_ns": sim["ci_slew_ns"][edge]}
        errs = [x["error_pct"] for x in rows.values()]
        out[c] = dict(rows, worst_error_pct=None if None in errs else max(errs, key=abs),
                      ok=all(x["ok"] for x in rows.values()))
    worst = [x["worst_error_pct"] for x in out.values()]
    ok = all(x["ok"] for x in out.values())
    return {"cell": cell.name, "tolerance_pct": tol, "gate": gate, "corners": out,
            "worst_error_pct": None if None in worst else max(worst, key=abs), "ok": ok, "passes": ok or gate is None}


# ---------------------------------------------------------------- check 4: the carry node cut

def _mos_nodes(fields):
    """(drain, gate, source) of a MOS line (M, or X of a kit MOS model), else None."""
    if not fields or fields[0][0].upper() not in "MX":
        return None
    plain = [f for f in fields[1:] if "=" not in f]
    if len(plain) != 5 or plain[4].lower() not in (kit.NMOS, kit.PMOS):
        return None
    return plain[0], plain[1], plain[2]


def _groups(lines) -> dict:
    """{net (lower case): group}: nets joined by resistors (an RC extraction) are one node."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n
    for fields in lines:
        if fields and fields[0][0].upper() == "R" and len(fields) >= 3:
            parent[find(fields[1].lower())] = find(fields[2].lower())
    return find


def carry_node(netlist_path, cell, cells_dir=None) -> str:
    """The net the carry out is formed on, as the netlist spells it: cell.yaml `chain.carry_node` where the netlist
    has that net, else the one net joined by MOS channels both to the carry in and to another input."""
    cell = _cell(cell, cells_dir)
    r = roles(cell)
    sub = _subckt(netlist_path, cell)
    body = [l.split() for l in sub["text"].splitlines()[1:-1]]
    nets = {n for f in body if _mos_nodes(f) for n in _mos_nodes(f)}
    named = cell.chain.get("carry_node")
    hit = [n for n in nets if named and n.lower() == named.lower()]
    if hit:
        return hit[0]
    group = _groups(body)
    ins = {p.lower(): group(p.lower()) for p in cell.inputs}
    found = set()
    for net in nets:
        ends = {group(o.lower()) for f in body if _mos_nodes(f)
                for d, _, s in [_mos_nodes(f)] for x, o in ((d, s), (s, d)) if group(x.lower()) == group(net.lower())}
        if ins[r["carry_in"].lower()] in ends and any(ins[p.lower()] in ends for p in r["operands"]):
            found.add(net)
    if len(found) != 1:
        raise ChainError(f"{netlist_path}: no net {named!r}, and {len(found)} nets are joined by channels to both "
                         f"{r['carry_in']} and an operand ({sorted(found)}): name the carry node in the netlist")
    return found.pop()


def cut_carry(netlist_path, cell, out_path, cells_dir=None) -> Path:
    """Check 4's fault: a copy of the netlist file whose carry node is cut in two. The channel ends on the node of
    every device whose other channel end is on an input (the transmission gates) move to a new net <node>_cut;
    everything else keeps the node. Every other line as it was (continuations joined)."""
    cell = _cell(cell, cells_dir)
    node = carry_node(netlist_path, cell)
    sub = _subckt(netlist_path, cell)
    group = _groups([l.split() for l in sub["text"].splitlines()[1:-1]])
    ins = {group(p.lower()) for p in cell.inputs}
    here = group(node.lower())
    cut_net = f"{node}_cut"
    inside, moved, out = False, [], []
    for line in netlist._logical_lines(Path(netlist_path).read_text()):
        if re.match(rf"\.subckt\s+{re.escape(cell.name)}\b", line, re.I):
            inside = True
        elif inside and re.match(r"\.ends\b", line, re.I):
            inside = False
        fields = line.split()
        mos = _mos_nodes(fields) if inside else None
        if mos:
            d, _, s = mos
            if (group(d.lower()) == here and group(s.lower()) in ins) or \
                    (group(s.lower()) == here and group(d.lower()) in ins):
                for i in (1, 3):                       # drain and source fields
                    if group(fields[i].lower()) == here:
                        fields[i] = cut_net
                line = " ".join(fields)
                moved.append(fields[0])
        out.append(line)
    if not moved:
        raise ChainError(f"{netlist_path}: no device joins {node} to an input: nothing to cut")
    head = (f"* damaged copy of {netlist_path}: carry node {node} of {cell.name} cut; the transmission gates "
            f"({', '.join(moved)}) on {cut_net}")
    return files.write_text(out_path, "\n".join([head] + out) + "\n")
