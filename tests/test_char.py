"""Characterization and Liberty of every cell at every corner, checked by a second, independent bench.

The netlist is Magic's C-only extraction and the views are those the session's build made from it (conftest:
every cell is rebuilt from source once). The second bench (ubs.char.crosscheck) runs here, at the reference point:
at typ every sensitizing state of the cell's check arc (the arc whose side states differ most), every state of a
when-conditioned arc, one state of each other unate arc for its sense, and the pin capacitance (the max over
those states; for a pass pin also at the largest load); at the other corners the check arc under the states the
Liberty names. Leakage in every input state at every corner. Every cell's second bench runs at once, the cells and
corners side by side (second_benches).
"""
import concurrent.futures
import copy
import json
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from ubs import cells, kit, spice
from ubs.char import characterize, crosscheck, facts, netlist
from ubs.spec import characterized, triple_corners
from ubs.views import cellviews, liberty, libcheck

CORNERS = characterized()
TYP = triple_corners()["typ"]


def kit_index(corner):
    """The kit's own index (read here from the kit Liberty, not from ubs.char)."""
    text = kit.liberty(corner).read_text()
    block = text[text.index("cell (sg13g2_nand2_1)"):]
    i1 = re.search(r'index_1\s*\("([^"]+)"\)', block).group(1)
    i2 = re.search(r'index_2\s*\("([^"]+)"\)', block).group(1)
    return [float(x) for x in i1.split(",")], [float(x) for x in i2.split(",")]


