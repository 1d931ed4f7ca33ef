"""A path, timed two ways (ubs.char.path): can our Liberty be trusted in a block?

The bench: a kit sg13g2_inv_2 drives one input of our cell, its output drives a kit sg13g2_inv_1 with 10 fF (every
input has its inv_2, every output its inv_1 and 10 fF; side inputs held at the arc's state). OpenSTA times it with
the kit's Liberty and ours (side pins by set_case_analysis), ngspice with the kit's schematic netlist and our
extracted one (a ramp of the same 20-80 % transition, a fixed 1 ps step, one process per corner for every arc).
For every arc our characterizer made tables under (result.json table_state), at typ and slow, both input edges:
the whole-path delays agree within max(5 %, 3 ps). The gate is tried just inside and just past both limits; a copy
of our Liberty with one delay halved where the path reads the table must fail (only the STA side is rerun).
Apart from the cells: the kit's own sg13g2_xor2_1, copied under another name as if it were ours, shows how
OpenSTA treats when-conditioned timing groups under set_case_analysis.
"""
import concurrent.futures
import copy
import json
import re

import pytest

from ubs import files, kit, spice
from ubs.char import path
from ubs.spec import triple_corners
from ubs.views import libcheck

CORNERS = {"typ": triple_corners()["typ"], "slow": triple_corners()["max"]}


def _result(one, corner):
    return json.loads((one.out / "work" / "char" / corner / "result.json").read_text())


@pytest.fixture(scope="session")
def timed(one, tmp_path_factory) -> dict:
    """{corner: PathResult} at typ and slow, side by side (ubs.jobs shares the cores)."""
    runs = {c: tmp_path_factory.mktemp(f"path_{one.cell.name}_{c}") for c in CORNERS.values()}   # not in threads

    def at(corner):
        return path.time_path(one.cell.name, one.extracted, corner, one.view(f"__{corner}.lib"),
                              path.table_arcs(_result(one, corner)), runs[corner])
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(zip(CORNERS.values(), pool.map(at, CORNERS.values())))


# -- the check -----------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS.values())
def test_sta_agrees_with_spice_on_every_arc(one, timed, corner):
    result = timed[corner]
    print(result.summary())
    lib = one.view(f"__{corner}.lib")
    in_lib = {(pin, out) for pin, out, _, _ in path.liberty_arcs(lib, one.cell.name)}
    timed_arcs = {(r.arc.pin, r.arc.output) for r in result.rows}
    assert timed_arcs == in_lib, f"arcs of {lib} not timed: {in_lib - timed_arcs}"
    assert not result.warnings, result.warnings
    v = kit.corner(corner)["voltage"]
    for r in result.rows:          # the bench itself: each side input stays well inside its logic level (a side
        #                            driver feeding a pass device moves it by tens of mV; it must not near VDD/2)
        assert all(d < 0.3 * v for d in r.spice.extra["side_deviation_v"].values()), r.text()
        assert r.sta.edges == r.spice.edges, r.text()
    if not result.ok:              # a miss is a figure of the release: recorded as measured, and a row of UNMET.md
        assert_recorded_miss(one, timed)


def assert_recorded_miss(one, timed):
    """The cell's figures.yaml holds the worst disagreement over typ and slow as this run measures it, it misses
    spec/release.yaml's target, and UNMET.md (as the generator writes it) has the row with that figure."""
    import yaml
    from ubs import release
    worst = max(abs(t.worst().error_rel) * 100 for t in timed.values())
    recorded = yaml.safe_load(one.cell.folder.joinpath("figures.yaml").read_text())["path_sta_vs_spice_pct"]
    assert recorded == pytest.approx(worst, abs=0.05), (recorded, worst)
    target = release.load()["cells"][one.cell.name]["targets"]["path_sta_vs_spice_pct"]
    assert release.misses(recorded, target)
    row = f"| {one.cell.name} path_sta_vs_spice_pct | {release.target_text(target)} | {recorded} |"
    assert row in release.unmet_text() and row in release.UNMET.read_text(), row


