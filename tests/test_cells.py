"""Every cell in cells/ through the per-cell checks: the kit's DRC in every arrangement, LVS, originality, ports,
function at every corner, committed views reproduced and agreeing with one another, and the damage each check must
catch. Damage targets come from the cell's own folder (cell.yaml `damage`, boxes from its recipe's probes)."""
import itertools
import re

import pytest

from ubs import kit, release
from ubs.char import function
from ubs.layout import arrange
from ubs.signoff import drc, lvs
from ubs.spec import characterized, triple_corners
from ubs.views import lef, liberty, libcheck, verilog

import damage

CORNERS = characterized()
SPACING = (("Metal1", "M1.b"), ("GatPoly", "Gat.b"), ("Activ", "Act.b"))


def test_every_cell_is_in_the_release_manifest():
    assert release.unlisted_cells() == []


# ---- layout sign-off, as the build reported it

def test_drc_clean_in_every_arrangement(one):
    assert set(one.report["drc"]) == set(arrange.KINDS) | {"unattributed"}
    assert all(counts == {} for counts in one.report["drc"].values()), one.report["drc"]


def test_lvs_and_originality(one):
    assert one.report["lvs"] == "LVS match"
    assert one.report["equal_kit_cells"] == []


def test_ports_agree_everywhere(one):
    from ubs.cells import cdl_ports
    cell = one.cell
    assert cdl_ports(cell.cdl, cell.name) == list(cell.ports)
    assert re.search(rf"^\.subckt {cell.name} {' '.join(cell.ports)}$", one.extracted.read_text(), re.M | re.I)


def test_function_at_every_corner(one):
    assert function.all_vectors_covered(len(one.cell.inputs))    # every vector, every single-input transition
    assert one.report["function"] == {c: [] for c in CORNERS}


# ---- damage the layout checks must catch

@pytest.fixture(scope="session")
def spacing_panel(one, tmp_path_factory):
    """The cell as drawn and, per spacing rule, copies whose narrowest gap is at the rule and 5 nm under it,
    each between fill cells, in one DRC run; {label: DrcResult}."""
    cell, run = one.cell, tmp_path_factory.mktemp(f"spacing_{one.cell.name}")
    items = [("as_drawn", one.gds, cell.name, "between_fills")]
    for layer, rule in SPACING:
        value = kit.rule(rule)
        at = damage.narrow_spacing(one.gds, cell.name, layer, value, run / f"{rule}_at.gds")
        items.append((f"{rule}_at", at or one.gds, cell.name, "between_fills"))
        under = damage.narrow_spacing(one.gds, cell.name, layer, round(value - damage.under(), 3), run / f"{rule}_under.gds")
        items.append((f"{rule}_under", under, cell.name, "between_fills"))
    placed = arrange.panel(items, run, f"{cell.name}__spacing")
    return drc.run(placed.gds, placed.top, run / "drc").split(placed.regions)


def test_spacing_at_rule_passes(spacing_panel):
    clean = {label: r.counts for label, r in spacing_panel.items() if not label.endswith("_under")}
    assert all(counts == {} for counts in clean.values()), clean


@pytest.mark.parametrize("layer, rule", SPACING)
def test_spacing_5nm_under_rule_fails(spacing_panel, layer, rule):
    assert spacing_panel[f"{rule}_under"].counts.get(rule, 0) >= 1, spacing_panel[f"{rule}_under"].summary


DAMAGE_KEYS = {"only_contact", "inner_cut", "swap"}


def test_cell_names_its_damage_targets(one, probes):
    """cell.yaml `damage` names the only contact of a node and an inner node to cut (probes of its recipe) and
    two inputs whose swap the checks must see."""
    d = one.cell.damage
    assert DAMAGE_KEYS <= set(d), f"{one.cell.folder / 'cell.yaml'}: damage needs {sorted(DAMAGE_KEYS - set(d))}"
    assert d["only_contact"] in probes and d["inner_cut"] in probes, sorted(probes)
    a, b = d["swap"]
    signals = list(one.cell.inputs) + list(one.cell.outputs)
    assert a in signals and b in signals and a != b
    assert (a in one.cell.inputs) == (b in one.cell.inputs), "two inputs or two outputs"


