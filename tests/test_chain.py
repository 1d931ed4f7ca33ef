"""The checks a chaining cell needs (ubs.char.chain): on the hand-written CDLs of the full adders, and per built
chaining cell (cell.yaml `chain`) on the extracted netlist the session's build measured (ubs.build runs it).

Four cells in ripple at typ: the 67 vectors (64 pseudo-random, then the full carry propagation) settle to the sum
a + b + ci within 5 % of the rails on both cells, and the carry is timed; a copy with the carry node cut fails; the
model is really compared (a model with the sum or a carry inverted fails on the same waveforms); the carry glitch
where the carry must hold is stated. Without ngspice: the vectors and the model, the walk of the glitch bench, the
carry node found and cut in a netlist shaped like an extraction, the `chain` entry of cell.yaml, the OpenSTA
bench's text and the datasheet section.
"""
import concurrent.futures
import json
import re

import pytest
import yaml

from ubs import cells, files, spec
from ubs.char import chain, characterize
from ubs.char import netlist as netlist_mod
from ubs.views import datasheet

CELLS_WITH = lambda cell: bool(cell.chain)       # noqa: E731  (the per-cell tests: chaining cells)
FULL_ADDERS = ("ubs_fa_1", "ubs_fa_2")
TYP = spec.triple_corners()["typ"]


def fa(name) -> cells.Cell:
    return cells.load(name)


# ---------------------------------------------------------------- the runs (one module fixture, side by side)

@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict:
    """{(cell, 'cdl' | 'cut'): (run folder, measure() at typ)}: the chain and the glitch on each CDL, the chain alone
    on each copy with the carry node cut. ubs.jobs shares the cores."""
    root = tmp_path_factory.mktemp("chain")

    def one(name, kind):
        cell = fa(name)
        net = cell.cdl if kind == "cdl" else chain.cut_carry(cell.cdl, cell, root / f"{name}_cut.cdl")
        return root / f"{name}_{kind}", chain.measure(net, cell, root / f"{name}_{kind}", corners=[TYP],
                                                      glitches=kind == "cdl")
    keys = [(n, k) for n in FULL_ADDERS for k in ("cdl", "cut")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(keys)) as pool:
        return dict(zip(keys, pool.map(lambda key: one(*key), keys)))


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_chain_settles_to_the_sum_at_typ(runs, name):
    _, got = runs[(name, "cdl")]
    fig = got["corners"][TYP]
    assert fig["passes"] and got["chain_passes"], fig["misses"]
    assert fig["vectors"] == chain.VECTORS + 3 == got["vectors"]
    assert fig["worst_level_error_frac"] < chain.LEVEL and fig["drift_frac"] <= chain.DRIFT
    for edge in ("rise", "fall"):                # the carry ripples: each stage's carry later than the one before
        arrivals = fig["carry_arrivals_ns"][edge]
        assert all(0 < a < b for a, b in zip(arrivals, arrivals[1:])), arrivals
        assert fig["delay_ns"][edge] == arrivals[-1]
        assert all(s and s > 0 for s in fig["carry_slews_ns"][edge])
    assert fig["slowest_carry_edge_ns"] == max(s for e in ("rise", "fall") for s in fig["carry_slews_ns"][e])
    assert re.fullmatch(r"CO[1-4] (rise|fall)", fig["slowest_carry_edge_at"])
    assert json.loads(json.dumps(got)) == got and yaml.safe_load(yaml.safe_dump(got)) == got   # plain figures


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_carry_node_cut_fails_the_chain(runs, name):
    _, got = runs[(name, "cut")]
    fig = got["corners"][TYP]
    assert not got["passes"] and not fig["passes"] and fig["miss_count"] > 0
    assert fig["slowest_carry_edge_ns"] is None and "never switched" in fig["slowest_carry_edge_at"]
    assert fig["misses"][0]["why"].startswith("the propagating carry did not switch"), fig["misses"]
    assert fig["vectors"] == 0              # the chain failed on its carry: the vectors were not run


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_a_damaged_model_is_caught(runs, name):
    """The same waveforms judged against a model with the sum inverted, or one carry inverted, must miss."""
    run_dir, got = runs[(name, "cdl")]
    cell = fa(name)
    where = run_dir / TYP / "chain"
    assert chain.judge_run(where, cell, TYP)["miss_count"] == 0

    def sum_inverted(a, b, ci, stages):
        m = chain.model(a, b, ci, stages)
        return dict(m, sum=[1 - x for x in m["sum"]])

    def last_carry_inverted(a, b, ci, stages):
        m = chain.model(a, b, ci, stages)
        return dict(m, carry=m["carry"][:-1] + [1 - m["carry"][-1]])
    for damaged, output in ((sum_inverted, "S"), (last_carry_inverted, "CO4")):
        bad = chain.judge_run(where, cell, TYP, damaged)
        assert bad["miss_count"] >= got["vectors"], bad["miss_count"]
        assert all(m["why"] == "wrong" and m["output"].startswith(output) for m in bad["misses"])


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_glitch_of_the_carry_is_stated(runs, name):
    """No cell.yaml limit: the carry glitch is a figure (spec/release.yaml targets ubs_fa_2's; a miss is a row of
    UNMET.md), measured on every change that keeps the carry."""
    _, got = runs[(name, "cdl")]
    g = got["glitch"][TYP]
    assert g["glitch_max"] is None and g["passes"] and len(g["peaks"]) == 12 and not g["misses"]
    assert g["worst_frac"] == max(g["peaks"].values()) and 0 <= g["worst_frac"] < 1.5


