"""Floor 1: the project's sign-off spec (spec/ubs.yaml): corners, supply, block constraints, limits."""
from pathlib import Path

import yaml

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
