"""To go back into tests/test_booth.py with ubs_mberec_1 (uses its ROWS, booth, cells, libcheck)."""


def test_recoder_cell_computes_the_model():
    """ubs_mberec_1's Liberty functions (cell.yaml) give the model's select lines in every row of Table 1."""
    cell = cells.load("ubs_mberec_1")
    for row in ROWS.splitlines():
        y2i1, y2i, y2im1, _, *want = map(int, row.split())
        state = {"Y2I1": y2i1, "Y2I": y2i, "Y2IM1": y2im1}
        got = {o: libcheck.function_value(f, state) for o, f in cell.outputs.items()}
        assert got == booth.recode(y2i1, y2i, y2im1) == dict(zip(("NEG", "X1", "X2P", "ZP"), want)), row
