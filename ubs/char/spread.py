"""Floor 3: the arrival spread of a cell whose outputs must change together (the recoder's select lines), and its
glitches.

Bench: the cell netlist (CDL or extracted) with every input driven by a kit sg13g2_inv_2 (its input an ideal ramp
of RAMP_NS, its own supply) and every output loaded by the cell's stated load (cell.yaml `row_load_ff`). The
inputs walk every ordered pair of distinct input states once (single and simultaneous changes; for three inputs
56 steps), one step every STEP_NS, in one transient with a fixed time step, the outputs written out and read here.

Figures, per step (a transition 'from->to' of the input bits in the cell's input order):
  arrivals   the first 50 % crossing of each output that changes, from the step's start (ps)
  spread     the latest minus the earliest of them (0 when one output changes)
  glitch     the largest non-monotonic excursion of an output within the step (V): for an output that keeps its
             value, its largest move from its level before the step; for one that changes, the largest fall back
             from its running extreme against its edge
Per corner: the worst spread and the step that sets it (with its arrivals and a waveform of it, for the
datasheet's picture), the worst arrival, the worst glitch on single-input changes (the glitch-free claim: at most
GLITCH_MAX of VDD) and on any change.
"""
import concurrent.futures
from pathlib import Path

import numpy as np

from ubs import kit, spec
from ubs.char import characterize, function, netlist
from ubs.char.driver import DRIVER_CELL, stdcell_spice
from ubs.spice import model_lines, run_deck

RAMP_NS = 0.05           # the drivers' input ramp, 0-100 %
STEP_NS = {"typ": 2.0, "slow": 3.0, "fast": 2.0}     # one step per transition: every output settles well within it
TSTEP_PS = 1.0           # fixed time step, and the grid the waveforms are read on
GLITCH_MAX = 0.10        # a single-input change moves no output the wrong way by more than this fraction of VDD
PICTURE_POINTS = 400     # the worst step's waveform kept for the datasheet's picture


class SpreadError(ValueError):
    """Bad input: a cell without `row_load_ff` for every output, or a netlist without the cell."""


def row_loads(cell) -> dict:
    """{output: farad} from cell.yaml `row_load_ff`."""
    loads = cell.row_load_ff or {}
    missing = [o for o in cell.outputs if o not in loads]
    if missing:
        raise SpreadError(f"{cell.folder / 'cell.yaml'}: row_load_ff lacks {', '.join(missing)}")
    return {o: float(loads[o]) * 1e-15 for o in cell.outputs}


def _node(p):
    return {"vdd": "vdd", "vss": "vss"}.get(p.lower(), "n_" + p.lower())


