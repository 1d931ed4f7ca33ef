"""The rule table is the kit's, and every entry point refuses any other kit with 'nokit'."""
import json
import os
import re
import subprocess
import sys

import pytest

from ubs import kit
from ubs.cells import ROOT


def kit_file(*parts):
    return os.path.join(os.environ["PDK_ROOT"], kit.KIT_NAME, *parts)


def test_rules_equal_the_decks_json():
    default = json.load(open(kit_file(*kit.DRC_DIR, "rule_decks", "sg13g2_tech_default.json")))["drc_rules"]
    table = kit.rules()
    for key, value in default.items():
        assert table[key.replace("_", ".", 1)] == value, key


def test_deck_only_rules_equal_the_extra_deck():
    deck = open(kit_file(*kit.DRC_DIR, "rule_decks", "sg13g2_maximal.drc")).read()
    for name, value in kit.DECK_ONLY.items():
        m = re.search(rf'output\("{re.escape(name)}",\s*"[^"]*=\s*([\d.]+)"\)', deck)
        assert m, f"{name} is not in the extra deck"
        assert float(m.group(1)) == value, name


def test_layers_equal_the_kit_layer_map():
    text = open(kit_file("libs.tech", "klayout", "tech", "sg13g2.map")).read()
    drawn = {m.group(1): (int(m.group(2)), int(m.group(3)))
             for m in re.finditer(r"^(\w+)\s+NET,SPNET,PIN,LEFPIN,VIA\s+(\d+)\s+(\d+)", text, re.M)}
    for name in ["Metal1", "Metal2", "Metal3"]:
        assert kit.layers()[name] == drawn[name]
    assert kit.layers()["Metal1.pin"] == (8, 2) and kit.layers()["Metal1.text"] == (8, 25)


def test_corners_read_from_kit_liberty():
    assert kit.corner("slow_1p08V_125C") == {"name": "slow_1p08V_125C", "voltage": 1.08,
                                             "temperature": 125.0, "mos_section": "mos_ss"}


@pytest.mark.parametrize("env", [{"PDK": "nokit"}, {"PDK": ""}, {"PDK_ROOT": "/nonexistent"}])
def test_nokit_in_module(monkeypatch, env):
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    with pytest.raises(kit.NoKit, match="nokit"):
        kit.rules()


ENTRY_POINTS = [
    [sys.executable, "-m", "ubs.build", "ubs_mbedec_1"],
    [sys.executable, "-m", "ubs.char", "cells/ubs_mbedec_1/ubs_mbedec_1.cdl", "typ_1p20V_25C",
     "--run-dir", "build/test/nokit"],
    [sys.executable, "-m", "ubs.block"],
    [sys.executable, "-m", "ubs.release"],
    [sys.executable, "-m", "ubs.bench", "ubs_mbedec_1"],
    [sys.executable, "-m", "ubs.views.pictures"],
    [sys.executable, "-m", "ubs.views.library"],
    ["make", "PDK=nokit"],
    ["make", "PDK=nokit", "test"],
]


@pytest.mark.parametrize("cmd", ENTRY_POINTS, ids=lambda c: " ".join(c[-2:]))
def test_nokit_entry_points(cmd):
    env = dict(os.environ, PDK="nokit")         # make sets PDK itself; its command line overrides
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nokit" in proc.stdout + proc.stderr
