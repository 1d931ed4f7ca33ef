"""Characterization and Liberty of every cell at every corner, checked by a second, independent bench.

The netlist is Magic's C-only extraction and the views are those the session's build made from it (conftest:
every cell is rebuilt from source once). The second bench (ubs.char.crosscheck) runs here, at the reference point:
at typ every sensitizing state of the cell's check pin (the pin whose side states differ most) and one state of
each other pin for its sense, and its pin capacitance (the max over those states); at the other corners the check
pin under the states the Liberty names. Leakage in every input state at every corner.
"""
import concurrent.futures
import copy
import json
import re
import shutil
import subprocess

import pytest

from ubs import kit, spice
from ubs.char import crosscheck, facts, netlist
from ubs.spec import characterized, triple_corners
from ubs.views import liberty, libcheck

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


@pytest.fixture(scope="session")
def results(one):
    """The characterizer's own record per corner (result.json of the session build)."""
    return {c: json.loads((one.out / "work" / "char" / c / "result.json").read_text()) for c in CORNERS}


@pytest.fixture(scope="session")
def libs(one):
    return {c: liberty.read_cell(one.view(f"__{c}.lib"), one.cell.name) for c in CORNERS}


@pytest.fixture(scope="session")
def check_pin(results):
    """The pin whose sensitizing states differ most in delay at typ: where taking the wrong state shows."""
    def spread(arc):
        return max(max(r["delay"] for r in arc["reference"] if r["out_edge"] == e) /
                   min(r["delay"] for r in arc["reference"] if r["out_edge"] == e) for e in ("rise", "fall"))
    return max(results[TYP]["arcs"], key=lambda p: (spread(results[TYP]["arcs"][p]), p))


def second_bench(one, corner, check_pin, table_states, run):
    """Independent figures at one corner in the shape libcheck.check_liberty reads, plus the best state's."""
    spec = facts(one.cell)
    cell = netlist.load_cell(one.extracted, one.cell.name)
    slews, loads = kit_index(corner)
    args = (cell["text"], one.cell.name, cell["ports"], corner)
    full = corner == TYP
    arcs, caps, best = {}, {}, {}
    for pin in spec["inputs"] if full else [check_pin]:
        states = libcheck.sensitizing_states(spec["function"], spec["inputs"], pin)
        if pin != check_pin:
            states = states[:1]
        elif not full:        # the states the Liberty names for its tables
            states = [s for s in states if any(s == t["side"] for t in table_states.values())]
        by_edge, senses, seen = {}, set(), []
        for in_edge in ("rise", "fall"):
            c_drv = None
            for side in states:
                m = crosscheck.measure(*args, pin, side, in_edge, slews[REF[0]], loads[REF[1]], run,
                                       spec["output"], c_drv)
                c_drv = m["driver_load_pf"]      # tuned on the first state, kept for the others
                m["in_edge"] = in_edge
                senses.add((in_edge, m["out_edge"]))
                by_edge.setdefault(m["out_edge"], []).append(m)
                seen.append(m)
        arcs[pin] = {}
        if full:
            arcs[pin]["timing_sense"] = ("negative_unate" if senses <= {("rise", "fall"), ("fall", "rise")} else
                                         "positive_unate" if senses <= {("rise", "rise"), ("fall", "fall")} else
                                         "non_unate")
        if pin == check_pin:
            for edge, ms in by_edge.items():
                arcs[pin][edge] = max(ms, key=lambda m: m["delay"])
                best[edge] = min(ms, key=lambda m: m["delay"])
            if full:          # the Liberty's pin capacitance is the max over every sensitizing state
                caps[pin] = {e: max(m["pin_cap"] for m in seen if m["in_edge"] == e) for e in ("rise", "fall")}
    leak = crosscheck.leakage(cell["text"], one.cell.name, cell["ports"], corner, spec["inputs"], run)
    return {"point": REF, "arcs": arcs, "pin_cap": caps, "leakage": leak, "best": best}


