"""The swing check of ratioed cells (ubs.char.swing): settled levels within 5 % of the rails after every ordered pair
of input states, at every swing corner, with both kit drivers and over mismatch; glitch and static current; a copy
with the restoring devices out of their window (spec: the pull-down shrunk; cell.yaml `swing_damage` where that does
not reach the outputs) must fail. Walk steps are held until their outputs settle (spec `holds`): the settled gate just
inside and just past its tolerance, and the adaptive walks against the fixed ones at the slow corner.

Per-cell tests run only for the cells whose cell.yaml has `restoring` (RATIOED), on the session build's extracted
netlist. The rest runs on the hand-written CDL of the first ratioed cell with a restoring window, or on a netlist
written here in the shape of an extracted one (other device names, a restoring device split in two fingers,
parasitic capacitors).
"""
import json
import shutil

import pytest
import yaml

from ubs import cells, files, spec
from ubs.char import swing
from ubs.views import liberty

RATIOED = swing.ratioed_cells()
SWING = spec.swing()
TYP = spec.triple_corners()["typ"]
SLOW = spec.triple_corners()["max"]


def CELLS_WITH(cell):
    """conftest parametrizes `cell_name` over the stage's cells this admits: the ratioed ones."""
    return cell.name in RATIOED


# ---------------------------------------------------------------- per ratioed cell, on its extracted netlist

def claimed_load_pf(one) -> float:
    """The largest output load the cell's Liberty claims at any corner (read here from the regenerated files)."""
    return max(max(liberty.read_cell(one.view(f"__{c}.lib"), one.cell.name)["max_capacitance"].values())
               for c in spec.characterized())


@pytest.fixture(scope="session")
def figures(one):
    """The swing check of the cell's extracted netlist, as the session's build ran it (every corner, both drivers,
    mismatch, at the largest load the Liberty claims): the build fails on a miss and states these figures."""
    return one.report["swing"]


def test_only_ratioed_cells_are_checked(one):
    assert one.cell.name in RATIOED and swing.restoring(one.cell.name)


def test_levels_hold_at_every_corner_and_over_mismatch(one, figures):
    assert figures["passes"], "\n".join(figures["misses"])
    assert sorted(figures["corners"]) == sorted(swing.corners())
    n = len(cells.load(figures["cell"]).inputs)
    assert figures["transitions"] == (1 << n) * ((1 << n) - 1)
    assert figures["load_pf"] == claimed_load_pf(one) and figures["drivers"] == SWING["drivers"]
    for corner, fig in figures["corners"].items():
        assert set(fig["drivers"]) == set(SWING["drivers"]), corner
        assert len(fig["static_by_state_na"]) == 1 << n
        mc = fig["mismatch"]
        assert mc["samples"] == SWING["mismatch"]["samples"] and mc["seed"] == SWING["mismatch"]["seed"]
        assert mc["distinct"] == mc["samples"], f"{corner}: mismatch samples repeat"
    assert json.loads(json.dumps(figures)) == figures            # plain figures for the datasheet


def test_shrunk_pull_down_fails_the_swing_check(one, tmp_path):
    """The restoring devices out of their window (spec: the pull-down shrunk; a full adder, whose outputs come from
    transmission gates, its own: the pull-down grown until the passes cannot flip H) fail the check: at typ, or
    where typ does not show it, at the other swing corners (a miss at any corner fails the cell)."""
    bad = swing.write_shrunk(swing.named_netlist(one.extracted, one.cell.name), one.cell.name, tmp_path / "shrunk.spice")
    damaged, damage = swing.load(bad, one.cell.name), swing.damage_of(one.cell)
    assert damage == {**SWING["damage"], **one.cell.swing_damage}
    assert damaged["width_um"][damage["role"]] == pytest.approx(damage["width_um"])
    for corners in ([TYP], [c for c in swing.corners() if c != TYP]):
        got = swing.measure(bad, one.cell.name, tmp_path / "run", corners, mismatch=False,
                            load_pf=claimed_load_pf(one))
        if not got["passes"]:
            break
    assert not got["passes"]
    assert any(kind in m for m in got["misses"] for kind in ("stuck", "high", "low", "not settled"))


# ---------------------------------------------------------------- the gates, just inside and just past

