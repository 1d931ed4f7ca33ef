"""Checks of a Liberty cell (as liberty.read_cell gives it) against independent figures or another Liberty.

Every function returns a list of findings; an empty list is a pass.
"""
import re

DELAY_REL, DELAY_ABS = 0.05, 0.002       # the second bench's gate: 5 % or 2 ps, whichever is larger
CAP_REL = 0.10                           # pin capacitance: the live driver's Miller kick moves it a few %
ENERGY_REL = 0.10                        # internal energy
LEAK_REL = 0.02                          # leakage: the same DC point by other code
REPRO_REL, REPRO_ABS_NS = 0.01, 0.0005   # reproducibility: 1 % or 0.5 ps
REPRO_FLOOR = {"time": REPRO_ABS_NS, "cap": 1e-6, "energy": 1e-5, "leak": 0.01}   # ns, pF, pJ, pW


def within(value, reference, rel=DELAY_REL, abs_=DELAY_ABS) -> bool:
    """|value - reference| <= max(rel * |reference|, abs_)."""
    return abs(value - reference) <= max(rel * abs(reference), abs_)


def function_value(function: str, state: dict) -> int:
    """A Liberty function evaluated for {pin: 0|1} (its own evaluator: no code shared with ubs.char). XOR is Python's
    ^ on booleans (a chain of != would read A^B^C as A!=B and B!=C); an unparenthesized !X^Y reads as !(X^Y)."""
    expr = re.sub(r"[A-Za-z_]\w*", lambda m: " True " if state[m.group(0)] else " False ", function)
    for a, b in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "), ("+", " or "), ("^", " ^ ")):
        expr = expr.replace(a, b)
    return int(bool(eval(expr, {"__builtins__": {}})))


def sensitizing_states(function: str, inputs, pin) -> list:
    """Side states {other pin: 0|1} under which `pin` toggles the output."""
    others = [p for p in inputs if p != pin]
    found = []
    for k in range(2 ** len(others)):
        side = {p: (k >> n) & 1 for n, p in enumerate(others)}
        if function_value(function, {**side, pin: 0}) != function_value(function, {**side, pin: 1}):
            found.append(side)
    return found


def when_of(side: dict) -> str:
    """A side state in the Liberty's when spelling, pins in the given order: '!B', 'A&!C'."""
    return "&".join(p if v else "!" + p for p, v in side.items())


def check_point(arc, label, out_edge, i, j, measured: dict, rel=DELAY_REL, abs_=DELAY_ABS) -> list:
    """(a) one timing set (an arc, or one of its when sets), one output edge, one index point: delay and
    transition against a second bench."""
    bad = []
    for kind, key in ((f"cell_{out_edge}", "delay"), (f"{out_edge}_transition", "transition")):
        table = arc[kind][i][j]
        if not within(table, measured[key], rel, abs_):
            bad.append(f"{label} {kind}[{i}][{j}] = {table} vs second bench {measured[key]:.6g}")
    return bad


def _check_set(arc, r, label, i, j) -> list:
    bad = []
    if "timing_sense" in r and arc.get("timing_sense") != r["timing_sense"]:
        bad.append(f"{label}: timing_sense {arc.get('timing_sense')} vs observed {r['timing_sense']}")
    for edge in ("rise", "fall"):
        if edge not in r:
            continue
        bad += check_point(arc, label, edge, i, j, r[edge])
        if "energy" in r[edge]:
            e = arc.get(f"{edge}_power", [[None] * (j + 1)] * (i + 1))[i][j]
            if e is None or not within(e, r[edge]["energy"], ENERGY_REL, 0.0):
                bad.append(f"{label} {edge}_power[{i}][{j}] = {e} vs {r[edge]['energy']:.6g}")
    return bad


