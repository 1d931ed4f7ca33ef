"""Shared fixtures. Every cell in cells/ is rebuilt from source once per session, in parallel, into
build/test/<cell>/ (never into cells/): CI's sampled build (ubs.build --sampled), its Liberty tables made at the
reference slew and the rest taken from the committed views, which test_cells compares with them.

Per-cell tests take the `cell_name` argument (or the `one` fixture): they are parametrized over the cells, so a
new cell gets every check by existing. Options:
  --stage S        the cells of CI stage S only (spec/release.yaml); after the first stage, per-cell tests only
  --cell C         one cell only, per-cell tests only (make bench times a cell's tests so)
  --shared-only    the tests that are not about one cell only (make bench times them so)
  --built-from D   take the cells as already built in D/<cell>/ (make bench: the build it just timed)
"""
import json
import os
from dataclasses import dataclass
from pathlib import Path

import pytest

os.environ["PDK"] = "ihp-sg13g2"          # as the Makefile sets it; tests of a wrong kit pass "nokit"
os.environ.setdefault("TMPDIR", "/tmp")

from ubs import cells, release  # noqa: E402  (after PDK is set)

TEST_BUILD = cells.BUILD / "test"


def pytest_addoption(parser):
    parser.addoption("--stage", default=None, help="test only the cells of this CI stage (spec/release.yaml)")
    parser.addoption("--cell", default=None, help="test only this cell, per-cell tests only")
    parser.addoption("--shared-only", action="store_true", help="only the tests that are not about one cell")
    parser.addoption("--built-from", default=None, help="use the builds in DIR/<cell>/ instead of rebuilding")


def stage_cells(config) -> list:
    stage, one_cell = config.getoption("--stage"), config.getoption("--cell")
    if one_cell:
        cells.load(one_cell)
        return [one_cell]
    return release.cells_in_stage(stage) if stage else cells.names()


def pytest_collection_modifyitems(config, items):
    """Past the first stage, and for one cell, only the per-cell tests run; with --shared-only, only the others."""
    stage = config.getoption("--stage")
    first = next(iter(release.load()["stages"]))
    per_cell = [i for i in items if "cell_name" in getattr(i, "fixturenames", ())]
    if config.getoption("--shared-only"):
        keep = [i for i in items if i not in per_cell]
    elif config.getoption("--cell") or (stage and stage != first):
        keep = per_cell
    else:
        return
    config.hook.pytest_deselected(items=[i for i in items if i not in keep])
    items[:] = keep


def pytest_generate_tests(metafunc):
    """Per-cell tests run over the stage's cells; a module that checks only some kinds of cell names them with
    CELLS_WITH, a test of a cells.Cell (a ratioed cell, a row cell)."""
    if "cell_name" in metafunc.fixturenames:
        keep = getattr(metafunc.module, "CELLS_WITH", None)
        names = [n for n in stage_cells(metafunc.config) if keep is None or keep(cells.load(n))]
        metafunc.parametrize("cell_name", names, scope="session")


@dataclass
class Built:
    cell: cells.Cell
    out: Path               # build/test/<cell>/
    report: dict            # build.build()'s report

    @property
    def gds(self):
        return self.out / f"{self.cell.name}.gds"

    @property
    def extracted(self):
        return self.out / self.report["extracted"]

    def view(self, suffix):
        """A regenerated view: '.lef', '.v', '__typ_1p20V_25C.lib', ..."""
        return self.out / "views" / f"{self.cell.name}{suffix}"


@pytest.fixture(scope="session")
def built(request) -> dict:
    """{cell name: Built} for every cell of the stage, built and signed off in parallel."""
    from ubs import build
    names = stage_cells(request.config)
    root = request.config.getoption("--built-from")
    if root:
        return {n: Built(cells.load(n), Path(root) / n, json.loads((Path(root) / n / "report.json").read_text()))
                for n in names}
    done, failed = build.build_many(names, TEST_BUILD, log=lambda *_: None, sampled=True)
    if failed:
        pytest.fail("; ".join(f"{n} did not build and sign off: {e}" for n, e in failed.items()), pytrace=False)
    return {n: Built(cells.load(n), TEST_BUILD / n, done[n]) for n in names}


@pytest.fixture(scope="session")
def one(built, cell_name) -> Built:
    """The built cell this parametrized test is about."""
    return built[cell_name]
