"""The arrival spread of cells whose outputs must change together (cell.yaml `row_load_ff`; ubs.char.spread): the
build's figures at every corner, glitch-free single-input changes, and a second bench of its own (its own decks, one
transient per transition, crossings read by ngspice's meas) on the hand-written CDL that finds the same worst
transition and a spread within SECOND_BENCH_PS at typ. A copy whose select line NEG arrives about 30 ps early must
be caught by the same comparison.
"""
import re

import pytest
import yaml

from ubs import cells, kit, spec
from ubs.char import function, netlist, spread
from ubs.char.driver import stdcell_spice
from ubs.spice import model_lines, run_deck
from ubs.views import libcheck

TYP = spec.triple_corners()["typ"]
SECOND_BENCH_PS = 10.0       # the second bench finds the reported spread within this
EARLY_PS = 30.0              # the doctored copy's NEG comes this much early


def CELLS_WITH(cell):
    """conftest parametrizes `cell_name` over the stage's cells this admits: those with a stated row load."""
    return bool(cell.row_load_ff)


@pytest.fixture(scope="session")
def figures(one):
    return one.report["spread"]


def test_spread_stated_at_every_corner(one, figures):
    assert sorted(figures) == sorted(spec.characterized())
    committed = yaml.safe_load(one.cell.folder.joinpath("figures.yaml").read_text())
    for corner, f in figures.items():
        assert committed[f"arrival_spread_{kit.process(corner)}_ps"] == pytest.approx(f["worst_spread_ps"], abs=0.5)
        n = len(one.cell.inputs)
        assert len(f["steps"]) == (1 << n) * ((1 << n) - 1)          # every ordered pair of states once


@pytest.mark.parametrize("corner", spec.characterized())
def test_single_input_changes_are_glitch_free(figures, corner):
    f = figures[corner]
    assert f["glitch_free"] and f["glitch_single_frac"] <= spread.GLITCH_MAX, (f["glitch_single_v"], f["glitch_single_at"])


# -- the second bench ------------------------------------------------------------------------------------------------
def second_bench(cell, netlist_path, corner_name, run_dir) -> dict:
    """{transition: spread ps} from one transient per transition: the inputs held at `from` by kit inverters,
    switched to `to`, the outputs' 50 % crossings measured by ngspice."""
    corner = kit.corner(corner_name)
    v, n = corner["voltage"], len(cell.inputs)
    sub = netlist.load_cell(netlist_path, cell.name)
    drv = netlist.load_cell(stdcell_spice(), "sg13g2_inv_2")
    head = [f"* spread second bench {cell.name}", model_lines(corner).rstrip(), drv["text"], sub["text"],
            f"VDD vdd 0 {v}", f"VDRV dv 0 {v}"]
    for p in cell.inputs:
        head += [f"VI{p} i{p} 0 pwl(0 0 1 0)", f"XI{p} {p.lower()}_in i{p} dv 0 sg13g2_inv_2"]
    nodes = {p: (f"{p.lower()}_in" if p in cell.inputs else "vdd" if p == "VDD" else "0" if p == "VSS" else p.lower())
             for p in sub["ports"]}
    head.append(f"XC {' '.join(nodes[p] for p in sub['ports'])} {cell.name}")
    head += [f"CL{o} {o.lower()} 0 {cell.row_load_ff[o]}f" for o in cell.outputs]
    lines, wanted, names = head + [".control"], {}, []
    for a in range(1 << n):
        for b in range(1 << n):
            if a == b:
                continue
            ba, bb = function.bits(a, n), function.bits(b, n)
            for p, x, y in zip(cell.inputs, ba, bb):       # the inverter's input: the other level
                lines.append(f"alter @VI{p}[pwl] = [ 0 {v * (1 - x)} 100p {v * (1 - x)} 150p {v * (1 - y)} ]")
            lines.append("tran 1p 2.5n 0 1p")
            tag = f"{function.tag(a, n)}->{function.tag(b, n)}"
            changed = []
            for o, fn in cell.outputs.items():
                x = libcheck.function_value(fn, dict(zip(cell.inputs, ba)))
                y = libcheck.function_value(fn, dict(zip(cell.inputs, bb)))
                if x != y:
                    name = f"t{a}{b}{o.lower()}"
                    lines.append(f"meas tran {name} when v({o.lower()})={v / 2} {'rise' if y else 'fall'}=1")
                    changed.append(name)
            names += changed
            wanted[tag] = changed
            lines += ([f"print {' '.join(changed)}"] if changed else []) + ["destroy all"]
    got = run_deck("\n".join(lines + [".endc", ".end"]) + "\n", run_dir, "second")
    out = {}
    for tag, names_ in wanted.items():
        t = [got[x.lower()] for x in names_]
        out[tag] = (max(t) - min(t)) * 1e12 if t else 0.0
    return out