def corner_figure(vdd=1.2, high=1.0, low=0.0, stuck=(), drift=0.0, glitch=0.0, static=0.0, mc_high=1.0, mc_low=0.0,
                  mc_stuck=(), mc_drift=0.0):
    """A corner's figures in measure()'s shape; levels as fractions of VDD, static in nA."""
    at = {"output": "X", "transition": "01->10", "driver": "sg13g2_inv_1", "load_pf": 0.3}
    levels = lambda hi, lo, st, dr: {"worst_high": hi * vdd, "worst_high_at": at, "worst_low": lo * vdd,
                                     "worst_low_at": at, "stuck": list(st), "drift": dr * vdd}
    fig = {"corner": "c", "voltage": vdd, **levels(high, low, stuck, drift), "glitch_peak": glitch * vdd,
           "glitch_at": at, "static_current_na": static, "static_state": "01"}
    fig["mismatch"] = levels(mc_high, mc_low, mc_stuck, mc_drift)
    return fig


LEVEL, DRIFT, STATIC = SWING["level"], SWING["drift"], SWING["static_max_na"]
STUCK = [{"output": "X", "transition": "00->01", "level": 0.1}]
GATES = [  # (figure overrides, passes)
    ({"high": 1 - LEVEL + 0.001}, True), ({"high": 1 - LEVEL - 0.001}, False),
    ({"low": LEVEL - 0.001}, True), ({"low": LEVEL + 0.001}, False),
    ({"mc_high": 1 - LEVEL + 0.001}, True), ({"mc_high": 1 - LEVEL - 0.001}, False),
    ({"mc_low": LEVEL - 0.001}, True), ({"mc_low": LEVEL + 0.001}, False),
    ({"drift": DRIFT * 0.99}, True), ({"drift": DRIFT * 1.01}, False),
    ({"mc_drift": DRIFT * 0.99}, True), ({"mc_drift": DRIFT * 1.01}, False),
    ({"static": STATIC * 0.999}, True), ({"static": STATIC * 1.001}, False),
    ({"glitch": 1.0}, True),                 # stated, not gated (a full adder's sum pulses on two changes)
    ({"stuck": []}, True), ({"stuck": STUCK}, False),
    ({"mc_stuck": []}, True), ({"mc_stuck": STUCK}, False),
]


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("change, passes", GATES, ids=[f"{next(iter(c))}-{'in' if p else 'past'}" for c, p in GATES])
def test_gate_just_inside_and_just_past(change, passes, vdd):
    misses = swing.corner_misses(corner_figure(vdd, **change))
    assert (not misses) == passes, misses


def test_a_level_of_0951_vdd_passes_and_0949_fails():
    for vdd in (1.08, 1.2, 1.32):
        assert not swing.corner_misses(corner_figure(vdd, high=0.951, low=0.049))
        assert swing.corner_misses(corner_figure(vdd, high=0.949))
        assert swing.corner_misses(corner_figure(vdd, low=0.051))


# ---------------------------------------------------------------- holds: a step held until its outputs settle

HOLDS = SWING["holds"]


def settling(vdd, rest, rising=True, hold=10.0, settle=50.0, own=None, gate=None):
    """step_settles' reads of an output whose end rate carried over the rest of the longest hold is `rest` of the
    tolerance, moving up (rising) or down; its last-quarter drift `own` of `gate` (default the tolerance, VDD
    fractions; without own: the same rate over its own quarter)."""
    rate = rest * HOLDS["tolerance"] * vdd / (settle - hold)
    sign = 1 if rising else -1
    level = 0.6 * vdd
    early = level - sign * rate * settle / swing.RATE_SPAN
    quarter = level - sign * (rate * hold / 4 if own is None else own * (gate or HOLDS["tolerance"]) * vdd)
    return dict(level=level, quarter=quarter, early=early, hold_ns=hold, settle_ns=settle, vdd=vdd)


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_settled_just_inside_and_just_past_the_tolerance(vdd, rising):
    inside = swing.step_settles(**settling(vdd, 0.99, rising))
    past = swing.step_settles(**settling(vdd, 1.01, rising))
    assert inside["settled"] and not past["settled"]
    assert inside["rest"] == pytest.approx(0.99 * HOLDS["tolerance"] * vdd)
    rate = 0.99 * HOLDS["tolerance"] * vdd / 40.0          # the drift figure: the rate over a quarter of 50 ns
    assert inside["drift"] == pytest.approx(rate * 50.0 / 4)
    assert not swing.step_settles(**settling(vdd, 0.0, rising, own=1.01))["settled"]     # its own drift, past
    assert swing.step_settles(**settling(vdd, 0.0, rising, own=0.99))["settled"]
    # held 15/16 of the longest: the rate over a quarter of the longest hold is the drift, and it binds
    near = dict(hold=50.0 * 15 / 16)
    edge = 4 * (1 - 15 / 16)                       # rest of the tolerance where rate x 50 / 4 is the tolerance
    assert swing.step_settles(**settling(vdd, 0.99 * edge, rising, **near))["settled"]
    assert not swing.step_settles(**settling(vdd, 1.01 * edge, rising, **near))["settled"]