@pytest.fixture(scope="session")
def independent(one, results, check_pin, tmp_path_factory):
    """{corner: second-bench figures}, the corners side by side (ubs.jobs shares the cores)."""
    def at(corner):
        run = tmp_path_factory.mktemp(f"xc_{one.cell.name}_{corner}")
        return second_bench(one, corner, check_pin, results[corner]["arcs"][check_pin]["table_state"], run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(at, CORNERS)))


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


def test_netlist_case_collision_renamed(one):
    cell = netlist.load_cell(one.cell.cdl, one.cell.name)
    assert cell["ports"] == list(one.cell.ports)
    assert not re.search(r"^M", cell["text"], re.M)
    ports = {p.lower(): p for p in cell["ports"]}
    for line in cell["text"].splitlines()[1:-1]:
        assert all(n in cell["ports"] or n.lower() not in ports for n in line.split()[1:5])


# -- characterization facts ----------------------------------------------------------------------------------
def test_every_sensitizing_state_simulated_and_worst_recorded(one, results):
    spec = facts(one.cell)
    for corner, r in results.items():
        assert r["max_pin_slew_error"] < 0.02
        for pin, arc in r["arcs"].items():
            want = {tuple(sorted(x.items())) for x in libcheck.sensitizing_states(spec["function"], spec["inputs"], pin)}
            for edge in ("rise", "fall"):
                seen = {tuple(sorted(row["side"].items())) for row in arc["reference"] if row["out_edge"] == edge}
                assert seen == want, (corner, pin, edge)
                worst = max(row["delay"] for row in arc["reference"] if row["out_edge"] == edge)
                state = arc["table_state"][edge]
                row = next(x for x in arc["reference"] if x["side"] == state["side"] and x["in_edge"] == state["in_edge"])
                assert row["delay"] == worst
                assert abs(arc[f"cell_{edge}"][REF[0]][REF[1]] - worst) <= max(0.01 * worst, 0.0005)
        assert one.view(f"__{corner}.lib").read_text().count("rise tables: input") == len(spec["inputs"])


# -- the second bench --------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_agrees_with_second_bench(libs, independent, corner):
    assert libcheck.check_liberty(libs[corner], independent[corner]) == []


def test_second_bench_gate_just_past_fails(libs, check_pin):
    typ = libs[TYP]
    table = typ["arcs"][check_pin]["cell_fall"][REF[0]][REF[1]]            # a few hundred ps: 5 % rules
    t_tr = typ["arcs"][check_pin]["fall_transition"][REF[0]][REF[1]]
    for factor, flagged in ((1.049, False), (1.051, True), (0.951, False), (0.949, True)):   # both sides
        got = libcheck.check_point(typ, check_pin, "fall", *REF, {"delay": table / factor, "transition": t_tr})
        assert bool(got) == flagged, factor
    small = typ["arcs"][check_pin]["fall_transition"][0][0]                # tens of ps: 2 ps rules
    d0 = typ["arcs"][check_pin]["cell_fall"][0][0]
    for delta, flagged in ((0.0019, False), (0.0021, True), (-0.0019, False), (-0.0021, True)):
        got = libcheck.check_point(typ, check_pin, "fall", 0, 0, {"delay": d0, "transition": small + delta})
        assert bool(got) == flagged, delta


def _damaged(cell, pin, how, independent):
    d = copy.deepcopy(cell)
    arc, (i, j) = d["arcs"][pin], REF
    if how == "delay x2":
        arc["cell_fall"][i][j] *= 2
    elif how == "transition x2":
        arc["rise_transition"][i][j] *= 2
    elif how == "rise/fall swapped":
        arc["cell_rise"], arc["cell_fall"] = arc["cell_fall"], arc["cell_rise"]
        arc["rise_transition"], arc["fall_transition"] = arc["fall_transition"], arc["rise_transition"]
    elif how == "sense swapped":
        arc["timing_sense"] = {"negative_unate": "positive_unate"}.get(arc["timing_sense"], "negative_unate")
    elif how == "best state taken":
        edge = max(("rise", "fall"), key=lambda e: independent["arcs"][pin][e]["delay"] / independent["best"][e]["delay"])
        arc[f"cell_{edge}"][i][j] = independent["best"][edge]["delay"]
    elif how == "power x2":
        arc["rise_power"][i][j] *= 2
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
def test_liberty_checker_flags_damage(libs, independent, check_pin, how):
    assert libcheck.check_liberty(_damaged(libs[TYP], check_pin, how, independent[TYP]), independent[TYP]), how