def deck(cell, loaded, corner, loads_f, walk, step) -> str:
    """One transient over the walk, every output written out on a TSTEP_PS grid."""
    v, n = corner["voltage"], len(cell.inputs)
    drv = netlist.load_cell(stdcell_spice(), DRIVER_CELL)
    lines = [f"* ubs spread {cell.name} {corner['name']}", model_lines(corner).rstrip(), drv["text"].rstrip(),
             loaded["text"].rstrip(), f"VDD vdd 0 {v}", "VSS vss 0 0", f"VDSUP dsup 0 {v}"]
    ramp = RAMP_NS * 1e-9
    for i, pin in enumerate(cell.inputs):
        level = [v * (1 - function.bits(st, n)[i]) for st in walk]     # the driver inverts
        pts = [f"0 {level[0]}"]
        for k in range(1, len(walk)):
            if level[k] != level[k - 1]:
                pts += [f"{k * step:.6e} {level[k - 1]}", f"{k * step + ramp:.6e} {level[k]}"]
        nodes = {"y": _node(pin), "a": "r" + _node(pin), "vdd": "dsup", "vss": "0"}
        lines += [f"VR{_node(pin)} r{_node(pin)} 0 PWL({' '.join(pts)})",
                  f"XD{_node(pin)} {' '.join(nodes[p.lower()] for p in drv['ports'])} {DRIVER_CELL}"]
    lines.append(f"XDUT {' '.join(_node(p) for p in loaded['ports'])} {cell.name}")
    lines += [f"CL{_node(o)} {_node(o)} 0 {loads_f[o]:.6e}" for o in cell.outputs]
    t = TSTEP_PS * 1e-12
    lines += [".control", f"tran {t:.3e} {len(walk) * step:.6e} 0 {t:.3e}", "linearize",
              f"wrdata spread.data {' '.join(f'v({_node(o)})' for o in cell.outputs)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _first_crossing(t, y, level):
    s = np.sign(y - level)
    k = np.nonzero(s[:-1] != s[1:])[0]
    if not len(k):
        return None
    k = k[0]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def steps(cell, t, waves, walk, step, vdd) -> list:
    """Per-step figures from the waveforms {output: array} on the time grid t."""
    n = len(cell.inputs)
    expect = {o: [characterize.logic_value(f, dict(zip(cell.inputs, function.bits(st, n)))) for st in walk]
              for o, f in cell.outputs.items()}
    out = []
    for k in range(1, len(walk)):
        window = (t >= k * step) & (t < (k + 1) * step)
        tw = t[window] - k * step
        arrivals, glitch = {}, {}
        for o, y in waves.items():
            yw = y[window]
            before, after = expect[o][k - 1], expect[o][k]
            if before == after:
                glitch[o] = float(np.max(np.abs(yw - yw[0])))
                continue
            crossing = _first_crossing(tw, yw, vdd / 2)
            if crossing is None:
                raise SpreadError(f"{cell.name}: {o} did not change on step {k} ({walk[k - 1]}->{walk[k]})")
            arrivals[o] = float(crossing * 1e12)
            rising = after > before
            running = np.maximum.accumulate(yw) if rising else np.minimum.accumulate(yw)
            glitch[o] = float(np.max(running - yw) if rising else np.max(yw - running))
        tag = f"{function.tag(walk[k - 1], n)}->{function.tag(walk[k], n)}"
        spread = float(max(arrivals.values()) - min(arrivals.values())) if arrivals else 0.0
        out.append({"k": k, "transition": tag, "inputs_changed": bin(walk[k - 1] ^ walk[k]).count("1"),
                    "arrivals_ps": arrivals, "spread_ps": spread, "glitch_v": glitch})
    return out


def summarize(rows, vdd, t, waves, step) -> dict:
    worst = max(rows, key=lambda r: (r["spread_ps"], -r["k"]))
    single = [r for r in rows if r["inputs_changed"] == 1]
    g1 = max(single, key=lambda r: max(r["glitch_v"].values()))
    ga = max(rows, key=lambda r: max(r["glitch_v"].values()))
    window = (t >= worst["k"] * step) & (t < (worst["k"] + 1) * step)
    pick = np.linspace(0, window.sum() - 1, PICTURE_POINTS).astype(int)
    return {"worst_spread_ps": worst["spread_ps"], "worst_spread_at": worst["transition"],
            "arrivals_at_worst_ps": worst["arrivals_ps"],
            "worst_arrival_ps": max(a for r in rows for a in r["arrivals_ps"].values()),
            "glitch_single_v": max(g1["glitch_v"].values()), "glitch_single_at": g1["transition"],
            "glitch_single_frac": max(g1["glitch_v"].values()) / vdd,
            "glitch_any_v": max(ga["glitch_v"].values()), "glitch_any_at": ga["transition"],
            "glitch_free": max(g1["glitch_v"].values()) <= GLITCH_MAX * vdd,
            "worst_waveform": {"t_ps": [float((t[window][i] - worst["k"] * step) * 1e12) for i in pick],
                               **{o: [float(y[window][i]) for i in pick] for o, y in waves.items()}},
            "steps": rows}


def measure_corner(netlist_path, cell, corner_name, run_dir) -> dict:
    corner = kit.corner(corner_name)
    loaded = netlist.load_hierarchy(netlist_path, cell.name)
    step = STEP_NS[kit.process(corner_name)] * 1e-9
    walk = function.complete_walk(len(cell.inputs))
    run_dir = Path(run_dir) / corner_name
    run_deck(deck(cell, loaded, corner, row_loads(cell), walk, step), run_dir, "spread")
    data = np.loadtxt(run_dir / "spread.data")
    t = data[:, 0]
    waves = {o: data[:, 2 * m + 1] for m, o in enumerate(cell.outputs)}
    rows = steps(cell, t, waves, walk, step, corner["voltage"])
    return {"corner": corner_name, "voltage": corner["voltage"], **summarize(rows, corner["voltage"], t, waves, step)}


def measure(netlist_path, cell, run_dir, corners=None) -> dict:
    """{corner: figures} at every characterized corner (side by side; ubs.jobs shares the cores)."""
    corners = list(corners or spec.characterized())
    if not Path(netlist_path).is_file():
        raise SpreadError(f"{netlist_path}: no such netlist")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        return dict(zip(corners, pool.map(lambda c: measure_corner(netlist_path, cell, c, run_dir), corners)))