def test_a_step_held_the_longest_is_judged_by_its_own_drift():
    """Held the longest, as a fixed walk: its end rate (here steep) is not read, its last-quarter drift is."""
    for own, settled in ((0.99, True), (1.01, False)):
        reads = dict(settling(1.2, 0.0, hold=40.0, own=own, gate=DRIFT), hold_ns=50.0, early=0.0)
        got = swing.step_settles(**reads)
        assert got["settled"] == settled and got["rest"] == 0.0
        assert got["drift"] == pytest.approx(own * DRIFT * 1.2)


@pytest.mark.parametrize("garbled", [None, "0.6", float("nan"), float("inf"), True])
@pytest.mark.parametrize("key", ["early", "level", "quarter", "hold_ns"])
def test_a_missing_or_garbled_read_raises(key, garbled):
    reads = settling(1.2, 0.5)
    reads[key] = garbled
    with pytest.raises(swing.SwingError, match=rf"a step's {key} is"):
        swing.step_settles(**reads)


def test_a_hold_shorter_than_two_rate_spans_or_longer_than_the_longest_raises():
    for hold in (50.0 * 2 / swing.RATE_SPAN * 0.99, 50.0 * 1.01):
        with pytest.raises(swing.SwingError, match="a step held"):
            swing.step_settles(**settling(1.2, 0.5, hold=hold))


def test_an_unsettled_step_runs_again_longer_and_the_last_round_holds_every_step_the_longest():
    rule = dict(HOLDS, grow=2, rounds=4)
    holds = [0.25, 0.375, 0.5, 1.0]
    assert swing.next_holds(holds, set(), 1, rule) is None
    assert swing.next_holds(holds, {2}, 1, rule) == [0.25, 0.75, 0.5, 1.0]
    assert swing.next_holds(holds, {3}, 2, rule) == [0.25, 0.375, 1.0, 1.0]        # at most the longest
    assert swing.next_holds(holds, {1}, 3, rule) == [1.0] * 4                      # the last round: fixed


def test_holds_rule_is_checked(tmp_path):
    for key, value in (("rounds", 1), ("rounds", 2.5), ("tolerance", 0), ("tolerance", 2 * DRIFT), ("grow", 1),
                       ("first_light", 1 / swing.RATE_SPAN), ("margin", -0.1), ("first_heavy", None)):
        s = dict(SWING, holds=dict(HOLDS, **{key: value}))
        with pytest.raises(swing.SwingError, match="swing_corners holds needs"):
            swing.hold_rule(s)
    data = yaml.safe_load(spec.SPEC.read_text())
    del data["swing_corners"]["holds"]
    bad = files.write_text(tmp_path / "ubs.yaml", yaml.safe_dump(data))
    with pytest.raises(ValueError, match=rf"{bad}: section swing_corners lacks holds"):
        spec.swing(bad)


# ---------------------------------------------------------------- the walk, the corners, the spec

@pytest.mark.parametrize("n", [1, 2, 3])
def test_walk_takes_every_ordered_pair_of_states_once(n):
    walk = swing.complete_walk(n)
    steps = list(zip(walk, walk[1:]))
    states = range(1 << n)
    assert walk[0] == walk[-1] == 0
    assert sorted(steps) == sorted((a, b) for a in states for b in states if a != b)