@pytest.fixture(scope="session")
def probes(one):
    found = {}
    one.cell.recipe().build(found)
    return found


def lvs_of(one, gds, run):
    return lvs.run(gds, one.cell.cdl, one.cell.name, run / "lvs")


def test_only_contact_of_a_node_removed_fails_lvs(one, probes, tmp_path):
    g = probes[one.cell.damage["only_contact"]]
    bad = damage.remove_in(one.gds, one.cell.name, "Cont", (g.x0, g.y0, g.x1, g.y1), tmp_path / "c.gds")
    assert not lvs_of(one, bad, tmp_path).match


def test_inner_node_cut_fails_lvs(one, probes, tmp_path):
    w = probes[one.cell.damage["inner_cut"]]
    bad = damage.cut(one.gds, one.cell.name, "Metal1", (w.x0, w.y0, w.x1, w.y1), tmp_path / "cut.gds")
    assert not lvs_of(one, bad, tmp_path).match


def swap_changes_function(cell, a, b) -> bool:
    """Whether swapping pins a and b changes any output's function (over every input state)."""
    if a in cell.outputs and b in cell.outputs:
        return any(libcheck.function_value(cell.outputs[a], s) != libcheck.function_value(cell.outputs[b], s)
                   for s in all_states(cell))
    return any(libcheck.function_value(f, s) != libcheck.function_value(f, {**s, a: s[b], b: s[a]})
               for f in cell.outputs.values() for s in all_states(cell))


def all_states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def test_swapped_inputs_fail_lvs_and_function(one, tmp_path):
    """Two pins of the cell not interchangeable in its layout swapped: in the layout's labels LVS sees it; where
    the swap changes the function (two inputs of an asymmetric cell, two outputs), the function walk that signed
    the cell off sees it in the model too (the walk the build simulated, read from beside its run, against Icarus on
    the swapped model). A full adder's inputs are symmetric in function: LVS alone catches A and CI swapped, and
    the swapped model is the same function (checked here, so nothing hides behind it)."""
    a, b = one.cell.damage["swap"]
    bad = damage.swap_labels(one.gds, one.cell.name, a, b, tmp_path / "s.gds")
    assert not lvs_of(one, bad, tmp_path).match
    if not swap_changes_function(one.cell, a, b):
        assert a in one.cell.inputs and b in one.cell.inputs
        return
    model = one.cell.view(".v").read_text()
    start, end = model.index("  assign"), model.index("  specify")
    body = model[start:end]
    swapped = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, body)
    assert swapped != body
    wrong = tmp_path / "wrong.v"
    wrong.write_text(model.replace(body, swapped))
    walked = one.out / "work" / "function" / CORNERS[0]
    assert function.check_saved(walked, wrong, one.cell, CORNERS[0], one.extracted, tmp_path / "icarus")
    assert function.check_saved(walked, one.view(".v"), one.cell, CORNERS[0], one.extracted, tmp_path / "own") == []


# ---- the committed views are what the source regenerates, and agree with one another

def test_committed_lef_equals_regenerated(one):
    assert one.cell.view(".lef").read_text() == one.view(".lef").read_text()


def test_committed_figures_reproduced(one):
    """figures.yaml (what spec/release.yaml's targets read) as the build regenerates it, each within 2 %."""
    import yaml
    committed = yaml.safe_load(one.cell.view("").with_name("figures.yaml").read_text())
    regenerated = yaml.safe_load(one.out.joinpath("views", "figures.yaml").read_text())
    assert set(committed) == set(regenerated)
    assert all(libcheck.within(committed[k], regenerated[k], 0.02, 0.0) for k in committed), (committed, regenerated)


DECIMAL = r"\d+\.\d+"


def _rounding_flips(committed: str, regenerated: str) -> list:
    """The decimals of two texts that differ by more than one unit of their last printed digit (a figure that
    reproduces to 1e-6 may still round the other way)."""
    pairs = zip(re.findall(DECIMAL, committed), re.findall(DECIMAL, regenerated))
    return [(a, b) for a, b in pairs if abs(float(a) - float(b)) > 1.0001 * 10 ** -len(a.split(".")[1])]


