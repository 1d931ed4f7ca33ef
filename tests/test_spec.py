"""The generated SDC and flow settings carry exactly the spec's values; the spec's corners agree with the kit."""
import os
import re
import subprocess

import pytest

from ubs import kit
from ubs.block import constraints

SPEC = constraints.load_spec()
BLOCK = SPEC["block"]
OURS = {c: f"/ours/{c}.lib" for c in SPEC["characterized"]}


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


def _config():
    settings = constraints.flow_settings("demo", "/d.v", "/d.sdc", ["/c.lef"], ["/c.gds"], OURS)
    text = constraints.config_mk_text(settings)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^(?:override )?export (\w+) = (.*)$", text, re.M)}, text


def test_config_liberty_pairs_and_rc():
    values, _ = _config()
    table = constraints.corners(OURS)
    assert set(table) == set(SPEC["characterized"])
    for name, entry in table.items():
        kind = name.split("_")[0].upper()
        assert values[f"{kind}_LIB_FILES"] == [str(kit.liberty(name)), OURS[name]]
        assert values[f"ADDITIONAL_{kind}_LIBS"] == [OURS[name]]
        assert entry["rcx"] == str(kit.openrcx_rules(SPEC["corners"][name]["rc"]))
        assert (entry["voltage"], entry["temperature"]) == (SPEC["corners"][name]["voltage"],
                                                            SPEC["corners"][name]["temperature"])
    typ = next(n for n in SPEC["corners"] if n.startswith("typ"))
    assert values["RCX_RULES"] == [str(kit.openrcx_rules(SPEC["corners"][typ]["rc"]))]
    assert values["PWR_NETS_VOLTAGES"] == [SPEC["supply"]["power"], f"{SPEC['corners'][typ]['voltage']:g}"]


def test_config_wins_over_platform(tmp_path):
    """Our settings survive the platform's config.mk (which sets RCX_RULES unconditionally)."""
    _, text = _config()
    (tmp_path / "config.mk").write_text(text)
    platform = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", kit.KIT_NAME)
    probe = (f"include {tmp_path}/config.mk\nPLATFORM_DIR = {platform}\ninclude {platform}/config.mk\n"
             "all:\n\t@echo RCX=$(RCX_RULES)\n\t@echo TYP=$(TYP_LIB_FILES)\n\t@echo FILL=$(FILL_CELLS)\n")
    (tmp_path / "probe.mk").write_text(probe)
    out = subprocess.run(["make", "-s", "-f", str(tmp_path / "probe.mk")], capture_output=True, text=True,
                         env=kit.env(), check=True).stdout
    values, _ = _config()
    assert f"RCX={values['RCX_RULES'][0]}" in out
    assert f"TYP={' '.join(values['TYP_LIB_FILES'])}" in out.replace("  ", " ")
