"""The radix-4 recoding model (ubs.booth): Table 1 row by row, the decoder's function as the cell's, every signed
8-bit product, the committed report; a model with a fault in it must fail the same checks."""
import itertools

import pytest
import yaml

from ubs import booth, cells
from ubs.views import libcheck

# Table 1 of Chow & Wey, typed here from the paper: Y2I1 Y2I Y2IM1 | digit | NEG X1 X2P ZP
ROWS = """0 0 0 0 0 0 1 1
0 0 1 1 0 1 0 1
0 1 0 1 0 1 0 0
0 1 1 2 0 0 1 0
1 0 0 -2 1 0 1 0
1 0 1 -1 1 1 0 0
1 1 0 -1 1 1 0 1
1 1 1 0 1 0 1 1"""


@pytest.mark.parametrize("row", ROWS.splitlines())
def test_recoder_follows_table_1(row):
    y2i1, y2i, y2im1, d, neg, x1, x2p, zp = map(int, row.split())
    sel = booth.recode(y2i1, y2i, y2im1)
    assert sel == {"NEG": neg, "X1": x1, "X2P": x2p, "ZP": zp}
    assert booth.digit(sel) == d == -2 * y2i1 + y2i + y2im1


def test_decoder_model_is_the_cells_function():
    cell = cells.load("ubs_mbedec_1")
    (out, function), = cell.outputs.items()
    for bits in itertools.product((0, 1), repeat=5):
        state = dict(zip(("X1", "X2P", "ZP", "A", "B"), bits))
        xj, xj1 = 1 - (state["A"] ^ 0), 1 - (state["B"] ^ 0)      # with NEG = 0, A and B are the bits inverted
        sel = {"NEG": 0, "X1": state["X1"], "X2P": state["X2P"], "ZP": state["ZP"]}
        assert booth.decode(sel, xj, xj1) == libcheck.function_value(function, state), state


def test_every_signed_8_bit_product():
    result = booth.check()
    assert result["met"] and result["pairs"] == 65536 and result["wrong"] == 0, result


def test_committed_report_is_the_check():
    committed = yaml.safe_load(booth.REPORT.read_text())
    assert committed == booth.check()


@pytest.mark.parametrize("fault", ["+1 on every negative digit", "Y2I1 and Y2IM1 swapped", "X2P = X1"])
def test_a_faulty_model_fails(monkeypatch, fault):
    recode, product = booth.recode, booth.product
    if fault == "+1 on every negative digit":
        def faulty(x, y, n=8):
            return product(x, y, n) + sum((s["NEG"] & s["X2P"] & s["ZP"]) << (2 * i) for i, s in enumerate(booth.digits(y, n)))
        monkeypatch.setattr(booth, "product", faulty)
    elif fault == "Y2I1 and Y2IM1 swapped":
        monkeypatch.setattr(booth, "recode", lambda a, b, c: recode(c, b, a))
    else:
        monkeypatch.setattr(booth, "recode", lambda a, b, c: {**recode(a, b, c), "X2P": recode(a, b, c)["X1"]})
    result = booth.check()
    assert not result["met"] and (result["wrong"] or result["table1_rows_differing"])

