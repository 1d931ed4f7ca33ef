"""Characterization, Liberty and Verilog of ubs_mbedec_1, with checks by a second, independent bench.

The netlist is Magic's C-only extraction and the views are those the session's build made from it
(tests/conftest.py: the cell is rebuilt from source once); the second bench runs here.
"""
import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ubs import cells, kit, spice
from ubs.char import crosscheck, facts, netlist
from ubs.views import cellviews, liberty, libcheck, verilog

REPO = Path(__file__).resolve().parents[1]
CELL = "ubs_mbedec_1"
SPEC = facts(cells.load(CELL))
CDL = cells.load(CELL).cdl
COMMITTED = cells.load(CELL).folder        # the committed views
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
REF = (3, 3)
CHECK_PIN = "X2P"    # the arc whose side states differ most (two parallel pull-downs on its stack)


@pytest.fixture(scope="session")
def netlist_path(mbedec):
    _, out, report = mbedec
    return out / report["extracted"]


@pytest.fixture(scope="session")
def views(mbedec):
    """The session build's Liberty, Verilog and characterization results."""
    _, out, _ = mbedec
    corners = cellviews.characterized_corners()
    return {"libs": {c: out / "views" / f"{CELL}__{c}.lib" for c in corners},
            "verilog": out / "views" / f"{CELL}.v",
            "results": {c: json.loads((out / "work" / "char" / c / "result.json").read_text()) for c in corners}}


@pytest.fixture(scope="session")
def typ_cell(views):
    return liberty.read_cell(views["libs"][TYP], CELL)


@pytest.fixture(scope="session")
def independent(tmp_path_factory, netlist_path):
    """Figures from the second bench at the reference point: every sensitizing state of CHECK_PIN (worst kept,
    best kept too for the damage test), one state of each other pin for its sense, pin caps, leakage."""
    run = tmp_path_factory.mktemp("xc")
    cell = netlist.load_cell(netlist_path, CELL)
    slews, loads = libcheck_index()
    slew, load = slews[REF[0]], loads[REF[1]]
    args = (cell["text"], CELL, cell["ports"], TYP)
    arcs, caps, best = {}, {}, {}
    for pin in SPEC["inputs"]:
        states = libcheck.sensitizing_states(SPEC["function"], SPEC["inputs"], pin)
        if pin != CHECK_PIN:
            states = states[:1]
        by_edge, senses, seen = {}, set(), []
        for in_edge in ("rise", "fall"):
            c_drv = None
            for side in states:
                m = crosscheck.measure(*args, pin, side, in_edge, slew, load, run, SPEC["output"], c_drv)
                c_drv = m["driver_load_pf"]      # tuned on the first state, kept for the others
                m["in_edge"] = in_edge
                senses.add((in_edge, m["out_edge"]))
                by_edge.setdefault(m["out_edge"], []).append(m)
                seen.append(m)
        sense = ("negative_unate" if senses <= {("rise", "fall"), ("fall", "rise")} else
                 "positive_unate" if senses <= {("rise", "rise"), ("fall", "fall")} else "non_unate")
        arcs[pin] = {"timing_sense": sense}
        if pin == CHECK_PIN:
            for edge, ms in by_edge.items():
                arcs[pin][edge] = max(ms, key=lambda m: m["delay"])
                best[edge] = min(ms, key=lambda m: m["delay"])
            caps[pin] = {e: max(m["pin_cap"] for m in seen if m["in_edge"] == e) for e in ("rise", "fall")}
    leak = crosscheck.leakage(cell["text"], CELL, cell["ports"], TYP, SPEC["inputs"], run)
    return {"point": REF, "arcs": arcs, "pin_cap": caps, "leakage": leak, "best": best}


def libcheck_index():
    """The kit's own index (read here from the kit Liberty, not from ubs.char)."""
    text = kit.liberty(TYP).read_text()
    block = text[text.index("cell (sg13g2_nand2_1)"):]
    i1 = re.search(r'index_1\s*\("([^"]+)"\)', block).group(1)
    i2 = re.search(r'index_2\s*\("([^"]+)"\)', block).group(1)
    return [float(x) for x in i1.split(",")], [float(x) for x in i2.split(",")]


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