def test_committed_datasheet_equals_regenerated(one):
    """The same text; each decimal the same, or one unit of its last digit apart (CI's sampled build reproduces the
    reference row to about 1e-6, not bit for bit)."""
    committed, regenerated = one.cell.view(".md").read_text(), one.view(".md").read_text()
    assert _numbers_masked(committed) == _numbers_masked(regenerated)
    assert _rounding_flips(committed, regenerated) == []


def test_datasheet_comparison_allows_a_rounding_flip_only():
    assert _rounding_flips("| 0.7007 | 12.5 |", "| 0.7008 | 12.4 |") == []
    assert _rounding_flips("| 0.7007 |", "| 0.7009 |") == [("0.7007", "0.7009")]
    assert _rounding_flips("| 12.5 |", "| 12.3 |") == [("12.5", "12.3")]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_reproduced(one, corner):
    """CI's build (sampled) makes the reference row of every table, every pin capacitance, the leakage and the load
    limit afresh (its other rows are the committed ones): each as committed, within the reproducibility gate."""
    name = one.cell.name
    committed = liberty.read_cell(one.cell.view(f"__{corner}.lib"), name)
    regenerated = liberty.read_cell(one.view(f"__{corner}.lib"), name)
    assert libcheck.compare_libs(committed, regenerated) == []
    assert committed["max_capacitance"] == regenerated["max_capacitance"]


def _numbers_masked(text):
    return re.sub(DECIMAL, "#", text)


def test_committed_verilog_reproduced(one):
    """The same model; its specify figures (checked against the Liberty below) masked."""
    assert _numbers_masked(one.cell.view(".v").read_text()) == _numbers_masked(one.view(".v").read_text())


@pytest.mark.parametrize("where", ["committed", "regenerated"])
def test_specify_is_fast_typ_slow_liberty(one, where):
    view = one.cell.view if where == "committed" else one.view
    triple = {slot: liberty.read_cell(view(f"__{c}.lib"), one.cell.name) for slot, c in triple_corners().items()}
    spec = verilog.parse_specify(view(".v").read_text())
    assert {pin for _, pin, _ in spec} == set(one.cell.inputs)
    assert verilog.specify_mismatches(spec, triple) == []


def test_specify_gate_just_past_fails(one):
    """Just inside the tolerance passes, just past it fails, on either side, in each of min, typ and max."""
    triple = {slot: liberty.read_cell(one.cell.view(f"__{c}.lib"), one.cell.name) for slot, c in triple_corners().items()}
    spec = verilog.parse_specify(one.cell.view(".v").read_text())
    pin = next(iter(spec))                   # (output, input, condition) of the first path
    for k in range(3):
        tol = verilog.TOLERANCE_NS
        for delta, flagged in ((0.8 * tol, False), (-0.8 * tol, False), (1.2 * tol, True), (-1.2 * tol, True)):
            moved = {p: dict(v) for p, v in spec.items()}
            rise = list(moved[pin]["rise"])
            rise[k] += delta
            moved[pin]["rise"] = tuple(rise)
            assert bool(verilog.specify_mismatches(moved, triple)) == flagged, (k, delta)


def test_lef_pins_lie_on_their_metal1(one):
    assert lef.check_pins(one.cell.view(".lef"), one.gds, one.cell.name) == []


def test_lef_pin_moved_off_its_metal1_is_caught(one, tmp_path):
    pin = one.cell.inputs[-1]
    rects = lef.read_lef_pins(one.cell.view(".lef"))[one.cell.name]["pins"][pin]
    _, x0, y0, x1, y1 = rects[0]
    text = one.cell.view(".lef").read_text()
    old = f"RECT {x0:g} {y0:g} {x1:g} {y1:g} ;"
    assert old in text
    bad = tmp_path / "moved.lef"
    bad.write_text(text.replace(old, f"RECT {x0:g} {y0 - 0.5:g} {x1:g} {y1 - 0.5:g} ;"))
    problems = lef.check_pins(bad, one.gds, one.cell.name)
    assert any(pin in p for p in problems), problems