def test_swing_corners_are_the_characterized_and_the_skewed():
    got = swing.corners()
    assert list(got) == spec.characterized() + list(SWING["skewed"])
    for name, entry in SWING["skewed"].items():
        assert got[name]["mos_section"] == entry["process"] in ("mos_sf", "mos_fs")
    assert swing.max_load_pf() == 0.3 and swing.min_load_pf() == 0.001      # the kit Liberty's index ends


def test_spec_without_the_section_is_refused(tmp_path):
    bad = tmp_path / "ubs.yaml"
    data = yaml.safe_load(spec.SPEC.read_text())
    del data["swing_corners"]["mismatch"]
    files.write_text(bad, yaml.safe_dump(data))
    with pytest.raises(ValueError, match=rf"{bad}: section swing_corners lacks mismatch"):
        spec.swing(bad)


# ---------------------------------------------------------------- netlists: CDL and extracted shape

@pytest.fixture(scope="module")
def cdl():
    """(cell name, hand-written CDL) of the first ratioed cell whose restoring window the datasheet states (its
    restoring devices set its output levels; a full adder's come from transmission gates)."""
    windowed = [c for c in map(cells.load, RATIOED) if c.restoring_window]
    assert windowed, "no cell has `restoring` and `restoring_window`"
    return windowed[0].name, windowed[0].cdl


def extracted_like(name, cdl_path, out):
    """The CDL rewritten as Magic writes an extraction: X0.. devices with geometry, drain and source swapped on some,
    each restoring device split into two fingers of half width, and parasitic capacitors; besides, a device placed
    like the pull-down but on an internal node spelled like its output in lower case (it must not be taken)."""
    lines = cdl_path.read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.upper().startswith(f".SUBCKT {name.upper()} "))
    end = next(i for i in range(start, len(lines)) if lines[i].upper().startswith(".ENDS"))
    head, body = lines[start], [l for l in lines[start + 1:end] if l[:1].upper() == "M"]
    restoring = swing.restoring(name)
    out_lines, k = [f"* extracted-like copy of {cdl_path}", head.replace(".SUBCKT", ".subckt")], 0
    for line in body:
        f = line.split()
        d, g, s, b, model = f[1:6]
        w = swing.si(next(p for p in f if p.lower().startswith("w="))[2:])
        geo = "ad=0.2p pd=1.6u as=0.2p ps=1.6u l=0.13u"
        is_restoring = any(swing._matches(f, e, {}) for entries in restoring.values() for e in entries)
        for half in ([w / 2, w / 2] if is_restoring else [w]):
            ds = (s, d) if k % 2 else (d, s)
            out_lines.append(f"X{k} {ds[0]} {g} {ds[1]} {b} {model} {geo} w={half * 1e6:.4f}u")
            k += 1
    pd = restoring["pull_down"][0]
    inner = pd["between"][0].lower()        # an internal node spelled like the restored output in lower case
    assert inner != pd["between"][0]
    out_lines += [f"X{k} {inner} {pd['gate']} {pd['between'][1]} VSS sg13_lv_nmos w=0.5u l=0.13u",
                  f"C0 {pd['between'][0]} VSS 0.35f", f"C1 {inner} VSS 0.05f", ".ends"]
    return files.write_text(out, "\n".join(out_lines) + "\n")


def test_restoring_devices_found_in_the_cdl(cdl):
    name, path = cdl
    loaded = swing.load(path, name)
    assert set(loaded["devices"]) == set(swing.restoring(name))
    assert all(len(devs) == 1 for devs in loaded["devices"].values())


def test_restoring_devices_found_in_an_extracted_netlist(cdl, tmp_path):
    name, path = cdl
    ref = swing.load(path, name)
    ext = swing.load(extracted_like(name, path, tmp_path / "ext.spice"), name)
    for role in ref["devices"]:
        assert len(ext["devices"][role]) == 2
        assert ext["width_um"][role] == pytest.approx(ref["width_um"][role])


def test_extracted_netlist_reads_like_the_cdl(cdl, tmp_path):
    """The same code on either netlist: the extracted shape settles to the same levels (a typ walk, one driver)."""
    name, path = cdl
    runs = {}
    for kind, net in (("cdl", path), ("ext", extracted_like(name, path, tmp_path / "ext.spice"))):
        runs[kind] = swing.measure(net, name, tmp_path / kind, corner_names=[TYP], drivers=SWING["drivers"][:1],
                                   mismatch=False, load_pf=0.15)
    assert runs["cdl"]["passes"] and runs["ext"]["passes"], runs["ext"]["misses"]
    assert runs["ext"]["load_pf"] == 0.15 and set(runs["ext"]["corners"][TYP]["glitch_by_load_pf"]) == \
        {"0.15", str(swing.min_load_pf())}
    for key in ("worst_high", "worst_low"):
        assert runs["ext"]["corners"][TYP][key] == pytest.approx(runs["cdl"]["corners"][TYP][key], abs=0.005)