def test_datasheet_section_states_every_corner(runs):
    _, got = runs[("ubs_fa_2", "cdl")]
    title, lines = datasheet.chain_section(got)
    text = "\n".join(lines)
    assert title == "Chained in ripple" and TYP in text and "CI0 -> CO4" in text
    assert f"{got['corners'][TYP]['delay_ns']['rise']:.3f}" in text
    assert f"{got['glitch'][TYP]['worst_frac'] * 100:.1f} %" in text


# ---------------------------------------------------------------- vectors, model, walk: no simulation

def test_vectors_are_fixed_and_end_with_the_carry_propagation():
    vecs = chain.vectors(4)
    assert vecs == chain.vectors(4) and vecs != chain.vectors(4, seed=chain.SEED + 1)
    assert len(vecs) == chain.VECTORS + 3
    assert all(0 <= a < 16 and 0 <= b < 16 and ci in (0, 1) for a, b, ci in vecs)
    a, b = chain.propagating(4)
    assert a ^ b == 0b1111 and vecs[-3:] == [(a, b, 0), (a, b, 1), (a, b, 0)]
    assert chain.model(a, b, 1, 4)["carry"] == [1, 1, 1, 1] and chain.model(a, b, 0, 4)["carry"] == [0, 0, 0, 0]


def test_random_vectors_reach_every_input_state_of_every_stage():
    """Each stage sees all eight (A, B, CI) states over the pseudo-random part (its CI from the model's carries)."""
    for k in range(4):
        seen = set()
        for a, b, ci in chain.vectors(4)[:chain.VECTORS]:
            carry_in = ci if k == 0 else chain.model(a, b, ci, 4)["carry"][k - 1]
            seen.add(((a >> k) & 1, (b >> k) & 1, carry_in))
        assert len(seen) == 8, (k, sorted(seen))


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_model_is_the_sum_and_each_stage_the_cells_function(name):
    cell = fa(name)
    for a in range(16):
        for b in range(16):
            for ci in (0, 1):
                m = chain.model(a, b, ci, 4)
                assert sum(bit << k for k, bit in enumerate(m["sum"])) + (m["carry"][-1] << 4) == a + b + ci
                for k in range(4):
                    carry_in = ci if k == 0 else m["carry"][k - 1]
                    state = {"A": (a >> k) & 1, "B": (b >> k) & 1, "CI": carry_in}
                    assert m["sum"][k] == characterize.logic_value(cell.outputs["S"], state)
                    assert m["carry"][k] == characterize.logic_value(cell.outputs["CO"], state)


def test_holding_walk_takes_each_change_that_keeps_the_carry_once():
    cell = fa("ubs_fa_2")
    walk = chain.holding_walk(cell)
    steps = [(x, y) for x, y in zip(walk, walk[1:]) if bin(x ^ y).count("1") == 1]
    maj = lambda s: int(bin(s).count("1") >= 2)
    wanted = {(s, s ^ (1 << i)) for s in range(8) for i in range(3) if maj(s) == maj(s ^ (1 << i))}
    assert len(wanted) == 12 and sorted(steps) == sorted(wanted)
    assert len(walk) - 1 == len(steps) + 1           # and one jump from 000 to 111


# ---------------------------------------------------------------- the carry node and its cut, on netlist text

