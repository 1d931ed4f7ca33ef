"""The function walk's saved record (ubs.char.function: walk.json beside each corner's run), which the swapped-model
test reads instead of simulating the walk again: a record checks another model as the walk did, and a missing or
garbled one is an error naming the file, never a pass. Without ngspice: records are made here from the function."""
import json
import re

import pytest

from ubs import cells, kit
from ubs.char import function
from ubs.spec import characterized, triple_corners
from ubs.views import libcheck

TYP = triple_corners()["typ"]
CELL = "ubs_xor2c_1"          # two outputs, so a model with them swapped is another function


def record(cell, netlist, corner=TYP):
    """The record a walk of a cell that computes its function exactly would leave."""
    vdd, walk = kit.corner(corner)["voltage"], function.cube_walk(len(cell.inputs))
    states = [dict(zip(cell.inputs, function.bits(v, len(cell.inputs)))) for v in walk]
    volts = {o: {at: [vdd * libcheck.function_value(f, s) for s in states] for at in ("mid", "end")}
             for o, f in cell.outputs.items()}
    rec = {"cell": cell.name, "corner": corner, "netlist": str(netlist), "netlist_sha256": function.sha256(netlist),
           "inputs": list(cell.inputs), "outputs": list(cell.outputs), "vdd": vdd,
           "step_ns": function.step_ns(corner), "tmax_ns": function.TMAX_NS, "walk": walk, "volts": volts}
    rec["levels"] = function.levels_of(rec)
    return rec


@pytest.fixture
def saved(tmp_path):
    """(cell, run folder with a walk.json, its netlist)."""
    cell = cells.load(CELL)
    netlist = tmp_path / "cell.pex.spice"
    netlist.write_text(f".subckt {cell.name} {' '.join(cell.ports)}\n.ends\n")
    run = tmp_path / TYP
    run.mkdir()
    (run / function.RECORD).write_text(json.dumps(record(cell, netlist)))
    return cell, run, netlist


def swapped_model(cell, tmp_path):
    model = cell.view(".v").read_text()
    a, b = cell.damage["swap"]
    wrong = re.sub(rf"assign ({a}|{b}) =", lambda m: f"assign {b if m.group(1) == a else a} =", model)
    assert wrong != model
    path = tmp_path / "wrong.v"
    path.write_text(wrong)
    return path


def test_saved_walk_checks_a_model_as_the_walk_did(saved, tmp_path):
    cell, run, netlist = saved
    assert function.check_saved(run, cell.view(".v"), cell, TYP, netlist, tmp_path / "own") == []
    bad = function.check_saved(run, swapped_model(cell, tmp_path), cell, TYP, netlist, tmp_path / "wrong")
    assert len(bad) == 2 * len(function.cube_walk(len(cell.inputs)))     # X and XN differ at every step


def test_missing_saved_walk_is_an_error_naming_the_file(saved, tmp_path):
    cell, run, netlist = saved
    (run / function.RECORD).unlink()
    with pytest.raises(function.RecordError, match=rf"{re.escape(str(run / function.RECORD))}: no saved function walk"):
        function.check_saved(run, cell.view(".v"), cell, TYP, netlist, tmp_path / "icarus")


def _garble(how, rec):
    out = next(iter(rec["volts"]))
    if how == "truncated readings":
        rec["volts"][out]["end"].pop()
    elif how == "a reading not a number":
        rec["volts"][out]["mid"][3] = "1.2"
    elif how == "levels not of its voltages":
        rec["levels"][out][0] = 1 - rec["levels"][out][0]
    elif how == "an output missing":
        del rec["volts"][out]
    elif how == "another walk":
        rec["walk"] = rec["walk"][::-1]
    elif how == "another corner":
        rec["corner"] = [c for c in characterized() if c != TYP][0]
    elif how == "another netlist":
        rec["netlist_sha256"] = "0" * 64
    elif how == "no supply":
        rec["vdd"] = None
    elif how == "no levels":
        del rec["levels"]
    return json.dumps(rec)


@pytest.mark.parametrize("how", ["not json", "empty", "truncated readings", "a reading not a number",
                                 "levels not of its voltages", "an output missing", "another walk", "another corner",
                                 "another netlist", "no supply", "no levels"])
def test_garbled_saved_walk_is_an_error_naming_the_file(saved, tmp_path, how):
    cell, run, netlist = saved
    path = run / function.RECORD
    raw = {"not json": path.read_text()[:-40], "empty": ""}
    text = raw[how] if how in raw else _garble(how, json.loads(path.read_text()))
    path.write_text(text)
    with pytest.raises(function.RecordError, match=rf"^{re.escape(str(path))}: "):
        function.check_saved(run, cell.view(".v"), cell, TYP, netlist, tmp_path / "icarus")


def test_a_level_not_held_at_mid_step_is_not_settled(saved, tmp_path):
    """The end of a step reads the right level, but mid-step read the other: not settled, a mismatch naming both."""
    cell, run, netlist = saved
    rec = json.loads((run / function.RECORD).read_text())
    out = next(iter(cell.outputs))
    rec["volts"][out]["mid"][5] = rec["vdd"] - rec["volts"][out]["end"][5]
    rec["levels"] = function.levels_of(rec)
    assert rec["levels"][out][5] is None
    (run / function.RECORD).write_text(json.dumps(rec))
    bad = function.check_saved(run, cell.view(".v"), cell, TYP, netlist, tmp_path / "icarus")
    assert len(bad) == 1 and "step 5" in bad[0] and "mid-step" in bad[0] and f"{out} spice=None" in bad[0], bad


def test_every_characterized_corner_has_a_walk_step():
    assert {kit.process(c) for c in characterized()} <= set(function.STEP_NS)
    with pytest.raises(ValueError, match="no step length for corner nominal_1p20V"):
        function.step_ns("nominal_1p20V")