@pytest.fixture(scope="session")
def second(one, tmp_path_factory):
    return second_bench(one.cell, one.cell.cdl, TYP, tmp_path_factory.mktemp(f"spread2_{one.cell.name}"))


TIE_PS = 1.0                 # transitions whose spreads are this close are the same worst one (symmetric inputs)


def test_second_bench_finds_the_same_worst_transition(figures, second):
    f = figures[TYP]
    worst = max(second.values())
    tied = sorted(t for t, v in second.items() if v >= worst - TIE_PS)
    assert f["worst_spread_at"] in tied, (tied, worst, f["worst_spread_at"], f["worst_spread_ps"])
    assert abs(worst - f["worst_spread_ps"]) <= SECOND_BENCH_PS, (worst, f["worst_spread_ps"])


def test_neg_doctored_early_is_caught(one, figures, tmp_path):
    """A copy of the extracted netlist whose NEG output stage is made stronger until NEG arrives about 30 ps early:
    its spread no longer agrees with the reported one."""
    text = one.extracted.read_text()
    doctored = tmp_path / "early.spice"
    neg_stage = re.compile(r"^(X\S* (?:NEG \S+ \S+|\S+ \S+ NEG) \S+ sg13_lv_\w+ .*?w=)([\d.]+)u", re.M)
    assert neg_stage.search(text), "no device drains NEG"
    base = spread.measure_corner(one.extracted, one.cell, TYP, tmp_path / "base")
    for factor in (2, 3, 4, 6, 8):
        doctored.write_text(neg_stage.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.3f}u", text))
        got = spread.measure_corner(doctored, one.cell, TYP, tmp_path / f"x{factor}")
        early = max(base["steps"][k]["arrivals_ps"].get("NEG", 0) - got["steps"][k]["arrivals_ps"].get("NEG", 0)
                    for k in range(len(base["steps"])))
        if early >= EARLY_PS:
            break
    assert early >= EARLY_PS, early
    assert abs(got["worst_spread_ps"] - figures[TYP]["worst_spread_ps"]) > SECOND_BENCH_PS or \
        got["worst_spread_at"] != figures[TYP]["worst_spread_at"]


@pytest.mark.parametrize("corner", spec.characterized())
def test_worst_transition_picture(one, figures, corner, tmp_path):
    """The datasheet's picture of the worst transition (make doc): drawn, not blank, every output's curve."""
    import matplotlib.colors
    from test_pictures import blank_reason, near, rgb, CURVE_PX
    from ubs.views import pictures
    png = pictures.spread_picture(figures[corner], one.cell, corner, tmp_path / "spread.png")
    assert blank_reason(png) is None, blank_reason(png)
    img = rgb(png)
    for k, out in enumerate(one.cell.outputs):
        colour = [int(255 * v) for v in matplotlib.colors.to_rgb(f"C{k % 10}")]
        assert near(img, colour, 10).sum() > CURVE_PX, f"{png}: no curve for {out}"