def test_shrunk_copy_changes_only_the_restoring_width(cdl, tmp_path):
    name, path = cdl
    for src in (path, extracted_like(name, path, tmp_path / "ext.spice")):
        out = swing.write_shrunk(src, name, tmp_path / f"shrunk_{src.stem}.sp", role="pull_down", width_um=0.2)
        before, after = swing.load(src, name), swing.load(out, name)
        assert after["width_um"]["pull_down"] == pytest.approx(0.2)
        assert after["width_um"]["pull_up"] == pytest.approx(before["width_um"]["pull_up"])
        changed = set(before["net"]["text"].splitlines()) ^ set(after["net"]["text"].splitlines())
        assert {l.split()[0] for l in changed} == set(before["devices"]["pull_down"])


def test_shrunk_cdl_fails_and_the_cdl_passes_at_the_slow_corner(cdl, tmp_path):
    """The damage on the schematic (where the window was found): the nominal passes, the shrunk copy does not."""
    name, path = cdl
    bad = swing.write_shrunk(path, name, tmp_path / "shrunk.cdl")
    kw = dict(corner_names=[SLOW], drivers=SWING["drivers"][:1], mismatch=False)
    assert swing.measure(path, name, tmp_path / "good", **kw)["passes"]
    got = swing.measure(bad, name, tmp_path / "bad", **kw)
    assert not got["passes"] and got["misses"]


def test_mismatch_draws_differ_and_a_seed_repeats(cdl, tmp_path):
    """Sample k of a run is seed + k: a second process asked for seed + 1 repeats sample 1 exactly."""
    name, path = cdl
    loaded = swing.load(path, name)
    corner = swing.corners()[TYP]
    three = swing.mismatch_walk(loaded, corner, tmp_path / "three", samples=3, seed=11)
    again = swing.mismatch_walk(loaded, corner, tmp_path / "again", samples=1, seed=12)
    assert len({s["probe"] for s in three["samples"]}) == 3
    assert again["samples"][0]["probe"] == three["samples"][1]["probe"]
    strip = lambda steps: [{k: v for k, v in r.items() if k != "sample"} for r in steps]
    assert strip(again["samples"][0]["steps"]) == strip(three["samples"][1]["steps"])


def steps_of(name) -> int:
    return len(swing.complete_walk(len(cells.load(name).inputs))) - 1


def test_adaptive_holds_read_as_the_fixed_holds_at_the_slow_corner(cdl, tmp_path):
    """The accuracy guard: the walks with adaptive holds (nominal, both loads; two mismatch samples) against the same
    walks with every step held the longest: the same stuck outcomes, each level and drift within the settled
    tolerance of the fixed walk's, drift within the gate on both, and the adaptive walks shorter."""
    name, path = cdl
    loaded, corner = swing.load(path, name), swing.corners()[SLOW]
    vdd = corner["voltage"]
    run = {fixed: swing.nominal_walk(loaded, corner, SWING["drivers"][0], tmp_path / f"walk_{fixed}", fixed=fixed)
           for fixed in (False, True)}
    mc = {fixed: swing.mismatch_walk(loaded, corner, tmp_path / f"mc_{fixed}", samples=2, fixed=fixed,
                                     holds=None if fixed else run[False]["settled_in"]) for fixed in (False, True)}
    pairs = list(zip(run[False]["steps"], run[True]["steps"]))
    pairs += [p for a, f in zip(mc[False]["samples"], mc[True]["samples"]) for p in zip(a["steps"], f["steps"])]
    per_walk = len(cells.load(name).outputs) * steps_of(name)
    assert len(pairs) == 2 * per_walk + 2 * per_walk            # heavy and light; two samples
    for a, f in pairs:
        assert (a["output"], a["transition"], a["load_pf"]) == (f["output"], f["transition"], f["load_pf"])
        assert (a["level"] > vdd / 2) == (f["level"] > vdd / 2)                          # the same stuck outcome
        assert abs(a["level"] - f["level"]) <= HOLDS["tolerance"] * vdd, (a, f)
        assert a["drift"] <= DRIFT * vdd and f["drift"] <= DRIFT * vdd
        assert abs(a["drift"] - f["drift"]) <= HOLDS["tolerance"] * vdd
        assert a["settled"] and a["hold_ns"] <= f["hold_ns"]
    for fixed in (False, True):
        assert swing.level_misses(swing.summarize(run[fixed]["steps"], vdd), vdd) == []
    assert sum(a["hold_ns"] for a, _ in pairs) < 0.8 * sum(f["hold_ns"] for _, f in pairs)
    assert mc[True]["holds"]["simulated_ns"] == mc[True]["holds"]["fixed_ns"]
    assert mc[False]["holds"]["simulated_ns"] < mc[False]["holds"]["fixed_ns"]


