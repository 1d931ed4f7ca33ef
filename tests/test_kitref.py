"""The datasheet's comparison with the kit's own cells (ubs.char.kitref), from the session build of every cell:
a second bench (crosscheck) agrees with the composite's slowest arc, the datasheet shows kitref's figures at every
corner, and a miswired composite is refused."""
import concurrent.futures
import dataclasses
import itertools
import json
import re
from pathlib import Path

import pytest

from ubs import cells
from ubs.char import crosscheck, facts, kitref
from ubs.char.characterize import kit_index
from ubs.spec import characterized, triple_corners
from ubs.views import libcheck

CORNERS = characterized()
TYP = triple_corners()["typ"]


@pytest.fixture(scope="session")
def kit_figs(one):
    return {c: json.loads((one.out / "work" / "kitref" / c / "kitref.json").read_text()) for c in CORNERS}


@pytest.fixture(scope="session")
def slowest(kit_figs):
    """(output, pin, edge) of the composite's slowest arc at typ."""
    arcs = kit_figs[TYP]["arcs"]
    return max(((o, p, e) for o in arcs for p in arcs[o] for e in ("rise", "fall")),
               key=lambda ope: arcs[ope[0]][ope[1]][f"cell_{ope[2]}"])


@pytest.fixture(scope="session")
def second_bench(one, kit_figs, slowest, tmp_path_factory):
    """The slowest arc re-simulated on the composite at the reference point, kitref's worst state, live inv_2,
    held pins and other outputs as the engine has them."""
    cell, name, (out, pin, edge), f = one.cell, kitref.composite_name(one.cell), slowest, kit_figs[TYP]
    text = (one.out / "work" / "kitref" / f"{name}.spice").read_text()
    state = f["states"][out][pin][edge]
    spec = facts(cell)
    others = {o: kit_index(TYP)[1][0] for o in spec["outputs"] if o != out}      # as the engine loads them
    return crosscheck.measure(text, name, list(cell.ports), TYP, pin, state["side"], state["in_edge"],
                              *f["index"], tmp_path_factory.mktemp("kitxc"), out, None, spec["pass_inputs"], others)


def test_second_bench_agrees_with_kitref(kit_figs, slowest, second_bench):
    edge, arc = slowest[2], kit_figs[TYP]["arcs"][slowest[0]][slowest[1]]
    assert second_bench["out_edge"] == edge
    assert libcheck.within(arc[f"cell_{edge}"], second_bench["delay"]), (arc, second_bench)
    assert libcheck.within(arc[f"{edge}_transition"], second_bench["transition"]), (arc, second_bench)


def test_second_bench_gate_just_past_fails(second_bench):
    d = second_bench["delay"]                      # about 0.47 ns: 5 % rules
    for factor, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
        assert libcheck.within(d * factor, d) == ok, factor
    for delta, ok in ((0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)):   # 2 ps rules
        assert libcheck.within(0.02 + delta, 0.02) == ok, delta


def shown_mismatches(md: str, kit_figs: dict, cell) -> list:
    """Every kit figure of the datasheet's comparison tables against kitref's own, at the shown precision."""
    bad = []
    for corner, f in kit_figs.items():
        m = re.search(rf"^\| {corner} \| rise \| fall \|\n\|---\|---\|---\|\n((?:\|.*\n)+)", md, re.M)
        if not m:
            bad.append(f"{corner}: no comparison table")
            continue
        rows = {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[2:4]] for r in m.group(1).splitlines()}
        want = {f"{p} -> {o} delay, ns": [f"{f['arcs'][o][p][k]:.4f}" for k in ("cell_rise", "cell_fall")]
                for o in cell.outputs for p in cell.inputs if p in f["arcs"].get(o, {})}
        want["internal energy, fJ (worst arc)"] = [
            f"{max(a[e] for by in f['arcs'].values() for a in by.values() if e in a) * 1e3:.2f}"
            for e in ("rise_power", "fall_power")]
        want["leakage, pW (mean over input states)"] = [f"{f['cell_leakage_power']:.1f}"]
        for label, values in want.items():
            for cell_text, value in zip(rows.get(label, ["", ""]), values):
                got = re.fullmatch(r"(\S+) / (\S+) \((\S+)\)", cell_text)
                if not got or got.group(2) != value:
                    bad.append(f"{corner} {label}: shown {cell_text!r}, kitref {value}")
                elif abs(float(got.group(1)) / float(got.group(2)) - float(got.group(3))) > 0.006:
                    bad.append(f"{corner} {label}: ratio {got.group(3)} is not {got.group(1)} / {got.group(2)}")
        caps = rows.get("input capacitance, fF", [""])[0]
        for p in cell.inputs:
            shown = re.search(rf"\b{p} \S+ / (\S+) \(", caps)
            if not shown or shown.group(1) != f"{f['pin_cap'][p] * 1e3:.2f}":
                bad.append(f"{corner} input capacitance of {p}: shown {caps!r}, kitref {f['pin_cap'][p] * 1e3:.2f}")
    return bad


def test_datasheet_shows_kitref_figures(one, kit_figs):
    md = one.view(".md").read_text()
    assert shown_mismatches(md, kit_figs, one.cell) == []
    corner, (out, pin) = CORNERS[-1], next((o, p) for o in one.cell.outputs for p in one.cell.inputs)
    value = f"{kit_figs[corner]['arcs'][out][pin]['cell_fall']:.4f}"
    row = next(r for r in md.split(f"| {corner} | rise | fall |")[1].splitlines() if r.startswith(f"| {pin} -> {out} "))
    halved = md.replace(row, row.replace(f"/ {value} (", f"/ {float(value) / 2:.4f} ("))
    assert halved != md
    assert shown_mismatches(halved, kit_figs, one.cell)


