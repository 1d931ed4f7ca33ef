"""The generated SDC and flow settings carry exactly the spec's values; the spec's corners agree with the kit."""
import os
import re
import subprocess

import pytest

from ubs import kit
from ubs.block import constraints
from ubs.spec import triple_corners
from ubs.views import library

SPEC = constraints.load_spec()
BLOCK = SPEC["block"]


def _command(sdc, name):
    """The single line starting with `name` in the SDC, as words."""
    lines = [line.split() for line in sdc.splitlines() if line.startswith(name + " ")]
    assert len(lines) == 1, (name, lines)
    return lines[0]


def _flag(words, flag):
    return float(words[words.index(flag) + 1])


def test_sdc_values():
    sdc = constraints.sdc_text()
    port = BLOCK["clock"]["port"]
    clock = _command(sdc, "create_clock")
    assert _flag(clock, "-period") == BLOCK["clock"]["period_ns"]
    assert clock[clock.index("-name") + 1] == port and f"{port}]" in clock[-1]
    assert float(_command(sdc, "set_clock_uncertainty")[1]) == BLOCK["clock"]["uncertainty_ns"]
    inputs, outputs = _command(sdc, "set_input_delay"), _command(sdc, "set_output_delay")
    assert float(inputs[1]) == BLOCK["input_delay_ns"] and "-no_clocks]" in inputs
    assert float(outputs[1]) == BLOCK["output_delay_ns"] and "[all_outputs]" in outputs
    assert inputs[inputs.index("-clock") + 1] == port == outputs[outputs.index("-clock") + 1]
    limits = BLOCK["limits"]
    assert float(_command(sdc, "set_max_transition")[1]) == limits["max_transition_ns"]
    assert float(_command(sdc, "set_max_capacitance")[1]) == limits["max_capacitance_pf"]
    assert float(_command(sdc, "set_max_fanout")[1]) == limits["max_fanout"]
    derates = {w[1]: float(w[2]) for w in (l.split() for l in sdc.splitlines()) if w and w[0] == "set_timing_derate"}
    assert derates == {"-early": BLOCK["derate"]["early"], "-late": BLOCK["derate"]["late"]}


def test_units_are_the_kit_liberty_units():
    head = kit.liberty("typ_1p20V_25C").read_text()[:6000]
    assert re.search(r'time_unit\s*:\s*"1ns"', head)
    assert re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", head, re.I)


def test_spec_corners_match_kit_liberty():
    for name, entry in SPEC["corners"].items():
        corner = kit.corner(name)
        assert corner["voltage"] == pytest.approx(entry["voltage"])
        assert corner["temperature"] == pytest.approx(entry["temperature"])
        assert corner["mos_section"] == entry["process"]


def test_spec_pairs_each_corner_with_its_rc():
    """typ with nominal RC, slow with max, fast with min."""
    assert {kit.process(name): entry["rc"] for name, entry in SPEC["corners"].items()} == \
        {"typ": "nom", "slow": "max", "fast": "min"}


@pytest.mark.parametrize("characterized", [SPEC["characterized"], list(SPEC["corners"])], ids=["spec", "every_corner"])
def test_corner_liberty_pairs_and_rc(characterized):
    """Each characterized corner (and, so the fast pair is covered whatever is characterized, every corner) gets
    the kit's Liberty, ours, and the kit's OpenRCX rules its RC names."""
    spec = {**SPEC, "characterized": characterized}
    ours = {c: f"/ours/{c}.lib" for c in characterized}
    table = constraints.corners(ours, spec)
    assert list(table) == characterized
    for name, entry in table.items():
        assert entry["liberty"] == [str(kit.liberty(name)), ours[name]]
        assert entry["rcx"] == str(kit.openrcx_rules(SPEC["corners"][name]["rc"]))
        assert (entry["voltage"], entry["temperature"]) == (SPEC["corners"][name]["voltage"],
                                                            SPEC["corners"][name]["temperature"])