def extracted_like(cell, out):
    """The CDL rewritten as Magic writes an extraction: X0.. devices with geometry (long lines continued with '+'),
    drain and source swapped on every other one, each transmission gate device split in two fingers, every internal
    net renamed by place (a_<k>_<k>#: the carry node is no longer called by its cell.yaml name), parasitic
    capacitors, one of them on the carry node."""
    sub = netlist_mod.load_cell(cell.cdl, cell.name)
    ports = set(sub["ports"])
    body = [l.split() for l in sub["text"].splitlines()[1:-1]]
    nets = sorted({n for f in body for n in f[1:5] if n not in ports})
    place = {n: f"a_{100 + 7 * k}_{40 + 3 * k}#" for k, n in enumerate(nets)}
    carry = place.get(cell.chain["carry_node"], cell.chain["carry_node"])
    lines, k = [f"* extracted-like copy of {cell.cdl}", f".subckt {cell.name} {' '.join(sub['ports'])}"], 0
    for f in body:
        d, g, s, b, model = (place.get(x, x) for x in f[1:6])
        w = float(next(p for p in f if p.lower().startswith("w="))[2:].rstrip("u"))
        tg = carry in (d, s)
        for width in ([w / 2, w / 2] if tg else [w]):
            ds = (s, d) if k % 2 else (d, s)
            lines += [f"X{k} {ds[0]} {g} {ds[1]} {b} {model}",
                      f"+ w={width:.4f}u l=0.13u ad=0.2p as=0.2p pd=1.6u ps=1.6u"]
            k += 1
    lines += [f"C0 {carry} VSS 0.41f", f"C1 {place.get('H', 'H')} {carry} 0.12f", ".ends"]
    return files.write_text(out, "\n".join(lines) + "\n"), carry


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_carry_node_is_named_in_the_cdl(name):
    cell = fa(name)
    assert chain.carry_node(cell.cdl, cell) == cell.chain["carry_node"]


@pytest.mark.parametrize("name", FULL_ADDERS)
def test_carry_node_found_and_cut_in_an_extracted_netlist(name, tmp_path):
    cell = fa(name)
    ext, carry = extracted_like(cell, tmp_path / "ext.spice")
    assert chain.carry_node(ext, cell) == carry
    cut = chain.cut_carry(ext, cell, tmp_path / "cut.spice")
    before = netlist_mod.load_cell(ext, cell.name)
    after = netlist_mod.load_cell(cut, cell.name)
    assert after["ports"] == before["ports"] == list(cell.ports)
    moved = [l.split() for l in after["text"].splitlines() if f"{carry}_cut" in l.split()]
    assert len(moved) == 8                                 # four transmission gate devices, two fingers each
    assert all(f[2] != f"{carry}_cut" for f in moved)      # a channel end moved, never a gate
    stays = [l for l in after["text"].splitlines() if carry in l.split()]
    buffered = cell.chain["carry_node"] != cell.chain["carry_out"]
    assert any(l.startswith("C0 ") for l in stays)         # the parasitic stays on the node
    assert buffered == any(l.split()[0].startswith("X") for l in stays)   # the buffer's gates stay (ubs_fa_2)
    kept = lambda t: sorted(l for l in t.splitlines() if f"{carry}_cut" not in l and carry not in l.split())
    assert kept(after["text"]) == kept(before["text"])     # nothing else changed


