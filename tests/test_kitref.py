"""The datasheet's comparison with the kit's own cells (ubs.char.kitref), from the session build:
a second bench (crosscheck) agrees with one composite arc, the datasheet shows kitref's figures,
and a miswired composite is refused."""
import dataclasses
import json
import re

import pytest

from ubs.char import crosscheck, facts, kitref
from ubs.views import libcheck

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CHECK = ("ZP", "rise")    # through the o21ai's series pull-up: the composite's slowest arc


@pytest.fixture(scope="session")
def kit_figs(mbedec):
    _, out, _ = mbedec
    return {c: json.loads((out / "work" / "kitref" / c / "kitref.json").read_text()) for c in (TYP, SLOW)}


@pytest.fixture(scope="session")
def second_bench(mbedec, kit_figs, tmp_path_factory):
    """CHECK re-simulated on the composite at the reference point, kitref's worst state, live inv_2 driver."""
    cell, out, _ = mbedec
    name, (pin, edge), f = kitref.composite_name(cell), CHECK, kit_figs[TYP]
    text = (out / "work" / "kitref" / f"{name}.spice").read_text()
    state = f["states"][pin][edge]
    return crosscheck.measure(text, name, list(cell.ports), TYP, pin, state["side"], state["in_edge"],
                              *f["index"], tmp_path_factory.mktemp("kitxc"), facts(cell)["output"])


def test_second_bench_agrees_with_kitref(kit_figs, second_bench):
    edge, arc = CHECK[1], kit_figs[TYP]["arcs"][CHECK[0]]
    assert second_bench["out_edge"] == edge
    assert libcheck.within(arc[f"cell_{edge}"], second_bench["delay"]), (arc, second_bench)
    assert libcheck.within(arc[f"{edge}_transition"], second_bench["transition"]), (arc, second_bench)


def test_second_bench_gate_just_past_fails(second_bench):
    d = second_bench["delay"]                      # about 0.47 ns: 5 % rules
    for factor, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
        assert libcheck.within(d * factor, d) == ok, factor
    for delta, ok in ((0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)):   # 2 ps rules
        assert libcheck.within(0.02 + delta, 0.02) == ok, delta


def shown_mismatches(md: str, kit_figs: dict, inputs, output) -> list:
    """Every kit figure of the datasheet's comparison tables against kitref's own, at the shown precision."""
    bad = []
    for corner, f in kit_figs.items():
        m = re.search(rf"^\| {corner} \| rise \| fall \|\n\|---\|---\|---\|\n((?:\|.*\n)+)", md, re.M)
        if not m:
            bad.append(f"{corner}: no comparison table")
            continue
        rows = {r.split("|")[1].strip(): [c.strip() for c in r.split("|")[2:4]] for r in m.group(1).splitlines()}
        want = {f"{p} -> {output} delay, ns": [f"{f['arcs'][p][k]:.4f}" for k in ("cell_rise", "cell_fall")]
                for p in inputs}
        want["internal energy, fJ (worst arc)"] = [f"{max(f['arcs'][p][e] for p in inputs) * 1e3:.2f}"
                                                   for e in ("rise_power", "fall_power")]
        want["leakage, pW (mean over input states)"] = [f"{f['cell_leakage_power']:.1f}"]
        for label, values in want.items():
            for cell_text, value in zip(rows.get(label, ["", ""]), values):
                got = re.fullmatch(r"(\S+) / (\S+) \((\S+)\)", cell_text)
                if not got or got.group(2) != value:
                    bad.append(f"{corner} {label}: shown {cell_text!r}, kitref {value}")
                elif abs(float(got.group(1)) / float(got.group(2)) - float(got.group(3))) > 0.006:
                    bad.append(f"{corner} {label}: ratio {got.group(3)} is not {got.group(1)} / {got.group(2)}")
    return bad


def test_datasheet_shows_kitref_figures(mbedec, kit_figs):
    cell, out, _ = mbedec
    md = (out / "views" / f"{cell.name}.md").read_text()
    spec = facts(cell)
    assert shown_mismatches(md, kit_figs, spec["inputs"], spec["output"]) == []
    value = f"{kit_figs[SLOW]['arcs']['B']['cell_fall']:.4f}"
    row = next(r for r in md.split(f"| {SLOW} | rise | fall |")[1].splitlines() if r.startswith("| B -> "))
    halved = md.replace(row, row.replace(f"/ {value} (", f"/ {float(value) / 2:.4f} ("))
    assert halved != md
    assert shown_mismatches(halved, kit_figs, spec["inputs"], spec["output"])


def test_miswired_composite_is_refused(mbedec, tmp_path):
    cell, _, _ = mbedec
    swap = {"X1": "X2P", "X2P": "X1"}
    lines = [re.sub(r"=(X1|X2P)\b", lambda m: "=" + swap[m.group(1)], l) for l in cell.kit_equivalent_netlist]
    bad = dataclasses.replace(cell, kit_equivalent_netlist=tuple(lines))
    path = kitref.composite(bad, tmp_path)
    spec = facts(cell)
    run = kitref.ReferencePoint(path, TYP, tmp_path, kitref.composite_name(cell), spec["output"], spec["inputs"],
                                spec["function"])
    with pytest.raises(ValueError, match="contradicts"):
        run.dc_pass()
    short = dataclasses.replace(cell, kit_equivalent_netlist=(cell.kit_equivalent_netlist[0].rsplit(" ", 1)[0],)
                                + cell.kit_equivalent_netlist[1:])
    with pytest.raises(ValueError, match="kit_equivalent_netlist line"):
        kitref.wiring(short)