KINDS = ("TYP", "SLOW", "FAST")
NAMES = ["RCX_RULES", "PWR_NETS_VOLTAGES", "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "DONT_USE_CELLS", "PRE_FLOORPLAN_TCL",
         *(f"{k}_LIB_FILES" for k in KINDS), *(f"ADDITIONAL_{k}_LIBS" for k in KINDS)]


def _flow_values(tmp_path, gds=None) -> dict:
    """{variable: words} as ORFS reads them: the generated config.mk (which includes lib/orfs.mk), then the
    platform's config.mk, read by make from another folder."""
    text = constraints.config_mk_text(constraints.flow_settings("demo", "/d.v", "/d.sdc", gds))
    (tmp_path / "config.mk").write_text(text)
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", kit.KIT_NAME)
    probe = (f"include {tmp_path}/config.mk\nPLATFORM_DIR = {platform}\ninclude {platform}/config.mk\n"
             + "".join(f"$(info {n}=$({n}))\n" for n in NAMES) + "all: ;@:\n")
    (tmp_path / "probe.mk").write_text(probe)
    out = subprocess.run(["make", "-s", "-f", str(tmp_path / "probe.mk")], capture_output=True, text=True,
                         env=kit.env(), check=True, cwd=tmp_path).stdout
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^(\w+)=(.*)$", out, re.M)}


def test_config_includes_the_library_fragment(tmp_path):
    """config.mk sets none of the library's variables itself: it includes lib/orfs.mk."""
    text = constraints.config_mk_text(constraints.flow_settings("demo", "/d.v", "/d.sdc", "/c.gds"))
    assert text.splitlines()[-1] == f"include {library.ORFS_MK}"
    assert not re.search(r"^(?:override )?export (ADDITIONAL_\w+|DONT_USE_CELLS|PRE_FLOORPLAN_TCL) ", text, re.M)


def test_config_and_fragment_through_the_platform(tmp_path):
    """Each characterized corner: the kit's own Liberty and our merged one; our LEF, the GDS given, the dont-use
    pattern and pre-floorplan script; our RC and supply over the platform's (which sets RCX_RULES unconditionally)."""
    values = _flow_values(tmp_path, tmp_path / "x.gds")
    for name in SPEC["characterized"]:
        kind = library.flow_kind(name)
        ours = str(library.LIB / library.liberty_name(name))
        assert values[f"ADDITIONAL_{kind}_LIBS"] == [ours]
        assert values[f"{kind}_LIB_FILES"] == [str(kit.liberty(name)), ours]
    for path in (p for name in SPEC["characterized"] for p in values[f"{library.flow_kind(name)}_LIB_FILES"]):
        assert os.path.isfile(path), path
    assert values["ADDITIONAL_LEFS"] == [str(library.LIB / f"{library.NAME}.lef")]
    assert values["ADDITIONAL_GDS"] == [str(tmp_path / "x.gds")]
    assert library.DONT_USE in values["DONT_USE_CELLS"] and "sg13g2_lgcp_1" in values["DONT_USE_CELLS"]
    assert values["PRE_FLOORPLAN_TCL"] == [str(library.LIB / library.PRE_FLOORPLAN)]
    assert all(os.path.isfile(values[n][0]) for n in ("ADDITIONAL_LEFS", "PRE_FLOORPLAN_TCL"))
    typ = triple_corners(SPEC["characterized"])["typ"]
    assert values["RCX_RULES"] == [str(kit.openrcx_rules(SPEC["corners"][typ]["rc"]))]
    assert values["PWR_NETS_VOLTAGES"] == [SPEC["supply"]["power"], f"{SPEC['corners'][typ]['voltage']:g}"]


def test_fragment_gds_defaults_to_the_built_library(tmp_path):
    assert _flow_values(tmp_path)["ADDITIONAL_GDS"] == [str(library.gds_path())]
