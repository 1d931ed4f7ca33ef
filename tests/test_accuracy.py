"""The accuracy guard of the characterizer's time steps (ubs.char.accuracy): the engine's figures at three table
points per corner, for one arc of each kind of cell, against the same points run again at a fixed 1 ps largest step,
within 0.5 % (or 0.5 ps for a time). The points: the reference row's smallest load, its reference point and its
largest load (the row CI's sampled build makes), of the first plan of the cell's first arc (first output, first
input). The kinds, each
taken as the first cell of the session build that is one: a pure-gate cell (no input reaches a source or drain), a
ratioed cell (a restoring device of cell.yaml `restoring` acts on an output) and a pass-pin cell (inputs reach
sources or drains, no restoring device on an output). A copy of the engine with every largest step ten times coarser
(tests/cases/coarse_step.patch, applied to a copy of ubs/) must fail the same guard.
"""
import concurrent.futures
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ubs import cells
from ubs.char import accuracy, facts
from ubs.char.characterize import reference_index
from ubs.spec import characterized

CORNERS = characterized()
PATCH = Path(__file__).parent / "cases" / "coarse_step.patch"
ROOT = Path(__file__).resolve().parent.parent


def kind(cell) -> str:
    """pure-gate, ratioed or pass-pin (module docstring)."""
    if not facts(cell)["pass_inputs"]:
        return "pure-gate"
    from ubs.char import swing
    on_outputs = [e for entries in swing.restoring(cell.name).values() for e in entries
                  if set(e["between"]) & set(cell.outputs)]
    return "ratioed" if on_outputs else "pass-pin"


KINDS = ("pure-gate", "ratioed", "pass-pin")


def guarded(run_dir: Path) -> tuple:
    """(deck, [point names]) of the guard in a characterization run folder (its result.json)."""
    result = json.loads((run_dir / "result.json").read_text())
    out = next(iter(result["outputs"]))
    pin = next(p for p in result["inputs"] if p in result["arcs"][out])
    i, j = reference_index(result["index_1"], result["index_2"])
    return f"table_{pin}_{out}", [f"p0_{i}_0", f"p0_{i}_{j}", f"p0_{i}_{len(result['index_2']) - 1}"]


@pytest.fixture(scope="session")
def by_kind(built) -> dict:
    """{kind: the first built cell of that kind}."""
    found = {}
    for name, one in built.items():
        found.setdefault(kind(one.cell), one)
    return found


@pytest.fixture(scope="session")
def guard(by_kind, tmp_path_factory) -> dict:
    """{(kind, corner): misses} of every kind's guard, the runs side by side."""
    jobs = [(k, c) for k in by_kind for c in CORNERS]
    runs = {job: tmp_path_factory.mktemp(f"accuracy_{job[0]}_{job[1]}") for job in jobs}

    def one(job):
        run_dir = by_kind[job[0]].out / "work" / "char" / job[1]
        deck, names = guarded(run_dir)
        return accuracy.check(run_dir, deck, names, runs[job])
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def test_every_kind_is_guarded(by_kind):
    assert sorted(by_kind) == sorted(KINDS), f"the session build has no cell of kind {set(KINDS) - set(by_kind)}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("which", KINDS)
def test_engine_agrees_with_its_fixed_step_reference(guard, which, corner):
    assert guard[(which, corner)] == []


# ---- the gate, just inside and just past, on each side and of each kind of figure

BASE = {"delay": 0.4, "transition": 0.3, "energy": 0.02, "pin_cap": 0.004, "pin_slew": 0.15}


@pytest.mark.parametrize("figure", accuracy.FIGURES)
def test_gate_just_inside_and_just_past(figure):
    tol = accuracy.TOLERANCE
    for factor, flagged in ((1 + 0.98 * tol, False), (1 - 0.98 * tol, False), (1 + 1.02 * tol, True),
                            (1 - 1.02 * tol, True)):
        ours = {"p": {**BASE, figure: BASE[figure] * factor}}
        assert bool(accuracy.misses(ours, {"p": dict(BASE)})) == flagged, (figure, factor)


@pytest.mark.parametrize("figure", accuracy.TIMES)
def test_time_floor_just_inside_and_just_past(figure):
    """A small time: within 0.5 ps passes though over 0.5 %, just past it fails, either side."""
    small = {**BASE, figure: 0.02}
    floor = accuracy.TIME_FLOOR_NS
    for delta, flagged in ((0.98 * floor, False), (-0.98 * floor, False), (1.02 * floor, True),
                           (-1.02 * floor, True)):
        assert bool(accuracy.misses({"p": {**small, figure: 0.02 + delta}}, {"p": small})) == flagged, delta


def test_one_point_off_among_several_is_caught():
    """Three points, one figure of the last just past the gate: exactly that one is named."""
    ref = {n: dict(BASE) for n in ("a", "b", "c")}
    ours = {n: dict(BASE) for n in ref}
    ours["c"]["energy"] = BASE["energy"] * (1 + 1.02 * accuracy.TOLERANCE)
    assert [(m[0], m[1]) for m in accuracy.misses(ours, ref)] == [("c", "energy")]


def test_a_missing_figure_or_point_is_a_miss():
    ref = {"p": dict(BASE)}
    assert accuracy.misses({"p": {k: v for k, v in BASE.items() if k != "delay"}}, ref) == \
        [("p", "delay", None, BASE["delay"])]
    assert len(accuracy.misses({}, ref)) == len(accuracy.FIGURES)


def test_missing_or_garbled_record_is_named(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match=r"table_A_X\.points\.json: no such points record"):
        accuracy.engine(tmp_path, "table_A_X")
    (tmp_path / "table_A_X.points.json").write_text('{"points": [{"point": {"name": 1}}]}')
    with pytest.raises(accuracy.AccuracyError, match=r"table_A_X\.points\.json: unreadable"):
        accuracy.engine(tmp_path, "table_A_X")


# ---- the planted fault: every largest step ten times coarser

def test_coarse_step_copy_fails_the_guard(by_kind, tmp_path):
    """The patch is a deliberate test bug; the copy characterizes the pure-gate cell at typ and its own guard (the
    same points, the same reference step) must name misses."""
    assert PATCH.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ubs", copy / "ubs")
    for folder in ("cells", "spec"):                  # what the copy reads beside its package, as it is
        (copy / folder).symlink_to(ROOT / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    one = by_kind["pure-gate"]
    corner = CORNERS[0]
    script = (f"import json, sys\n"
              f"from ubs import cells\nfrom ubs.char import accuracy, facts\n"
              f"from ubs.char.characterize import characterize\n"
              f"cell = cells.load({one.cell.name!r})\nspec = facts(cell)\n"
              f"characterize({str(one.extracted.resolve())!r}, {corner!r}, {str(tmp_path / 'char')!r}, cell.name, "
              f"spec['outputs'], spec['inputs'], spec['pass_inputs'])\n")
    env = {**os.environ, "PYTHONPATH": str(copy)}
    ran = subprocess.run([sys.executable, "-c", script], cwd=copy, env=env, capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr[-2000:]
    run_dir = tmp_path / "char" / corner
    deck, names = guarded(run_dir)
    assert accuracy.check(run_dir, deck, names, tmp_path / "reference")