def test_min_for_max_is_flagged_where_the_states_differ(libs, independent, check_pin):
    """The best state's delay in place of the worst is caught wherever the states differ by more than the gate;
    where they do not, which state the table took cannot move it past the gate."""
    ind = independent[TYP]
    worst = {e: ind["arcs"][check_pin][e]["delay"] for e in ("rise", "fall")}
    differ = any(not libcheck.within(ind["best"][e]["delay"], worst[e]) for e in worst)
    flagged = bool(libcheck.check_liberty(_damaged(libs[TYP], check_pin, "best state taken", ind), ind))
    assert flagged == differ


# -- reproducibility and damaged Liberty -------------------------------------------------------------------------
def test_reproducibility_gate_just_past_fails(libs, check_pin):
    typ = libs[TYP]
    base = typ["arcs"][check_pin]["cell_rise"][REF[0]][REF[1]]            # 1 % rules
    for factor, flagged in ((1.009, False), (1.011, True), (0.991, False), (0.989, True)):
        d = copy.deepcopy(typ)
        d["arcs"][check_pin]["cell_rise"][REF[0]][REF[1]] = base * factor
        assert bool(libcheck.compare_libs(d, typ)) == flagged
    small = typ["arcs"][check_pin]["rise_transition"][0][0]                # 0.5 ps rules
    for delta, flagged in ((0.0004, False), (0.0006, True), (-0.0004, False), (-0.0006, True)):
        d = copy.deepcopy(typ)
        d["arcs"][check_pin]["rise_transition"][0][0] = small + delta
        assert bool(libcheck.compare_libs(d, typ)) == flagged


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_with_one_delay_halved_is_caught(one, libs, independent, check_pin, corner, tmp_path):
    text = one.view(f"__{corner}.lib").read_text()
    value = libs[corner]["arcs"][check_pin]["cell_fall"][REF[0]][REF[1]]
    old = f"{value:.6g}"
    start = text.index("cell_fall", text.index(f'related_pin : "{check_pin}"'))
    k = text.index(old, start)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:k] + f"{value / 2:.6g}" + text[k + len(old):])
    halved = liberty.read_cell(bad, one.cell.name)
    assert halved["arcs"][check_pin]["cell_fall"][REF[0]][REF[1]] == pytest.approx(value / 2, rel=1e-5)
    assert libcheck.compare_libs(halved, libs[corner])
    assert libcheck.check_liberty(halved, independent[corner])


# -- the Liberty files -------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_reads_in_opensta_without_warnings(one, corner, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) must be on PATH"
    script = tmp_path / f"read_{corner}.tcl"
    script.write_text(f"read_liberty {one.view(f'__{corner}.lib')}\nreport_lib_cell ubs_{corner}/{one.cell.name}\nexit\n")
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
    assert cell["function"] == spec["function"]
    n = 2 ** len(spec["inputs"])
    assert len(cell["leakage"]) == n
    assert cell["cell_leakage_power"] == pytest.approx(sum(cell["leakage"].values()) / n, rel=1e-4)
    assert (cell["index_1"], cell["index_2"]) == kit_index(corner)
    for pin in spec["inputs"]:
        assert 0.001 < cell["pins"][pin]["capacitance"] < 0.01
    assert f"Figures from ngspice on {one.cell.name}.pex.spice" in text and "extracted by Magic" in text
    assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