def test_a_step_unsettled_when_the_rest_pass_runs_again_longer(cdl, tmp_path):
    """Planted: one step of the heavy walk held an eighth of the longest hold (the output still moving at 0.3 pF),
    every other step the longest: that walk runs again with only that step's hold grown, until it settles."""
    name, path = cdl
    loaded, corner = swing.load(path, name), swing.corners()[TYP]
    holds = [1.0] * steps_of(name)
    holds[2] = 2 / swing.RATE_SPAN
    got = swing.nominal_walk(loaded, corner, SWING["drivers"][0], tmp_path, first={"heavy": holds}, heavy_only=True)
    settle = swing.settle_ns(loaded)
    assert got["walks"]["heavy"]["rounds"] >= 2
    by_step = {r["step"]: r["hold_ns"] for r in got["steps"]}
    assert by_step[3] > 2 / swing.RATE_SPAN * settle
    assert all(by_step[k] == settle for k in by_step if k != 3)
    assert all(r["settled"] for r in got["steps"])


def test_a_step_unsettled_at_the_longest_hold_fails(cdl, tmp_path):
    """Planted: the longest hold 1 ns, far too short for 0.3 pF: every round grows the holds, the last holds every
    step the longest, and the walk still unsettled fails the drift gate (it never passes unsettled)."""
    name, _ = cdl
    folder = tmp_path / name
    shutil.copytree(cells.CELLS / name, folder)
    data = yaml.safe_load((folder / "cell.yaml").read_text())
    files.write_text(folder / "cell.yaml", yaml.safe_dump(dict(data, swing_settle_ns=1)))
    loaded = swing.load(folder / f"{name}.cdl", name, cells_dir=tmp_path)
    corner = swing.corners()[TYP]
    got = swing.nominal_walk(loaded, corner, SWING["drivers"][0], tmp_path / "run", heavy_only=True,
                             first={"heavy": [2 / swing.RATE_SPAN] * steps_of(name)})
    assert got["walks"]["heavy"]["rounds"] == HOLDS["rounds"]
    assert all(r["hold_ns"] == 1.0 for r in got["steps"]) and not all(r["settled"] for r in got["steps"])
    misses = swing.level_misses(swing.summarize(got["steps"], corner["voltage"]), corner["voltage"])
    assert any("not settled" in m for m in misses), misses


def test_a_sample_that_gives_up_at_its_holds_runs_as_the_fixed_walk(cdl, tmp_path, monkeypatch):
    """Planted: sample 1's transient gives up at its adaptive holds and at a tenth of the step: it runs as the fixed
    walk (every step held the longest, the step as spec'd), and reads as the fixed walk's sample 1."""
    name, path = cdl
    loaded, corner = swing.load(path, name), swing.corners()[TYP]
    fixed = swing.mismatch_walk(loaded, corner, tmp_path / "fixed", samples=2, seed=3, fixed=True)
    run_deck = swing.run_deck

    def giving_up(deck, run_dir, label, **kw):
        values = run_deck(deck, run_dir, label, **kw)
        return values if "fixed" in label else {k: v for k, v in values.items() if not k.endswith("_s1")}
    monkeypatch.setattr(swing, "run_deck", giving_up)
    got = swing.mismatch_walk(loaded, corner, tmp_path / "adaptive", samples=2, seed=3)
    settle = swing.settle_ns(loaded)
    assert got["retried"] == [] and got["holds"]["fixed_after_giving_up"] == [3 + 1]
    assert all(r["hold_ns"] == settle for r in got["samples"][1]["steps"])
    assert any(r["hold_ns"] < settle for r in got["samples"][0]["steps"])
    assert got["samples"][1]["steps"] == fixed["samples"][1]["steps"]
    assert got["samples"][1]["probe"] == fixed["samples"][1]["probe"]