def test_gate_just_inside_and_just_past(timed):
    """Both limits of the gate on both sides, on the figures of this cell: 5 % on a whole path (hundreds of ps),
    3 ps on the shortest segment (tens of ps, where 5 % is under 3 ps)."""
    row = timed[CORNERS["typ"]].worst()
    for factor, ok in ((1.049, True), (1.051, False), (0.951, True), (0.949, False)):
        sta = copy.deepcopy(row.sta)
        sta.delay = row.spice.delay * factor
        assert path.Row(row.arc, row.edge, sta, row.spice).ok == ok, factor
    short = min(r.spice.segments["driver"] for r in timed[CORNERS["typ"]].rows)
    assert 0.05 * short < path.ABS_TOL_NS
    for delta, ok in ((0.0029, True), (0.0031, False), (-0.0029, True), (-0.0031, False)):
        assert path.agrees(short + delta, short) == ok, delta


# -- a doctored Liberty ----------------------------------------------------------------------------------------------
def _group_end(text, k):
    """The index just past the `}` closing the group whose `{` is the first at or after k."""
    depth, k = 0, text.index("{", k)
    while True:
        if text.startswith("/*", k):
            k = text.index("*/", k) + 2
            continue
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return k


def _blocks(text, start, end, kind):
    """(start, end, name) of every `kind (name) { ... }` group inside text[start:end]."""
    return [(start + m.start(), _group_end(text, start + m.start()), m.group(1).strip().strip('"'))
            for m in re.finditer(rf"\b{kind}\s*\(([^)]*)\)\s*\{{", text[start:end])]


def scale_table(text, cell, output, pin, kind, factor, point=None, default_only=False) -> str:
    """Our Liberty text with table `kind` of every timing group pin -> output scaled by factor, at point (i, j)
    or everywhere; default_only: only the groups without a `when`."""
    c0, c1, _ = next(b for b in _blocks(text, 0, len(text), "cell") if b[2] == cell)
    p0, p1, _ = next(b for b in _blocks(text, c0, c1, "pin") if b[2] == output)
    edits = []
    for t0, t1, _ in _blocks(text, p0, p1, "timing"):
        body = text[t0:t1]
        if not re.search(rf'related_pin\s*:\s*"{re.escape(pin)}"', body) or (default_only and "when" in body):
            continue
        for k0, k1, _ in _blocks(text, t0, t1, kind):
            m = re.search(r"values\s*\((.*?)\);", text[k0:k1], re.S)
            rows = re.findall(r'"([^"]*)"', m.group(1))
            table = [[float(x) for x in r.split(",")] for r in rows]
            for i, row in enumerate(table):
                for j in range(len(row)):
                    if point is None or (i, j) == tuple(point):
                        row[j] *= factor
            new = ", \\\n".join('"' + ", ".join(f"{x:.6g}" for x in row) + '"' for row in table)
            edits.append((k0 + m.start(1), k0 + m.end(1), f" \\\n{new} \\\n"))
    assert edits, f"no {kind} table of {pin} -> {output} in {cell}"
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    return text


