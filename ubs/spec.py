"""Floor 1: the project's sign-off spec (spec/ubs.yaml): corners, supply, block constraints, limits."""
from pathlib import Path

import yaml

from ubs import kit

SPEC = Path(__file__).resolve().parent.parent / "spec" / "ubs.yaml"


def load(path=SPEC) -> dict:
    path = Path(path)
    try:
        spec = yaml.safe_load(path.read_text())
        spec["corners"], spec["characterized"], spec["block"]
    except (OSError, yaml.YAMLError, TypeError, KeyError) as e:
        raise ValueError(f"{path}: unreadable or incomplete spec ({type(e).__name__}: {e})") from None
    return spec


def characterized() -> list:
    """The corners our Liberty is built for."""
    return list(load()["characterized"])


# Verilog's min:typ:max delay triple, by the corner's process name (the first word of a kit corner name).
TRIPLE = {"min": "fast", "typ": "typ", "max": "slow"}


def triple_corners(corners=None) -> dict:
    """{'min': fast corner, 'typ': typ corner, 'max': slow corner} among the characterized corners."""
    corners = list(corners or characterized())
    out = {}
    for slot, process in TRIPLE.items():
        found = [c for c in corners if kit.process(c) == process]
        if len(found) != 1:
            raise ValueError(f"{SPEC}: characterized corners {corners} need exactly one {process} corner")
        out[slot] = found[0]
    return out


SWING_KEYS = ("skewed", "level", "drift", "drivers", "ramp_ns", "settle_ns", "tmax_ps", "light_settle_ns",
              "holds", "light_tmax_ps", "static_max_na", "mismatch", "window", "damage")


def swing(path=SPEC) -> dict:
    """The swing check's numbers (spec/ubs.yaml `swing_corners`, read by ubs.char.swing); every key present."""
    section = load(path).get("swing_corners")
    missing = [k for k in SWING_KEYS if not isinstance(section, dict) or k not in section]
    if missing:
        raise ValueError(f"{path}: section swing_corners lacks {', '.join(missing)}")
    for name, entry in section["skewed"].items():
        if not isinstance(entry, dict) or set(entry) != {"process", "voltage", "temperature"}:
            raise ValueError(f"{path}: swing_corners skewed {name} needs exactly process, voltage, temperature")
    return section