def test_miswired_composite_is_refused(one, tmp_path):
    """Two nets of the composite swapped: the damage's pair where that changes the function, else (a cell symmetric
    in those inputs, a full adder's A and CI) its two outputs."""
    cell = one.cell
    a, b = cell.damage["swap"]
    symmetric = a in cell.inputs and not any(
        libcheck.function_value(f, s) != libcheck.function_value(f, {**s, a: s[b], b: s[a]})
        for f in cell.outputs.values() for s in all_states(cell))
    if symmetric:
        a, b = list(cell.outputs)[:2]
    swap = {a: b, b: a}
    lines = [re.sub(rf"=({a}|{b})\b", lambda m: "=" + swap[m.group(1)], l) for l in cell.kit_equivalent_netlist]
    bad = dataclasses.replace(cell, kit_equivalent_netlist=tuple(lines))
    path = kitref.composite(bad, tmp_path)
    spec = facts(cell)
    run = kitref.ReferencePoint(path, TYP, tmp_path, kitref.composite_name(cell), spec["outputs"], spec["inputs"],
                                spec["pass_inputs"])
    with pytest.raises(ValueError, match="contradicts"):
        run.dc_pass()
    short = dataclasses.replace(cell, kit_equivalent_netlist=(cell.kit_equivalent_netlist[0].rsplit(" ", 1)[0],)
                                + cell.kit_equivalent_netlist[1:])
    with pytest.raises(ValueError, match="kit_equivalent_netlist line"):
        kitref.wiring(short)


def all_states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


# ---- the full adders' composition is what Yosys and ABC make of a one-bit adder today

FULL_ADDER = Path(__file__).parent / "cases" / "full_adder.v"
MAPPED = Path(__file__).parent / "fixtures" / "full_adder_abc_sg13g2.v"
ADDERS = ("ubs_fa_1", "ubs_fa_2")  # the same composition


def test_full_adder_mapping_reproduced():
    """A fresh mapping uses the fixture's cells, wired the same way."""
    fresh = kitref.abc_mapping(FULL_ADDER, "full_adder", TYP)
    assert kitref.mapped_lines(fresh) == kitref.mapped_lines(MAPPED.read_text())


@pytest.mark.parametrize("name", ADDERS)
def test_adder_composition_is_the_mapping(name):
    cell = cells.load(name)
    assert list(cell.kit_equivalent_netlist) == kitref.mapped_lines(MAPPED.read_text())


def test_mapping_names_the_file_and_cause_on_bad_verilog(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text("module full_adder (input A; endmodule\n")
    with pytest.raises(RuntimeError, match=r"bad\.v: yosys failed"):
        kitref.abc_mapping(bad, "full_adder", TYP)


# ---- a composite identical to another cell's is characterized once per process and corner

def test_identical_composites_are_characterized_once(tmp_path, monkeypatch):
    """ubs_fa_1 and ubs_fa_2 (the same composite) compared in threads of one process, as build_many builds them: one
    characterization per corner, both cells given its figures, each in its own kitref.json; a composite wired
    otherwise, or the same netlist with other pass inputs, is another job."""
    runs = []

    def counted(self):                 # the engine's run, counted (the figures themselves are beside the point)
        runs.append((self.cell["name"], self.corner["name"]))
        return {"cell": self.cell["name"], "corner": self.corner["name"], "netlist": str(self.netlist_path),
                "arcs": {"run": len(runs)}}

    monkeypatch.setattr(kitref.ReferencePoint, "run", counted)
    monkeypatch.setattr(kitref, "_ONCE", {})                  # this test's process starts with nothing made
    fa = [cells.load(n) for n in ADDERS]
    with concurrent.futures.ThreadPoolExecutor(len(fa)) as pool:
        got = list(pool.map(lambda c: kitref.compare(c, CORNERS, tmp_path / c.name), fa))
    assert sorted(c for _, c in runs) == sorted(CORNERS)
    for cell, figs in zip(fa, got):
        for corner in CORNERS:
            saved = json.loads((tmp_path / cell.name / corner / "kitref.json").read_text())
            assert saved == figs[corner] and saved["cell"] == kitref.composite_name(cell)
            assert saved["netlist"] == str(tmp_path / cell.name / f"{kitref.composite_name(cell)}.spice")
    for corner in CORNERS:
        a, b = (dict(g[corner]) for g in got)
        assert {k: v for k, v in a.items() if k not in ("cell", "netlist")} == \
            {k: v for k, v in b.items() if k not in ("cell", "netlist")}
    rewired = dataclasses.replace(fa[0], kit_equivalent_netlist=tuple(
        re.sub(r"=(A|B)\b", lambda m: "=" + {"A": "B", "B": "A"}[m.group(1)], line)
        for line in fa[0].kit_equivalent_netlist))
    kitref.compare(rewired, CORNERS, tmp_path / "rewired")
    assert len(runs) == 2 * len(CORNERS)
    path = tmp_path / fa[0].name / f"{kitref.composite_name(fa[0])}.spice"
    spec = facts(fa[0])
    assert kitref.identity(fa[0], path, spec) == kitref.identity(fa[1], path.parent.parent / fa[1].name /
                                                                  f"{kitref.composite_name(fa[1])}.spice", facts(fa[1]))
    assert kitref.identity(fa[0], path, spec) != kitref.identity(fa[0], path, {**spec, "pass_inputs": []})