@pytest.mark.parametrize("corner", CORNERS.values())
def test_liberty_with_one_delay_halved_fails(one, timed, corner, tmp_path):
    """Halve the table point the path reads most (the point nearest where STA looks our arc up): the STA side,
    rerun on that copy, no longer agrees with the same SPICE figures. The Liberty's own reference point (the
    middle of the tables) is not read by this path, so halving it there changes nothing."""
    result = timed[corner]
    row = result.rows[0]
    lib = one.view(f"__{corner}.lib")
    kind = f"cell_{row.sta.edges['o']}"
    index_1, index_2, table = path.our_table(lib, one.cell.name, row.arc.output, row.arc.pin, kind)
    point, bracket = path.table_point(index_1, index_2, row.sta.extra["dut_in_slew"], row.sta.extra["dut_load"])
    arcs = result.arcs()
    bad = tmp_path / "halved.lib"
    files.write_text(bad, scale_table(lib.read_text(), one.cell.name, row.arc.output, row.arc.pin, kind, 0.5, point))
    assert path.our_table(bad, one.cell.name, row.arc.output, row.arc.pin, kind)[2][point[0]][point[1]] == \
        pytest.approx(table[point[0]][point[1]] / 2, rel=1e-5)
    sta, _, _ = path.sta_paths(one.cell.name, corner, bad, arcs, tmp_path, name="sta_halved")
    halved = path.restamp(result, sta)
    assert not halved.rows[0].ok, halved.rows[0].text()
    assert halved.rows[0].sta.segments["cell"] < 0.9 * row.sta.segments["cell"]
    middle = (len(index_1) // 2, len(index_2) // 2)
    if middle not in bracket:
        unread = tmp_path / "middle.lib"
        files.write_text(unread, scale_table(lib.read_text(), one.cell.name, row.arc.output, row.arc.pin, kind, 0.5,
                                             middle))
        sta, _, _ = path.sta_paths(one.cell.name, corner, unread, arcs, tmp_path, name="sta_middle")
        assert path.restamp(result, sta).rows[0].sta.delay == pytest.approx(row.sta.delay, abs=1e-6)


# -- bad input -------------------------------------------------------------------------------------------------------
def test_bad_input_is_named(one, tmp_path, monkeypatch):
    corner = CORNERS["typ"]
    lib = one.view(f"__{corner}.lib")
    arcs = path.table_arcs(_result(one, corner))[:1]
    a = arcs[0]
    with pytest.raises(path.PathError, match=r"nothere\.spice.*does not exist"):
        path.time_path(one.cell.name, tmp_path / "nothere.spice", corner, lib, arcs, tmp_path)
    with pytest.raises(path.PathError, match=r"nothere\.lib does not exist"):
        path.time_path(one.cell.name, one.extracted, corner, tmp_path / "nothere.lib", arcs, tmp_path)
    with pytest.raises(path.PathError, match=r"unknown input pin NOPE"):
        path.time_path(one.cell.name, one.extracted, corner, lib, [path.Arc("NOPE", a.output, a.side)], tmp_path)
    with pytest.raises(path.PathError, match=r"unknown output pin NOPE"):
        path.time_path(one.cell.name, one.extracted, corner, lib, [path.Arc(a.pin, "NOPE", a.side)], tmp_path)
    with pytest.raises(path.PathError, match=r"side state must give every other input"):
        path.time_path(one.cell.name, one.extracted, corner, lib, [path.Arc(a.pin, a.output, {})], tmp_path)
    other = tmp_path / "other.spice"
    files.write_text(other, ".subckt something_else A Y VDD VSS\n.ends\n")
    with pytest.raises(path.PathError, match=rf"other\.spice.*no \.subckt {one.cell.name}"):
        path.spice_paths(one.cell.name, other, corner, arcs, tmp_path, [a.pin, *a.side], [a.output])
    inputs = list(one.cell.inputs)
    dead = [path.Arc(pin, out, side) for out, fn in one.cell.outputs.items() for pin in inputs
            for side in ({p: (k >> n) & 1 for n, p in enumerate(q for q in inputs if q != pin)}
                         for k in range(2 ** (len(inputs) - 1)))
            if side not in libcheck.sensitizing_states(fn, inputs, pin)]
    for arc in dead[:1]:           # a side state that does not switch the path (an XOR has none)
        with pytest.raises(path.PathError, match=r"OpenSTA found no path"):
            path.time_path(one.cell.name, one.extracted, corner, lib, [arc], tmp_path)
        with pytest.raises(path.PathError, match=r"the path must switch"):
            path.spice_paths(one.cell.name, one.extracted, corner, [arc], tmp_path, inputs, list(one.cell.outputs),
                             window=0.5e-9)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(path.PathError, match="OpenSTA .sta. is not on PATH"):
        path.sta_paths(one.cell.name, corner, lib, arcs, tmp_path)
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        path.time_path(one.cell.name, one.extracted, corner, lib, arcs, tmp_path)


# -- when-conditioned timing groups (the kit's xor2_1 posing as ours) ---------------------------------------------
KIT_XOR = "sg13g2_xor2_1"
AS_OURS = "ubs_kitxor2_1"
XOR_ARCS = [path.Arc("A", "X", {"B": 0}), path.Arc("A", "X", {"B": 1}),
            path.Arc("B", "X", {"A": 0}), path.Arc("B", "X", {"A": 1})]


@pytest.fixture(scope="module")
def kit_xor(tmp_path_factory):
    """The kit's sg13g2_xor2_1 (Liberty: per related pin a when "!B" positive_unate group, a when "B" negative_unate
    group and a default non_unate one) renamed, with its schematic netlist, timed both ways at typ."""
    corner = CORNERS["typ"]
    run = tmp_path_factory.mktemp("path_kit_xor")
    text = kit.liberty(corner).read_text()
    head = text[:text.index("  cell (")]
    head = re.sub(r"library \([^)]*\)", "library (kit_as_ours)", head, count=1)
    c0 = text.index(f"cell ({KIT_XOR})")
    c1 = _group_end(text, c0)
    lib = run / "kit_as_ours.lib"
    files.write_text(lib, head + "  " + text[c0:c1].replace(KIT_XOR, AS_OURS) + "\n}\n")
    netlist = kit.path(*kit.STDCELL, "spice", "sg13g2_stdcell.spice").read_text()
    sub = re.search(rf"^\.subckt {KIT_XOR} .*?^\.ends", netlist, re.S | re.M | re.I).group(0)
    spice_file = run / "kit_as_ours.spice"
    files.write_text(spice_file, sub.replace(KIT_XOR, AS_OURS) + "\n")
    return lib, spice_file, path.time_path(AS_OURS, spice_file, corner, lib, XOR_ARCS, run)


def test_when_groups_set_the_delay_under_case_analysis(kit_xor):
    """Under set_case_analysis OpenSTA disables the groups whose `when` is false; the group whose `when` is true
    sets the delay, and STA agrees with SPICE on the kit's own cell (a check of the bench itself)."""
    _, _, result = kit_xor
    print(result.summary())
    for r in result.rows:
        cond = "&".join(p if v else f"!{p}" for p, v in r.arc.side.items())
        names = [g for g, _ in r.sta.extra["groups"]]
        assert cond in names and {"default", cond} >= set(names), (r.arc.tag(), names)
        assert cond in r.sta.extra["used_group"].split("+"), r.text()
    assert result.ok, result.summary()


def test_a_larger_default_group_does_not_mask_the_conditioned_one(kit_xor, tmp_path):
    """With the default groups' delays tripled (far above every conditioned group), OpenSTA under case analysis
    still reports exactly the conditioned group's delays: the default group is left out once a `when` is true,
    although report_edges lists it as enabled. STA side rerun only."""
    lib, _, result = kit_xor
    text = lib.read_text()
    for pin in ("A", "B"):
        for kind in ("cell_rise", "cell_fall"):
            text = scale_table(text, AS_OURS, "X", pin, kind, 3.0, default_only=True)
    bad = tmp_path / "default_x3.lib"
    files.write_text(bad, text)
    sta = path.sta_paths(AS_OURS, CORNERS["typ"], bad, XOR_ARCS, tmp_path, name="sta_default_x3")[0]
    tripled = path.restamp(result, sta)
    for before, after in zip(result.rows, tripled.rows):
        listed = dict(after.sta.extra["groups"])
        assert listed["default"] > 1.5 * after.sta.segments["cell"], after.text()     # listed, enabled, larger
        assert after.sta.delay == pytest.approx(before.sta.delay, abs=2e-6), after.text()
        assert after.sta.extra["used_group"] != "default", after.text()
    assert tripled.ok, tripled.summary()