def test_window_brackets_the_nominal_pull_down(cdl, tmp_path):
    """The window sweep on a few widths at the slow corner: the nominal passes, a quarter of it does not."""
    name, path = cdl
    nominal = swing.load(path, name)["width_um"]["pull_down"]
    widths = [round(nominal / 4, 3), nominal]
    got = swing.window(path, name, tmp_path, corner_names=[SLOW], widths=widths, roles=["pull_down"])
    w = got["pull_down"]
    assert w["smallest_pass_um"] == w["largest_pass_um"] == nominal and w["fail_below_um"] == widths[0]
    assert "pull_up" not in got


# ---------------------------------------------------------------- bad input

def test_missing_netlist_is_named(cdl, tmp_path):
    name, _ = cdl
    with pytest.raises(swing.SwingError, match=rf"{tmp_path / 'none.cdl'}: no such netlist file"):
        swing.load(tmp_path / "none.cdl", name)


def test_netlist_without_the_subckt_is_named(cdl, tmp_path):
    name, _ = cdl
    bad = tmp_path / "other.cdl"
    files.write_text(bad, ".SUBCKT other A Y\n.ENDS\n")
    with pytest.raises(swing.SwingError, match=rf"{bad}: no .subckt {name}"):
        swing.load(bad, name)


def test_restoring_entry_matching_no_device_is_named(cdl, tmp_path):
    name, path = cdl
    entry = swing.restoring(name)["pull_down"][0]
    text = path.read_text().splitlines()
    fields = next(l.split() for l in text if swing._matches(l.split(), entry, {}))
    bad = tmp_path / "regated.cdl"
    other_gate = next(p for p in cells.load(name).inputs if p != entry["gate"])
    files.write_text(bad, "\n".join(l.replace(f" {entry['gate']} ", f" {other_gate} ", 1) if l.split() == fields
                                    else l for l in text) + "\n")
    with pytest.raises(swing.SwingError, match=rf"{bad}: restoring pull_down .* matches no device"):
        swing.load(bad, name)
    with pytest.raises(swing.SwingError, match="matches no device"):
        swing.write_shrunk(bad, name, tmp_path / "never.cdl")
    assert not (tmp_path / "never.cdl").exists()


def test_malformed_restoring_entry_is_named(cdl, tmp_path):
    name, _ = cdl
    folder = tmp_path / name
    shutil.copytree(cells.CELLS / name, folder)
    data = yaml.safe_load((folder / "cell.yaml").read_text())
    data["restoring"]["pull_down"] = {"device": "nmos", "gate": "XN"}
    files.write_text(folder / "cell.yaml", yaml.safe_dump(data))
    with pytest.raises(swing.SwingError, match=rf"{folder / 'cell.yaml'}: restoring 'pull_down' must be"):
        swing.load(folder / f"{name}.cdl", name, cells_dir=tmp_path)


def test_cell_without_restoring_is_refused(cdl, tmp_path):
    name, _ = cdl
    folder = tmp_path / name
    shutil.copytree(cells.CELLS / name, folder)
    data = yaml.safe_load((folder / "cell.yaml").read_text())
    del data["restoring"]
    files.write_text(folder / "cell.yaml", yaml.safe_dump(data))
    with pytest.raises(swing.SwingError, match=rf"{name}/cell\.yaml: no `restoring` entry"):
        swing.load(folder / f"{name}.cdl", name, cells_dir=tmp_path)


def test_load_must_be_positive(cdl):
    name, path = cdl
    with pytest.raises(swing.SwingError, match="load must be positive"):
        swing.measure(path, name, "/nonexistent", load_pf=0)


def test_unknown_corner_is_named(cdl):
    name, path = cdl
    with pytest.raises(swing.SwingError, match="no swing corner nowhere"):
        swing.measure(path, name, "/nonexistent", corner_names=["nowhere"])