def test_carry_node_not_found_is_named(tmp_path):
    """Renamed by place and doubled (a second pair of gates from CI and A onto another net): no single candidate."""
    cell = fa("ubs_fa_2")
    text = cell.cdl.read_text().replace(" CC ", " a_1_1# ")
    text = text.replace(".ENDS", "MNX a_2_2# H CI VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                                 "MNY a_2_2# HN A VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS")
    bad = files.write_text(tmp_path / "bad.cdl", text)
    with pytest.raises(chain.ChainError, match="2 nets are joined by channels"):
        chain.carry_node(bad, cell)


# ---------------------------------------------------------------- cell.yaml, inputs, the OpenSTA bench

def test_chain_entry_of_both_full_adders():
    for name in FULL_ADDERS:
        c = fa(name).chain
        assert (c["carry_in"], c["carry_out"], c["stages"]) == ("CI", "CO", 4)
    assert fa("ubs_fa_1").chain["carry_node"] == "CO" and "glitch_max" not in fa("ubs_fa_1").chain
    assert fa("ubs_fa_2").chain["carry_node"] == "CC" and fa("ubs_fa_2").chain["sta_within_pct"] == 10


@pytest.mark.parametrize("change", [{"carry_in": "X"}, {"carry_out": "A"}, {"stages": 1}, {"stages": "4"},
                                    {"glitch_max": -0.1}, {"colour": "red"}, {"carry_node": None}])
def test_malformed_chain_entry_is_refused(tmp_path, change):
    data = yaml.safe_load((fa("ubs_fa_2").folder / "cell.yaml").read_text())
    data["chain"].update(change)
    if change.get("carry_node", 0) is None:
        del data["chain"]["carry_node"]
    files.write_text(tmp_path / "ubs_fa_2" / "cell.yaml", yaml.safe_dump(data))
    with pytest.raises(ValueError, match="malformed chain entry"):
        cells.load("ubs_fa_2", tmp_path)


def test_cell_without_a_chain_entry_is_refused():
    plain = next(c for c in map(cells.load, cells.names()) if not c.chain)
    assert not plain.chain
    with pytest.raises(chain.ChainError, match="no `chain` entry"):
        chain.measure(plain.cdl, plain, "/nonexistent")


def test_missing_netlist_and_subckt_are_named(tmp_path):
    cell = fa("ubs_fa_2")
    with pytest.raises(chain.ChainError, match="no such netlist"):
        chain.measure(tmp_path / "none.cdl", cell, tmp_path)
    with pytest.raises(chain.ChainError, match="ubs_fa_2"):
        chain.measure(fa("ubs_fa_1").cdl, cell, tmp_path)


def test_sta_bench_is_the_spice_chain():
    """The Verilog chain has the drivers, cells and loads of the ngspice deck, the operands held propagating."""
    cell = fa("ubs_fa_2")
    v = chain.chain_verilog(cell)
    assert len(re.findall(r"^\s+sg13g2_inv_1 u_drv_", v, re.M)) == 9
    assert len(re.findall(r"^\s+sg13g2_inv_1 u_load_", v, re.M)) == 5
    for k in range(4):
        assert f"ubs_fa_2 u_s{k} (.A(a{k}), .B(b{k}), .CI(c{k}), .S(s{k}), .CO(c{k + 1}));" in v
    tcl = chain.sta_script(cell, "kit.lib", "ours.lib", "chain.v")
    a, b = chain.propagating(4)
    for k in range(4):
        assert f"set_case_analysis {(a >> k) & 1} [get_pins u_s{k}/A]" in tcl
        assert f"set_case_analysis {(b >> k) & 1} [get_pins u_s{k}/B]" in tcl
    assert "-fall_from [get_ports in_c0]" in tcl and "-rise_from [get_ports in_c0]" in tcl
    assert f"set_input_transition {0.6 * chain.RAMP_NS:g}" in tcl


# ---------------------------------------------------------------- per catalogue cell, as the session built it

@pytest.fixture(scope="session")
def chained(one) -> dict:
    """The build's chain.measure() of the extracted netlist at every characterized corner (the build fails on a
    miss of the vectors or of a chain.sta_within_pct gate)."""
    return one.report["chain"]["measured"]


def test_built_chain_settles_to_the_sum_at_every_corner(chained):
    assert chained["chain_passes"] and set(chained["corners"]) == set(spec.characterized())
    for corner, fig in chained["corners"].items():
        assert fig["passes"] and fig["vectors"] == chain.VECTORS + 3, (corner, fig["misses"])
        assert fig["worst_level_error_frac"] < chain.LEVEL
        for edge in ("rise", "fall"):
            arrivals = fig["carry_arrivals_ns"][edge]
            assert all(0 < a < b for a, b in zip(arrivals, arrivals[1:])) and fig["delay_ns"][edge] == arrivals[-1]


def test_carry_cut_fails_chain(one, tmp_path):
    """The planted fault of the brief in a copy of the extracted netlist (its layout copy: test_cells' inner cut)."""
    cut = chain.cut_carry(one.extracted, one.cell, tmp_path / "cut.spice")
    got = chain.measure(cut, one.cell, tmp_path / "run", corners=[TYP], glitches=False)
    fig = got["corners"][TYP]
    assert not got["passes"] and not fig["passes"] and fig["vectors"] == 0
    assert fig["misses"][0]["why"].startswith("the propagating carry did not switch"), fig["misses"]


def test_built_chain_figures_recorded_and_stated(one, chained):
    """The chain timed two ways (typ and slow, both edges) and the carry glitch: in figures.yaml (spec/release.yaml
    targets them; a miss is a row of UNMET.md) and in the datasheet."""
    timed = one.report["chain"]["timed"]
    assert set(timed["corners"]) == {spec.triple_corners()["typ"], spec.triple_corners()["max"]}
    figures = yaml.safe_load((one.out / "views" / "figures.yaml").read_text())
    assert figures["chain_sta_vs_spice_pct"] == round(abs(timed["worst_error_pct"]), 2)
    assert figures["carry_glitch_pct"] == round(max(g["worst_frac"] for g in chained["glitch"].values()) * 100, 1)
    sheet = one.view(".md").read_text()
    assert "## Chained in ripple" in sheet
    for corner, fig in chained["corners"].items():
        assert f"| {corner} | {fig['vectors']}, all right |" in sheet and f"{fig['delay_ns']['rise']:.3f}" in sheet