REF = tuple(len(index) // 2 for index in kit_index(TYP))     # the reference point: the middle of the tables


def sense(pairs) -> str:
    """The timing sense of (in_edge, out_edge) pairs seen (own code: none shared with ubs.char)."""
    if pairs <= {("rise", "fall"), ("fall", "rise")}:
        return "negative_unate"
    if pairs <= {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    return "non_unate"


def char_results(one) -> dict:
    """The characterizer's own record per corner (result.json of the session build)."""
    return {c: json.loads((one.out / "work" / "char" / c / "result.json").read_text()) for c in CORNERS}


@pytest.fixture(scope="session")
def results(one):
    return char_results(one)


@pytest.fixture(scope="session")
def libs(one):
    return {c: liberty.read_cell(one.view(f"__{c}.lib"), one.cell.name) for c in CORNERS}


@pytest.fixture(scope="session")
def check_arc(results):
    return check_arc_of(results)


def check_arc_of(results) -> tuple:
    """(output, pin): the arc whose sensitizing states differ most in delay at typ, where taking the wrong state
    shows."""
    def spread(arc):
        return max(max(r["delay"] for r in arc["reference"] if r["out_edge"] == e) /
                   min(r["delay"] for r in arc["reference"] if r["out_edge"] == e) for e in ("rise", "fall"))
    arcs = results[TYP]["arcs"]
    return max(((o, p) for o in arcs for p in arcs[o]), key=lambda op: (spread(arcs[op[0]][op[1]]), op))


def second_bench(one, corner, check, result, run):
    """Independent figures at one corner in the shape libcheck.check_liberty reads, plus the best state's. Every
    tuning of the driver load starts from what the corner's earlier ones found (crosscheck.Tuning)."""
    spec = facts(one.cell)
    cell = netlist.load_cell(one.extracted, one.cell.name)
    slews, loads = kit_index(corner)
    args = (cell["text"], one.cell.name, cell["ports"], corner)
    full = corner == TYP
    tuning = crosscheck.Tuning()
    arcs, caps, best = {}, {}, {}
    for out, function in spec["outputs"].items():
        others = {o: loads[0] for o in spec["outputs"] if o != out}
        for pin in spec["inputs"]:
            states = libcheck.sensitizing_states(function, spec["inputs"], pin)
            mine = result["arcs"][out][pin]
            conditioned = "when" in mine
            if not full and (out, pin) != check:
                continue
            if (out, pin) != check and not conditioned:
                states = states[:1]
            elif (out, pin) != check:          # a conditioned arc: the states its sets' tables were made under
                named = [t["side"] for w in mine["when"].values() for t in w["table_state"].values()]
                states = [s for s in states if s in named]
            elif not full and not conditioned:        # the states the Liberty names for its tables
                states = [s for s in states if any(s == t["side"] for t in mine["table_state"].values())]
            seen = []
            for in_edge in ("rise", "fall"):
                c_drv = None
                for side in states:          # a pass pin's load changes with the side state: tuned in each
                    m = crosscheck.measure(*args, pin, side, in_edge, slews[REF[0]], loads[REF[1]], run, out,
                                           None if pin in spec["pass_inputs"] else c_drv, spec["pass_inputs"],
                                           others, tuning=tuning)
                    c_drv = m["driver_load_pf"]      # tuned on the first state, kept for a gate pin's others
                    seen.append({**m, "in_edge": in_edge, "side": side})
            r = {"timing_sense": sense({(m["in_edge"], m["out_edge"]) for m in seen})} if full else {}
            carried = liberty_carries(one, corner, out, pin)
            for edge in ("rise", "fall"):
                ms = [m for m in seen if m["out_edge"] == edge]
                if conditioned:           # the default set: the worst of the conditioned ones, figure by figure
                    r[edge] = {k: max(m[k] for m in ms) for k in ("delay", "transition")}
                elif (out, pin) == check:  # the tables of the worst state
                    r[edge] = strip(max(ms, key=lambda m: m["delay"]), carried.get(None))
                if (out, pin) == check:
                    best[edge] = min(ms, key=lambda m: m["delay"])
            if conditioned:               # one set per state of the side pins the output's function names
                r["when"] = {}
                support = set(re.findall(r"[A-Za-z_]\w*", function))
                for side in states:
                    w = libcheck.when_of({p: v for p, v in side.items() if p in support})
                    ms = [m for m in seen
                          if libcheck.when_of({p: v for p, v in m["side"].items() if p in support}) == w]
                    r["when"][w] = {"timing_sense": sense({(m["in_edge"], m["out_edge"]) for m in ms})}
                    for edge in ("rise", "fall"):
                        r["when"][w][edge] = strip(max((m for m in ms if m["out_edge"] == edge),
                                                       key=lambda m: m["delay"]), carried.get(w))
            arcs.setdefault(out, {})[pin] = r
            if full:                                  # the Liberty's capacitance is the max over every state
                cap = caps.setdefault(pin, {"rise": 0.0, "fall": 0.0})
                for e in ("rise", "fall"):
                    cap[e] = max([cap[e]] + [m["pin_cap"] for m in seen if m["in_edge"] == e])
    if full:                                          # a pass pin: the load shows through; also at the largest
        claimed = max(liberty.read_cell(one.view(f"__{corner}.lib"), one.cell.name)["max_capacitance"].values())
        for pin in spec["pass_inputs"]:                 # load the Liberty claims
            for out, function in spec["outputs"].items():
                others = {o: loads[0] for o in spec["outputs"] if o != out}
                for side in libcheck.sensitizing_states(function, spec["inputs"], pin):
                    for e in ("rise", "fall"):
                        m = crosscheck.measure(*args, pin, side, e, slews[REF[0]], claimed, run, out, None,
                                               spec["pass_inputs"], others, tuning=tuning)
                        caps[pin][e] = max(caps[pin][e], m["pin_cap"])
    leak = crosscheck.leakage(cell["text"], one.cell.name, cell["ports"], corner, spec["inputs"], run)
    return {"point": REF, "arcs": arcs, "pin_cap": caps, "leakage": leak, "best": best}


def liberty_carries(one, corner, out, pin) -> dict:
    """{None or when: True} where our Liberty writes internal power for the arc (the events it carries)."""
    lib = liberty.read_cell(one.view(f"__{corner}.lib"), one.cell.name)
    arc = lib["arcs"][out][pin]
    found = {None: True} if "rise_power" in arc else {}
    found.update({w: True for w, s in arc.get("when", {}).items() if "rise_power" in s})
    return found


def strip(m, carries_energy) -> dict:
    """A measurement as libcheck reads it; energy only where the Liberty carries the event's energy."""
    keep = ("delay", "transition", "energy") if carries_energy else ("delay", "transition")
    return {k: m[k] for k in keep}


@pytest.fixture(scope="session")
def second_benches(built, tmp_path_factory):
    """{cell: {corner: second-bench figures, or the error that stopped them}} for every cell of the session, all
    cells and corners side by side (ubs.jobs shares the cores), so no cell's bench waits for another's."""
    jobs = [(name, c) for name in built for c in CORNERS]
    runs = {(name, c): tmp_path_factory.mktemp(f"xc_{name}_{c}") for name, c in jobs}     # not in threads

    def at(job):
        one, corner = built[job[0]], job[1]
        try:
            found = char_results(one)
            return second_bench(one, corner, check_arc_of(found), found[corner], runs[job])
        except Exception as e:                 # the cell's own tests raise it (independent)
            return e
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = dict(zip(jobs, pool.map(at, jobs)))
    return {name: {c: done[(name, c)] for c in CORNERS} for name in built}


@pytest.fixture(scope="session")
def independent(one, second_benches):
    """{corner: second-bench figures} of this cell."""
    got = second_benches[one.cell.name]
    for corner, figures in got.items():
        if isinstance(figures, Exception):
            raise RuntimeError(f"{one.cell.name} at {corner}: the second bench stopped") from figures
    return got


# -- the runner ----------------------------------------------------------------------------------------------
def test_runner_raises_on_failed_meas_naming_the_deck(tmp_path):
    deck = (f"* failing meas\n{spice.model_lines(kit.corner(TYP))}V1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n"
            ".control\ntran 10p 1n\nmeas tran never when v(a)=5 rise=1\nprint never\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match=r"deck .*never_deck\.sp.*never"):
        spice.run_deck(deck, tmp_path, "never_deck", ["never"])


def test_runner_says_when_ngspice_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run_deck("* x\n.end\n", tmp_path, "x")


def test_live_point_taken_to_the_index_along_its_table():
    """A live point runs once in full at the capacitor its tuning found (near the index slew, not on it); its figures
    are moved to the index along the chord of its table's neighbouring slews at the same load, one-sided at the
    table's ends (a figure linear in the slew comes out exact); a point on its index, and the reference row (tuned
    to within TUNE_REF_ERROR, it needs no other row), are left alone."""
    table = SimpleNamespace(rows=[0, 1, 2, 3], slews_ns=[1.0, 2.0, 3.0, 4.0], ref=(2, 0))
    figs = {(0, i, 0): {"pin_slew": s, **{f: 2 * s + 1 for f in characterize.SLOPED}}
            for i, s in enumerate((1.0, 2.008, 3.01, 4.02))}
    moved = characterize.Characterizer.to_index_slew(table, figs)
    assert moved[(0, 1, 0)]["delay"] == pytest.approx(5.0) and moved[(0, 1, 0)]["pin_slew"] == 2.0
    assert moved[(0, 3, 0)]["energy"] == pytest.approx(9.0) and moved[(0, 3, 0)]["pin_slew"] == 4.0
    assert moved[(0, 0, 0)] == figs[(0, 0, 0)] and moved[(0, 2, 0)] == figs[(0, 2, 0)]


class _Tuned(characterize.Characterizer):
    """A characterizer whose tuning runs are a formula: the pin slew grows with the driver's capacitor."""
    def __init__(self, slew_of):
        self.slew_of, self.tuned, self.decks = slew_of, {}, 0
        self.slews, self.ref = [1e-10, 2e-10], (1, 0)          # the point's slew is not the reference slew
        self.live_loads = {("slope", 0, "rise"): 1e3, ("load", 0, "rise"): 1e-13}

    def _run(self, points, name):
        self.decks += 1
        return {f"{pt.name}_{r}": (self.slew_of(pt.c_drv) if r == "s" else 1e-15)
                for pt in points for r in pt.results}


def _live_point(c_drv=0.5e-13):
    from ubs.char import bench
    return bench.Point(name="p0_0_0", pin="A", in_edge="rise", output="X", out_edge="fall", side={}, pwl=[],
                       t_end=0.0, in_slew=1e-10, load=1e-15, other_load=1e-15, tstop=1e-9, c_drv=c_drv,
                       live_pins=("A",))


def test_live_tuning_ends_within_its_gate_and_fails_when_it_cannot():
    """Tuning runs move the capacitor until the pin slew is within TUNE_SLEW_ERROR of the index, TUNE_REF_ERROR at
    the reference slew (just inside: one run; just past: another); a slew the capacitor cannot move is an error
    naming the point, after LIVE_ROUNDS."""
    gate = characterize.TUNE_SLEW_ERROR
    for off, runs in ((0.99 * gate, 1), (1.01 * gate, 2), (-0.99 * gate, 1), (-1.01 * gate, 2)):
        c = _Tuned(lambda c: 1e-10 * (1 + off) + 1e3 * (c - 0.5e-13))
        done = c.tune([_live_point()], "t")
        assert c.decks == runs, off
        assert abs(c.slew_of(done["p0_0_0"].c_drv) / 1e-10 - 1) <= gate
    tight = characterize.TUNE_REF_ERROR                       # at the reference slew
    for off, runs in ((0.99 * tight, 1), (1.01 * tight, 2)):
        c = _Tuned(lambda c: 1e-10 * (1 + off) + 1e3 * (c - 0.5e-13))
        c.ref = (0, 0)
        c.tune([_live_point()], "t")
        assert c.decks == runs, off
    stuck = _Tuned(lambda c: 2e-10)
    with pytest.raises(spice.SpiceError, match=rf"p0_0_0 not within .* after {characterize.LIVE_ROUNDS} rounds"):
        stuck.tune([_live_point()], "t")


def test_step_gate():
    """A run whose steps were coarser than its edges runs again. With a fast output's window: the window must hold
    the edge with a transition to spare on each side, at a fine step of at most STEP_SLACK of the edge's share of
    its transition; just inside passes (None), just past on either side or in the step asks for the window the edge
    made. Without a window: its largest step at most STEP_SLACK of the edge's share, or of the cap; just past asks
    for that edge's slew expected. A missing reading is an error."""
    from ubs.char import bench
    pt = _live_point()
    per, cap = pt.steps
    slack = bench.STEP_SLACK
    t, lo, hi = 1e-10, 1e-9, 1.5e-9
    ok = {"t": t, "a05": lo, "a95": hi, "tm": 1e-11, "fo": t / per, "wa": lo - t, "wb": hi + t}
    assert bench.step_misses(pt, ok) is None
    assert bench.step_misses(pt, {**ok, "a05": hi, "a95": lo}) is None          # a falling output
    for change in ({"wa": lo - 0.99 * t}, {"wb": hi + 0.99 * t}, {"fo": 1.01 * slack * t / per}):
        again = bench.step_misses(pt, {**ok, **change})
        assert again.out_window == pytest.approx((lo - 2 * t, hi + 2 * t, min(bench.AGAIN_FINER * t / per, cap)))
        assert again.est_from is None and again.name == pt.name
    assert bench.step_misses(pt, {**ok, "fo": 0.99 * slack * t / per}) is None
    bare = {**ok, "fo": 0.0}
    assert bench.step_misses(pt, {**bare, "tm": 0.99 * slack * t / per}) is None
    again = bench.step_misses(pt, {**bare, "tm": 1.01 * slack * t / per})
    assert again.est_out_slew == bench.AGAIN_FINER * t and again.out_window is None and again.est_from is None
    slow = {**bare, "t": 10 * cap * per}                                        # an edge the cap resolves
    assert bench.step_misses(pt, {**slow, "tm": cap}) is None
    assert bench.step_misses(pt, {**slow, "tm": 1.01 * slack * cap}) is not None
    with pytest.raises(KeyError):
        bench.step_misses(pt, {k: v for k, v in ok.items() if k != "wb"})
    with pytest.raises(KeyError):
        bench.step_misses(pt, {k: v for k, v in bare.items() if k != "tm"})


def _sparse(name, lib_cell, keep):
    """A characterization result shaped as the characterizer writes it, from a Liberty cell, with only row `keep`."""
    arcs = {}
    for out, pin, when, arc in liberty.each_arc(lib_cell):
        sets = arcs.setdefault(out, {}).setdefault(pin, {})
        target = sets.setdefault("when", {}).setdefault(when, {}) if when else sets
        target["energy"] = "rise_power" in arc
        for kind in characterize.TABLES:
            rows = arc.get(kind) or [[0.0] * len(lib_cell["index_2"])] * len(lib_cell["index_1"])
            target[kind] = [list(r) if i == keep else [None] * len(r) for i, r in enumerate(rows)]
    return {"cell": name, "arcs": arcs}


def test_sampled_build_completes_its_liberty_from_the_committed_one(tmp_path):
    """CI's sampled build keeps its own reference row and takes every other row from the committed Liberty; with
    no committed Liberty to take them from it names the file and says to regenerate."""
    cell = cells.load("ubs_xor2c_1")
    lib = cell.view(f"__{TYP}.lib")
    committed = liberty.read_cell(lib, cell.name)
    ref = liberty.reference_index(committed)[0]
    result = _sparse(cell.name, committed, ref)
    cellviews.complete_from(result, lib, keep=ref)
    for out, pin, when, arc in liberty.each_arc(committed):
        ours = result["arcs"][out][pin]
        ours = ours["when"][when] if when else ours
        assert all(ours[k] == arc[k] for k in characterize.TABLES if k in arc)
    with pytest.raises(cellviews.CommittedViewMissing, match=r"nowhere\.lib: no cell_rise for A -> X .*regenerate"):
        cellviews.complete_from(_sparse(cell.name, committed, ref), tmp_path / "nowhere.lib", keep=ref)


def test_netlist_case_collision_renamed(one):
    cell = netlist.load_cell(one.cell.cdl, one.cell.name)
    assert cell["ports"] == list(one.cell.ports)
    assert not re.search(r"^M", cell["text"], re.M)
    ports = {p.lower(): p for p in cell["ports"]}
    for line in cell["text"].splitlines()[1:-1]:
        assert all(n in cell["ports"] or n.lower() not in ports for n in line.split()[1:5])


def test_pass_inputs_are_the_pins_that_reach_a_source_or_drain(one):
    """Read here from the hand-written CDL with its own parse: a pin on a MOS drain or source is a pass pin."""
    text = one.cell.cdl.read_text()
    touched = set()
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "Mm":
            touched |= {f[1].upper(), f[3].upper()}
    assert facts(one.cell)["pass_inputs"] == [p for p in one.cell.inputs if p.upper() in touched]


# -- characterization facts ----------------------------------------------------------------------------------
def test_every_sensitizing_state_simulated_and_worst_recorded(one, results):
    spec = facts(one.cell)
    for corner, r in results.items():
        assert r["max_pin_slew_error"] < 0.02
        for out, by_pin in r["arcs"].items():
            for pin, arc in by_pin.items():
                want = {tuple(sorted(x.items())) for x in
                        libcheck.sensitizing_states(spec["outputs"][out], spec["inputs"], pin)}
                for edge in ("rise", "fall"):
                    seen = {tuple(sorted(row["side"].items())) for row in arc["reference"] if row["out_edge"] == edge}
                    assert seen == want, (corner, out, pin, edge)
                    worst = max(row["delay"] for row in arc["reference"] if row["out_edge"] == edge)
                    if "table_state" in arc:
                        state = arc["table_state"][edge]
                        row = next(x for x in arc["reference"]
                                   if x["side"] == state["side"] and x["in_edge"] == state["in_edge"])
                        assert row["delay"] == worst
                    assert abs(arc[f"cell_{edge}"][REF[0]][REF[1]] - worst) <= max(0.01 * worst, 0.0005)
        text = one.view(f"__{corner}.lib").read_text()
        unate = sum(1 for by_pin in r["arcs"].values() for a in by_pin.values() if "table_state" in a)
        assert text.count("rise tables: input") == unate


def test_non_unate_arcs_are_written_as_the_kit_writes_them(one, libs):
    """A non-unate arc: one when-conditioned set per sensitizing side state, each positive or negative unate, and a
    default non_unate set that is their worst point by point (as sg13g2_xor2_1)."""
    spec = facts(one.cell)
    for out, by_pin in libs[TYP]["arcs"].items():
        for pin, arc in by_pin.items():
            states = libcheck.sensitizing_states(spec["outputs"][out], spec["inputs"], pin)
            if arc["timing_sense"] != "non_unate":
                assert "when" not in arc
                continue
            support = set(re.findall(r"[A-Za-z_]\w*", spec["outputs"][out]))
            assert sorted(arc["when"]) == sorted({libcheck.when_of({p: v for p, v in s.items() if p in support})
                                                  for s in states})
            assert {w["timing_sense"] for w in arc["when"].values()} == {"positive_unate", "negative_unate"}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                worst = [[max(w[kind][i][j] for w in arc["when"].values()) for j in range(len(row))]
                         for i, row in enumerate(arc[kind])]
                assert arc[kind] == worst, (out, pin, kind)


# -- the second bench --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_agrees_with_second_bench(libs, independent, corner):
    assert libcheck.check_liberty(libs[corner], independent[corner]) == []


def test_second_bench_gate_just_past_fails(libs, check_arc):
    out, pin = check_arc
    arc = libs[TYP]["arcs"][out][pin]
    table = arc["cell_fall"][REF[0]][REF[1]]                               # a few hundred ps: 5 % rules
    t_tr = arc["fall_transition"][REF[0]][REF[1]]
    for factor, flagged in ((1.049, False), (1.051, True), (0.951, False), (0.949, True)):   # both sides
        got = libcheck.check_point(arc, pin, "fall", *REF, {"delay": table / factor, "transition": t_tr})
        assert bool(got) == flagged, factor
    small = copy.deepcopy(arc)                                             # tens of ps: 2 ps rules (the
    small["fall_transition"][0][0] = 0.02                                  # cell's own may all be larger)
    d0 = arc["cell_fall"][0][0]
    for delta, flagged in ((0.0019, False), (0.0021, True), (-0.0019, False), (-0.0021, True)):
        got = libcheck.check_point(small, pin, "fall", 0, 0, {"delay": d0, "transition": 0.02 + delta})
        assert bool(got) == flagged, delta


def test_second_bench_tuning_stops_short_and_resumes_the_run_it_keeps(tmp_path):
    """On the kit's sg13g2_nand2_1 (its schematic, in the bench's own include): a tuning run whose pin slew misses
    stops at the pin's edge and writes the pin alone; the run kept went on to the end, the same simulation resumed,
    and gives what one uninterrupted run at its driver load gives; a second tuning of the same pin, edge and state
    (another load) starts from the first's load and keeps its first run."""
    args = ("", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], TYP, "A", {"B": 1}, "fall")
    slews, loads = kit_index(TYP)
    tuning = crosscheck.Tuning()
    m = crosscheck.measure(*args, slews[REF[0]], loads[REF[1]], tmp_path / "tuned", "Y", tuning=tuning)
    assert m["runs"] > 1 and abs(m["pin_slew"] / slews[REF[0]] - 1) <= crosscheck.SLEW_TOL
    widths = [len(f.read_text().split("\n")[0].split()) for f in sorted((tmp_path / "tuned").glob("*.data"))]
    assert widths == [2] * (m["runs"] - 1) + [10], widths       # time and pin; every wave of the run kept
    once = crosscheck.measure(*args, slews[REF[0]], loads[REF[1]], tmp_path / "once", "Y", m["driver_load_pf"])
    assert all(once[k] == m[k] for k in ("delay", "transition", "energy", "pin_cap", "pin_slew")), (once, m)
    again = crosscheck.measure(*args, slews[REF[0]], loads[REF[1] + 1], tmp_path / "again", "Y", tuning=tuning)
    assert again["runs"] == 1 and abs(again["pin_slew"] / slews[REF[0]] - 1) <= crosscheck.SLEW_TOL


def test_second_bench_tuning_guesses_from_the_nearest_tuning_done():
    """Latest first: the same pin, edge and state at this load (another output), then at another load; the same pin
    and edge at this load, then at any; the same edge (another pin). The step per load is the pin's, else the edge's."""
    t = crosscheck.Tuning()
    assert t.guess("A", "rise", {"B": 0}, 0.06) is None and t.slope("A", "rise") is None
    t.record("C", "rise", {"A": 0}, "X", 0.3, 9.0, [(1e-13, 2e-10), (2e-13, 4e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 9.0 and t.guess("A", "fall", {"B": 0}, 0.06) is None
    assert t.slope("A", "rise") == pytest.approx(2e3)
    t.record("C", "rise", {"A": 1}, "X", 0.06, 8.0, [(1e-13, 3e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 8.0
    t.record("A", "rise", {"B": 1}, "X", 0.3, 7.0, [(1e-13, 2e-10), (3e-13, 3e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 7.0 and t.slope("A", "rise") == pytest.approx(5e2)
    t.record("A", "rise", {"B": 1}, "X", 0.06, 6.0, [(1e-13, 3e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 6.0
    t.record("A", "rise", {"B": 0}, "X", 0.3, 5.0, [(1e-13, 3e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 5.0
    t.record("A", "rise", {"B": 0}, "Y", 0.06, 4.0, [(1e-13, 3e-10)])
    t.record("A", "rise", {"B": 0}, "X", 0.3, 3.0, [(1e-13, 3e-10)])
    assert t.guess("A", "rise", {"B": 0}, 0.06) == 4.0 and t.guess("A", "rise", {"B": 0}, 0.1) == 3.0
    assert t.slope("C", "rise") == pytest.approx(2e3) and t.slope("B", "rise") == pytest.approx(5e2)


def power_sets(arc) -> list:
    """The timing sets of an arc that carry internal power (the arc itself or its when sets)."""
    return [s for s in [arc] + list(arc.get("when", {}).values()) if "rise_power" in s]


def _damaged(cell, arc_key, how, independent):
    d = copy.deepcopy(cell)
    out, pin = arc_key
    arc, (i, j) = d["arcs"][out][pin], REF
    if how == "delay x2":
        arc["cell_fall"][i][j] *= 2
    elif how == "transition x2":
        arc["rise_transition"][i][j] *= 2
    elif how == "rise/fall swapped":
        arc["cell_rise"], arc["cell_fall"] = arc["cell_fall"], arc["cell_rise"]
        arc["rise_transition"], arc["fall_transition"] = arc["fall_transition"], arc["rise_transition"]
    elif how == "sense swapped":
        arc["timing_sense"] = {"negative_unate": "positive_unate"}.get(arc["timing_sense"], "negative_unate")
    elif how == "conditioned sense swapped":
        w = next(iter(arc["when"].values()))
        w["timing_sense"] = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[w["timing_sense"]]
    elif how == "outputs swapped":
        a, b = list(d["arcs"])[:2]
        d["arcs"][a], d["arcs"][b] = d["arcs"][b], d["arcs"][a]
    elif how == "best state taken":
        ind = independent["arcs"][out][pin]
        edge = max(("rise", "fall"), key=lambda e: ind[e]["delay"] / independent["best"][e]["delay"])
        arc[f"cell_{edge}"][i][j] = independent["best"][edge]["delay"]
    elif how == "power x2":
        power_sets(arc)[0]["rise_power"][i][j] *= 2
    elif how == "cap x2":
        d["pins"][pin]["rise_capacitance"] *= 2
    elif how == "leakage x2":
        d["leakage"][next(iter(d["leakage"]))] *= 2
    elif how == "cell leakage x2":
        d["cell_leakage_power"] *= 2
    return d


DAMAGE = ["delay x2", "transition x2", "rise/fall swapped", "sense swapped", "power x2", "cap x2", "leakage x2",
          "cell leakage x2"]


@pytest.mark.parametrize("how", DAMAGE)
def test_liberty_checker_flags_damage(libs, independent, check_arc, how):
    """Each on the check arc; power on an arc the second bench measured that carries it (the check arc, or a
    when-conditioned one: every state of those is measured)."""
    arcs = libs[TYP]["arcs"]
    key = check_arc
    if how == "power x2" and not power_sets(arcs[key[0]][key[1]]):
        key = next((o, p) for o, by in arcs.items() for p, a in by.items() if "when" in a and power_sets(a))
    assert libcheck.check_liberty(_damaged(libs[TYP], key, how, independent[TYP]), independent[TYP]), how


def test_conditioned_sense_swapped_and_outputs_swapped_are_caught(libs, independent, check_arc):
    """A swapped sense on one when-conditioned arc, and one output's arcs taken for another's (X for XN), are
    each caught, wherever the cell has such arcs and outputs."""
    lib = libs[TYP]
    conditioned = [(o, p) for o, by in lib["arcs"].items() for p, a in by.items() if "when" in a]
    for key in conditioned[:1]:
        assert libcheck.check_liberty(_damaged(lib, key, "conditioned sense swapped", independent[TYP]),
                                      independent[TYP])
    if len(lib["arcs"]) > 1:
        assert libcheck.check_liberty(_damaged(lib, check_arc, "outputs swapped", independent[TYP]), independent[TYP])


def test_min_for_max_is_flagged_where_the_states_differ(libs, independent, check_arc):
    """The best state's delay in place of the worst is caught wherever the states differ by more than the gate;
    where they do not, which state the table took cannot move it past the gate."""
    ind = independent[TYP]
    out, pin = check_arc
    worst = {e: ind["arcs"][out][pin][e]["delay"] for e in ("rise", "fall")}
    differ = any(not libcheck.within(ind["best"][e]["delay"], worst[e]) for e in worst)
    flagged = bool(libcheck.check_liberty(_damaged(libs[TYP], check_arc, "best state taken", ind), ind))
    assert flagged == differ


# -- reproducibility and damaged Liberty -------------------------------------------------------------------------
def test_reproducibility_gate_just_past_fails(libs, check_arc):
    typ = libs[TYP]
    out, pin = check_arc
    base = typ["arcs"][out][pin]["cell_rise"][REF[0]][REF[1]]              # 1 % rules
    for factor, flagged in ((1.009, False), (1.011, True), (0.991, False), (0.989, True)):
        d = copy.deepcopy(typ)
        d["arcs"][out][pin]["cell_rise"][REF[0]][REF[1]] = base * factor
        assert bool(libcheck.compare_libs(d, typ)) == flagged
    small = copy.deepcopy(typ)                                             # 0.5 ps rules, on a value of
    small["arcs"][out][pin]["rise_transition"][0][0] = 0.02                # tens of ps
    for delta, flagged in ((0.0004, False), (0.0006, True), (-0.0004, False), (-0.0006, True)):
        d = copy.deepcopy(small)
        d["arcs"][out][pin]["rise_transition"][0][0] = 0.02 + delta
        assert bool(libcheck.compare_libs(d, small)) == flagged


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_with_one_delay_halved_is_caught(one, libs, independent, check_arc, corner, tmp_path):
    out, pin = check_arc
    text = one.view(f"__{corner}.lib").read_text()
    value = libs[corner]["arcs"][out][pin]["cell_fall"][REF[0]][REF[1]]
    old = f"{value:.6g}"
    pin_group = text[text.index(f"pin ({out})"):]
    default = next(g for g in pin_group.split("timing () {")[1:]          # the arc's unconditioned timing group
                   if f'related_pin : "{pin}"' in g.split("}")[0] and "when :" not in g.split("cell_rise")[0])
    start = text.index(default) + default.index("cell_fall")
    k = text.index(old, start)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:k] + f"{value / 2:.6g}" + text[k + len(old):])
    halved = liberty.read_cell(bad, one.cell.name)
    assert halved["arcs"][out][pin]["cell_fall"][REF[0]][REF[1]] == pytest.approx(value / 2, rel=1e-5)
    assert libcheck.compare_libs(halved, libs[corner])
    assert libcheck.check_liberty(halved, independent[corner])


# -- the Liberty files -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_reads_in_opensta_without_warnings(one, corner, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) must be on PATH"
    script = tmp_path / f"read_{corner}.tcl"
    script.write_text(f"read_liberty {one.view(f'__{corner}.lib')}\n"
                      f"report_lib_cell ubs_{corner}/{one.cell.name}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    both = p.stdout + p.stderr
    assert p.returncode == 0 and f"Cell {one.cell.name}" in both, both
    assert not re.search(r"warning|error", both, re.I), both


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_header_and_cell(one, libs, corner):
    spec = facts(one.cell)
    c = kit.corner(corner)
    text = one.view(f"__{corner}.lib").read_text()
    lib = liberty.parse(text)
    a = lib["attrs"]
    assert lib["name"] == f"ubs_{corner}"
    assert (a["time_unit"], a["leakage_power_unit"], a["current_unit"], a["voltage_unit"],
            a["pulling_resistance_unit"]) == ("1ns", "1pW", "1uA", "1V", "1kohm")
    assert lib["complex"]["capacitive_load_unit"] == [["1", "pf"]]
    assert float(a["nom_voltage"]) == c["voltage"] and float(a["nom_temperature"]) == c["temperature"]
    assert a["slew_lower_threshold_pct_rise"] == a["slew_lower_threshold_pct_fall"] == "20"
    assert a["input_threshold_pct_rise"] == "50" and a["output_threshold_pct_fall"] == "50"
    cell = libs[corner]
    assert cell["area"] == pytest.approx(one.report["area_um2"])
    assert cell["functions"] == spec["outputs"]
    n = 2 ** len(spec["inputs"])
    assert len(cell["leakage"]) == n
    assert cell["cell_leakage_power"] == pytest.approx(sum(cell["leakage"].values()) / n, rel=1e-4)
    assert (cell["index_1"], cell["index_2"]) == kit_index(corner)
    for pin in spec["inputs"]:
        # a pass pin carries the load through: at most the largest index load, a gate pin a few fF
        bound = kit_index(corner)[1][-1] if pin in spec["pass_inputs"] else 0.01
        assert 0.001 < cell["pins"][pin]["capacitance"] < bound
    assert f"Figures from ngspice on {one.cell.name}.pex.spice" in text and "extracted by Magic" in text
    assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
    assert ("driven live" in text) == bool(spec["pass_inputs"])


def test_function_evaluator_reads_a_three_input_xor():
    """The checks' own evaluator: A^B^CI is odd parity (a chain of != would read it as A!=B and B!=CI)."""
    for bits in range(8):
        state = {"A": bits >> 2 & 1, "B": bits >> 1 & 1, "CI": bits & 1}
        assert libcheck.function_value("(A^B^CI)", state) == bin(bits).count("1") % 2
        assert libcheck.function_value("!(A^B^CI)", state) == 1 - bin(bits).count("1") % 2