def check_liberty(lib_cell, ref: dict) -> list:
    """(b) every entry type against independent figures.

    ref = {'point': (i, j),
           'arcs': {output: {pin: {'timing_sense': str, 'rise': {'delay', 'transition', 'energy'}, 'fall': {...},
                                   'when': {condition: {'timing_sense', 'rise', 'fall'}}}}},
                  (an arc's own figures: the worst over its sensitizing states, per output edge),
           'pin_cap': {pin: {'rise': pF, 'fall': pF}} (max over sensitizing states),
           'leakage': {when: pW}}; any part may be left out."""
    i, j = ref.get("point", (3, 3))
    bad = []
    for out, by_pin in ref.get("arcs", {}).items():
        for pin, r in by_pin.items():
            arc = lib_cell["arcs"].get(out, {}).get(pin)
            if arc is None:
                bad.append(f"{pin} -> {out}: no timing arc")
                continue
            bad += _check_set(arc, r, f"{pin} -> {out}", i, j)
            for when, w in r.get("when", {}).items():
                if when not in arc.get("when", {}):
                    bad.append(f"{pin} -> {out}: no arc when {when}")
                    continue
                bad += _check_set(arc["when"][when], w, f"{pin} -> {out} when {when}", i, j)
    for pin, caps in ref.get("pin_cap", {}).items():
        for edge, c in caps.items():
            got = lib_cell["pins"][pin][f"{edge}_capacitance"]
            if not within(got, c, CAP_REL, 0.0):
                bad.append(f"{pin} {edge}_capacitance = {got} vs {c:.6g}")
    leak = ref.get("leakage")
    if leak:
        for when, value in leak.items():
            key = next((k for k in lib_cell["leakage"] if set(k.split("&")) == set(when.split("&"))), None)
            if key is None or not within(lib_cell["leakage"][key], value, LEAK_REL, 0.0):
                bad.append(f"leakage when {when}: {lib_cell['leakage'].get(key)} vs {value:.6g}")
        mean = sum(leak.values()) / len(leak)
        if not within(lib_cell["cell_leakage_power"], mean, LEAK_REL, 0.0):
            bad.append(f"cell_leakage_power {lib_cell['cell_leakage_power']} vs mean {mean:.6g}")
    return bad


def _kind(table_name):
    return "energy" if table_name.endswith("_power") else "time"


def _sets(lib_cell):
    """{(output, pin, when or None): timing set} of a read_cell() result (own walk: no code shared)."""
    found = {}
    for out, by_pin in lib_cell["arcs"].items():
        for pin, arc in by_pin.items():
            found[(out, pin, None)] = arc
            for when, w in arc.get("when", {}).items():
                found[(out, pin, when)] = w
    return found


def compare_libs(committed, regenerated, rel=REPRO_REL, floor=None) -> list:
    """(d) every figure of `committed` within rel (or the floor of its kind) of `regenerated`."""
    floor = floor or REPRO_FLOOR
    bad = []

    def cmp(label, a, b, kind):
        if not within(a, b, rel, floor[kind]):
            bad.append(f"{label}: committed {a} vs regenerated {b}")

    mine, theirs = _sets(committed), _sets(regenerated)
    if set(mine) != set(theirs):
        bad.append(f"timing sets differ: {sorted(map(str, set(mine) ^ set(theirs)))}")
    for key, arc in mine.items():
        other = theirs.get(key, {})
        if arc.get("timing_sense") != other.get("timing_sense"):
            bad.append(f"{key}: timing_sense {arc.get('timing_sense')} vs {other.get('timing_sense')}")
        for name, table in arc.items():
            if name in ("timing_sense", "when"):
                continue
            if name not in other:
                bad.append(f"{key} {name}: not regenerated")
                continue
            for i, row in enumerate(table):
                for j, v in enumerate(row):
                    cmp(f"{key} {name}[{i}][{j}]", v, other[name][i][j], _kind(name))
    for pin, caps in committed["pins"].items():
        for k, v in caps.items():
            cmp(f"{pin} {k}", v, regenerated["pins"][pin][k], "cap")
    for when, v in committed["leakage"].items():
        cmp(f"leakage {when}", v, regenerated["leakage"][when], "leak")
    cmp("cell_leakage_power", committed["cell_leakage_power"], regenerated["cell_leakage_power"], "leak")
    if committed.get("functions") != regenerated.get("functions"):
        bad.append(f"functions {committed.get('functions')} vs {regenerated.get('functions')}")
    return bad
