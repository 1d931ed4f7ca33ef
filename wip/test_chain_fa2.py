"""Tests of ubs_fa_2 parked with it (issue 9): back into tests/test_chain.py when the cell lands (FULL_ADDERS there,
the malformed-entry and chain-entry tests on its carry node CC and its sta_within_pct gate)."""
import pytest

from ubs import cells, files
from ubs.char import chain

WIP = cells.ROOT / "wip"


def fa(name):
    return cells.load(name, WIP)


def test_carry_node_not_found_is_named(tmp_path):
    """Renamed by place and doubled (a second pair of gates from CI and A onto another net): no single candidate."""
    cell = fa("ubs_fa_2")
    text = cell.cdl.read_text().replace(" CC ", " a_1_1# ")
    text = text.replace(".ENDS", "MNX a_2_2# H CI VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                                 "MNY a_2_2# HN A VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS")
    bad = files.write_text(tmp_path / "bad.cdl", text)
    with pytest.raises(chain.ChainError, match="2 nets are joined by channels"):
        chain.carry_node(bad, cell)


