"""Shared fixtures: the cell is built from source once per session, into build/test/ (never cells/)."""
import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"          # as the Makefile sets it; tests of other kits set their own
os.environ.setdefault("TMPDIR", "/tmp")

from ubs import cells  # noqa: E402  (after PDK is set)

TEST_BUILD = cells.BUILD / "test"


@pytest.fixture(scope="session")
def mbedec():
    """ubs_mbedec_1 rebuilt from its recipe and signed off; returns (cell, out_dir, report)."""
    from ubs import build
    cell = cells.load("ubs_mbedec_1")
    out = TEST_BUILD / cell.name
    report = build.build(cell.name, out, log=lambda *_: None)
    return cell, out, report