def test_netlist_case_collision_renamed():
    cell = netlist.load_cell(CDL, CELL)
    assert cell["ports"] == ["PP", "A", "B", "X1", "X2P", "ZP", "VDD", "VSS"]
    assert not re.search(r"^M", cell["text"], re.M)
    for line in cell["text"].splitlines()[1:-1]:
        nodes = line.split()[1:4]
        assert all(n in cell["ports"] or n.lower() not in {p.lower() for p in cell["ports"]} for n in nodes)


# -- characterization facts ----------------------------------------------------------------------------------
def test_every_sensitizing_state_simulated_and_worst_recorded(views):
    for corner, r in views["results"].items():
        assert r["max_pin_slew_error"] < 0.02
        for pin, arc in r["arcs"].items():
            want = {tuple(sorted(x.items())) for x in
                    libcheck.sensitizing_states(SPEC["function"], SPEC["inputs"], pin)}
            for edge in ("rise", "fall"):
                seen = {tuple(sorted(row["side"].items())) for row in arc["reference"] if row["out_edge"] == edge}
                assert seen == want, (corner, pin, edge)
            for edge in ("rise", "fall"):
                worst = max(row["delay"] for row in arc["reference"] if row["out_edge"] == edge)
                state = arc["table_state"][edge]
                row = next(x for x in arc["reference"] if x["side"] == state["side"]
                           and x["in_edge"] == state["in_edge"])
                assert row["delay"] == worst
                assert abs(arc[f"cell_{edge}"][REF[0]][REF[1]] - worst) <= max(0.01 * worst, 0.0005)
        text = views["libs"][corner].read_text()
        assert text.count("rise tables: input") == len(SPEC["inputs"])


# -- (a) the second bench at one index point -------------------------------------------------------------------
def test_second_bench_agrees_with_table(typ_cell, independent):
    for edge in ("rise", "fall"):
        assert libcheck.check_point(typ_cell, CHECK_PIN, edge, *REF, independent["arcs"][CHECK_PIN][edge]) == []


def test_second_bench_gate_just_past_fails(typ_cell):
    table = typ_cell["arcs"][CHECK_PIN]["cell_fall"][REF[0]][REF[1]]           # about 0.37 ns: 5 % rules
    t_tr = typ_cell["arcs"][CHECK_PIN]["fall_transition"][REF[0]][REF[1]]
    # the table 4.9 % off the second bench passes, 5.1 % off fails
    for factor, flagged in ((1.049, False), (1.051, True), (0.951, False), (0.949, True)):   # both sides
        got = libcheck.check_point(typ_cell, CHECK_PIN, "fall", *REF, {"delay": table / factor, "transition": t_tr})
        assert bool(got) == flagged, factor
    small = typ_cell["arcs"][CHECK_PIN]["fall_transition"][0][0]                # about 15 ps: 2 ps rules
    d0 = typ_cell["arcs"][CHECK_PIN]["cell_fall"][0][0]
    for delta, flagged in ((0.0019, False), (0.0021, True), (-0.0019, False), (-0.0021, True)):
        got = libcheck.check_point(typ_cell, CHECK_PIN, "fall", 0, 0, {"delay": d0, "transition": small + delta})
        assert bool(got) == flagged, delta


# -- (b) every entry type, and damaged copies --------------------------------------------------------------------
def test_liberty_agrees_with_independent_figures(typ_cell, independent):
    assert libcheck.check_liberty(typ_cell, independent) == []


def _damaged(cell, how, independent):
    d = copy.deepcopy(cell)
    arc, (i, j) = d["arcs"][CHECK_PIN], REF
    if how == "delay x2":
        arc["cell_fall"][i][j] *= 2
    elif how == "transition x2":
        arc["rise_transition"][i][j] *= 2
    elif how == "rise/fall swapped":
        arc["cell_rise"], arc["cell_fall"] = arc["cell_fall"], arc["cell_rise"]
        arc["rise_transition"], arc["fall_transition"] = arc["fall_transition"], arc["rise_transition"]
    elif how == "sense swapped":
        arc["timing_sense"] = "positive_unate"
    elif how == "best state taken":
        arc["cell_fall"][i][j] = independent["best"]["fall"]["delay"]
    elif how == "power x2":
        arc["rise_power"][i][j] *= 2
    elif how == "cap x2":
        d["pins"][CHECK_PIN]["rise_capacitance"] *= 2
    elif how == "leakage x2":
        key = next(iter(d["leakage"]))
        d["leakage"][key] *= 2
    elif how == "cell leakage x2":
        d["cell_leakage_power"] *= 2
    return d


@pytest.mark.parametrize("how", ["delay x2", "transition x2", "rise/fall swapped", "sense swapped",
                                 "best state taken", "power x2", "cap x2", "leakage x2", "cell leakage x2"])
def test_liberty_checker_flags_damage(typ_cell, independent, how):
    assert libcheck.check_liberty(_damaged(typ_cell, how, independent), independent), how


def test_best_state_differs_enough_to_be_seen(independent):
    worst, best = independent["arcs"][CHECK_PIN]["fall"]["delay"], independent["best"]["fall"]["delay"]
    assert not libcheck.within(best, worst)


# -- (c) specify vs Liberty ------------------------------------------------------------------------------------
def test_verilog_specify_agrees_with_liberty(views):
    text = views["verilog"].read_text()
    typ = liberty.read_cell(views["libs"][TYP], CELL)
    slow = liberty.read_cell(views["libs"][SLOW], CELL)
    spec = verilog.parse_specify(text)
    assert sorted(spec) == sorted(SPEC["inputs"])
    assert verilog.specify_mismatches(spec, typ, slow) == []
    near = copy.deepcopy(spec)
    r = near[CHECK_PIN]["rise"]
    near[CHECK_PIN]["rise"] = (r[0], r[1] + 0.0004, r[2])
    assert verilog.specify_mismatches(near, typ, slow) == []
    for delta in (0.0006, -0.0006):                      # just past the gate, on each side
        past = copy.deepcopy(spec)
        past[CHECK_PIN]["rise"] = (r[0], r[1] + delta, r[2])
        assert verilog.specify_mismatches(past, typ, slow)
    low = copy.deepcopy(spec)
    low[CHECK_PIN]["rise"] = (r[0], r[1] - 0.0004, r[2])
    assert verilog.specify_mismatches(low, typ, slow) == []


def test_verilog_compiles_and_matches_function(views, tmp_path):
    tb = tmp_path / "tb.v"
    ins = SPEC["inputs"]
    tb.write_text(
        "module tb; reg [4:0] s; wire PP; integer k, bad;\n"
        f"  {CELL} dut(.PP(PP), " + ", ".join(f".{p}(s[{n}])" for n, p in enumerate(ins)) + ");\n"
        "  initial begin bad = 0; for (k = 0; k < 32; k = k + 1) begin s = k; #2;\n"
        f"    if (PP !== ~((s[2]&s[0])|(s[3]&(s[4]|s[1])))) bad = bad + 1; end\n"
        "    $display(\"BAD=%0d\", bad); $finish; end\nendmodule\n")
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-T", "typ", "-o", str(exe), str(views["verilog"]), str(tb)], check=True)
    out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True, check=True).stdout
    assert "BAD=0" in out


# -- (d), (e) reproducibility ----------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_committed_liberty_reproduced_from_source(views, corner):
    committed = liberty.read_cell(COMMITTED / f"{CELL}__{corner}.lib", CELL)
    assert libcheck.compare_libs(committed, liberty.read_cell(views["libs"][corner], CELL)) == []


def test_reproducibility_gate_just_past_fails(typ_cell):
    base = typ_cell["arcs"][CHECK_PIN]["cell_rise"][REF[0]][REF[1]]       # about 0.43 ns: 1 % rules
    for factor, flagged in ((1.009, False), (1.011, True), (0.991, False), (0.989, True)):
        d = copy.deepcopy(typ_cell)
        d["arcs"][CHECK_PIN]["cell_rise"][REF[0]][REF[1]] = base * factor
        assert bool(libcheck.compare_libs(d, typ_cell)) == flagged
    small = typ_cell["arcs"][CHECK_PIN]["rise_transition"][0][0]           # about 19 ps: 0.5 ps rules
    for delta, flagged in ((0.0004, False), (0.0006, True), (-0.0004, False), (-0.0006, True)):
        d = copy.deepcopy(typ_cell)
        d["arcs"][CHECK_PIN]["rise_transition"][0][0] = small + delta
        assert bool(libcheck.compare_libs(d, typ_cell)) == flagged


def test_liberty_with_one_delay_halved_is_caught(views, typ_cell, independent, tmp_path):
    text = views["libs"][TYP].read_text()
    value = typ_cell["arcs"][CHECK_PIN]["cell_fall"][REF[0]][REF[1]]
    old = f"{value:.6g}"
    assert text.count(old) >= 1
    start = text.index(f'related_pin : "{CHECK_PIN}"')
    start = text.index("cell_fall", start)
    k = text.index(old, start)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:k] + f"{value / 2:.6g}" + text[k + len(old):])
    halved = liberty.read_cell(bad, CELL)
    assert halved["arcs"][CHECK_PIN]["cell_fall"][REF[0]][REF[1]] == pytest.approx(value / 2, rel=1e-5)
    assert libcheck.compare_libs(halved, typ_cell)
    assert libcheck.check_liberty(halved, independent)


# -- the Liberty files -------------------------------------------------------------------------------------------
def test_liberty_reads_in_opensta_without_warnings(views, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) must be on PATH"
    for corner, path in views["libs"].items():
        script = tmp_path / f"read_{corner}.tcl"
        script.write_text(f"read_liberty {path}\nreport_lib_cell ubs_{corner}/{CELL}\nexit\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                           capture_output=True, text=True)
        both = p.stdout + p.stderr
        assert p.returncode == 0, both
        assert f"Cell {CELL}" in both, both
        assert not re.search(r"warning|error", both, re.I), both


def test_liberty_header_and_cell(views, mbedec):
    for corner, path in views["libs"].items():
        assert path.name == f"{CELL}__{corner}.lib"
        c = kit.corner(corner)
        text = path.read_text()
        lib = liberty.parse(text)
        a = lib["attrs"]
        assert lib["name"] == f"ubs_{corner}"
        assert (a["time_unit"], a["leakage_power_unit"], a["current_unit"], a["voltage_unit"],
                a["pulling_resistance_unit"]) == ("1ns", "1pW", "1uA", "1V", "1kohm")
        assert lib["complex"]["capacitive_load_unit"] == [["1", "pf"]]
        assert float(a["nom_voltage"]) == c["voltage"] and float(a["nom_temperature"]) == c["temperature"]
        for k in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"):
            assert a[k] == "20"
        assert a["input_threshold_pct_rise"] == "50" and a["output_threshold_pct_fall"] == "50"
        cell = liberty.read_cell(path, CELL)
        assert cell["area"] == pytest.approx(mbedec[2]["area_um2"])
        assert cell["function"] == SPEC["function"]
        assert len(cell["leakage"]) == 32
        assert cell["cell_leakage_power"] == pytest.approx(sum(cell["leakage"].values()) / 32, rel=1e-4)
        slews, loads = libcheck_index()
        assert cell["index_1"] == slews and cell["index_2"] == loads
        for pin in SPEC["inputs"]:
            assert cell["arcs"][pin]["timing_sense"] == "negative_unate"
            assert 0.001 < cell["pins"][pin]["capacitance"] < 0.01
        assert "Figures from ngspice on ubs_mbedec_1.pex.spice" in text and "extracted by Magic" in text
        assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
