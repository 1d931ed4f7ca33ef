"""Floor 5: the release manifest (spec/release.yaml) and UNMET.md, the one list of what it still lacks.

    python3 -m ubs.release     write UNMET.md

A row names an item, its target, what was measured (or "not built") and where. An item has no row once it is done,
as the manifest's header says: a cell when its folder holds every view and meets its targets, a figure, check or
fault when its evidence (a report under reports/ with `met: true`, or a test on a built cell) says so.
"""
import argparse
import re
import sys
from pathlib import Path

import yaml

from ubs import cells, files, kit, spec
from ubs.views import lef as lef_view

MANIFEST = cells.ROOT / "spec" / "release.yaml"
UNMET = cells.ROOT / "UNMET.md"
HEAD = """# UNMET: what the release does not have yet

The one list of items of spec/release.yaml that are not built, or built and not yet meeting their target. `make`
writes it (`python3 -m ubs.release`), a test checks it, CI prints it; no release is cut while it holds a row.
A row names the item, its target, what was measured (or "not built") and where.
"""


def load(path=MANIFEST) -> dict:
    path = Path(path)
    try:
        m = yaml.safe_load(path.read_text())
        for key in ("release", "views", "stages", "cells", "figures", "checks", "faults", "next"):
            m[key]
        for name, item in m["cells"].items():
            if item["stage"] not in m["stages"]:
                raise ValueError(f"cell {name}: stage {item['stage']!r} is not one of {list(m['stages'])}")
    except (OSError, yaml.YAMLError, TypeError, KeyError, ValueError) as e:
        raise ValueError(f"{path}: unreadable or incomplete release manifest ({type(e).__name__}: {e})") from None
    return m


def cells_in_stage(stage, manifest=None, cells_dir=None) -> list:
    """The cells of a CI stage that exist in cells/ (sorted)."""
    m = manifest or load()
    if stage not in m["stages"]:
        raise ValueError(f"{MANIFEST}: no stage {stage!r} (stages: {', '.join(m['stages'])})")
    return [n for n in cells.names(cells_dir) if m["cells"].get(n, {}).get("stage") == stage]


def unlisted_cells(manifest=None, cells_dir=None) -> list:
    """Cells in cells/ that the manifest does not list (each must be)."""
    m = manifest or load()
    return [n for n in cells.names(cells_dir) if n not in m["cells"]]


# -- what was measured ------------------------------------------------------------------------------------------
def lef_sites(lef: Path, name: str) -> int:
    macro = lef_view.read_lef_pins(lef).get(name) or {}
    if not macro.get("size"):
        raise ValueError(f"{lef}: no SIZE for MACRO {name}")
    return round(macro["size"][0] / kit.site_width())


def cell_figure(folder: Path, name: str, figure: str):
    """A cell's measured figure: `sites` from its LEF, any other from its figures.yaml; None if not measured."""
    if figure == "sites":
        return lef_sites(folder / f"{name}.lef", name)
    path = folder / "figures.yaml"
    if not path.is_file():
        return None
    try:
        return (yaml.safe_load(path.read_text()) or {}).get(figure)
    except yaml.YAMLError as e:
        raise ValueError(f"{path}: unreadable figures ({e})") from None


def misses(value, target: dict) -> bool:
    return ("max" in target and value > target["max"]) or ("min" in target and value < target["min"])


def target_text(target: dict) -> str:
    return ", ".join(f"{'at most' if k == 'max' else 'at least'} {v}" for k, v in target.items())


def evidence(root: Path, path: str):
    """The report an item points at ({'met': bool, 'measured': ...}), or None if there is none yet."""
    report = root / path
    if not report.is_file():
        return None
    try:
        data = yaml.safe_load(report.read_text())
        data["met"]
    except (yaml.YAMLError, TypeError, KeyError) as e:
        raise ValueError(f"{report}: a report needs `met` and `measured` ({type(e).__name__}: {e})") from None
    return data


def test_exists(root: Path, node: str) -> bool:
    file, _, name = node.partition("::")
    path = root / file
    return path.is_file() and re.search(rf"^def {re.escape(name)}\(", path.read_text(), re.M) is not None


# -- the rows ----------------------------------------------------------------------------------------------------
def cell_rows(m, root: Path, cells_dir: Path) -> list:
    rows = []
    for name, item in m["cells"].items():
        folder = cells_dir / name
        where = f"cells/{name}/" + (f" (issue {item['issue']})" if "issue" in item else "")
        if not (folder / "cell.yaml").is_file():
            rows.append((f"{name}: {item['what']}", "built and signed off, every view", "not built", where))
            continue
        missing = []
        for view, want in m["views"].items():
            for f in dict.fromkeys(want["file"].format(cell=name, corner=c) for c in spec.characterized()):
                path = folder / f
                if not path.is_file():
                    missing.append(f)
                elif want.get("has") and want["has"] not in path.read_text():
                    missing.append(f"{view} (in {f})")
        if missing:
            rows.append((f"{name} views", "every view at every corner", "missing " + ", ".join(missing), where))
        for figure, target in (item.get("targets") or {}).items():
            if f"{name}.lef" in missing and figure == "sites":
                continue
            value = cell_figure(folder, name, figure)
            if value is None:
                rows.append((f"{name} {figure}", target_text(target), "not measured", f"cells/{name}/figures.yaml"))
            elif misses(value, target):
                rows.append((f"{name} {figure}", target_text(target), str(value), where))
    return rows


DAMAGE_KINDS = ("swap", "inner_cut", "only_contact")   # cell.yaml `damage` keys a caught_by may name


def evidence_rows(m, root: Path, cells_dir: Path) -> list:
    rows = []
    for section in ("figures", "checks", "faults"):
        for key, item in m[section].items():
            label = f"{section[:-1]} {key}: {' '.join(item['what'].split())}"
            target = str(item.get("target", "passes" if section == "checks" else "caught")).format(**item)
            caught = item.get("caught_by")
            if caught:
                cell = caught["cell"]
                built = (cells_dir / cell / "cell.yaml").is_file()
                aimed = {k: v for k, v in caught.items() if k in DAMAGE_KINDS}   # what the cell's damage must aim at
                damage = cells.load(cell, cells_dir).damage if built else {}
                same = all((list(damage.get(k, [])) if isinstance(v, list) else damage.get(k)) == v
                           for k, v in aimed.items())
                if not (built and same and test_exists(root, caught["test"])):
                    rows.append((label, "caught", "not built", caught["test"]))
                continue
            if "figures" in item:              # a cell's own measured figures, each against its target
                cell = item["cell"]
                got = {f: cell_figure(cells_dir / cell, cell, f) if (cells_dir / cell / "cell.yaml").is_file() else None
                       for f in item["figures"]}
                where = f"cells/{cell}/figures.yaml"
                if any(v is None for v in got.values()):
                    rows.append((label, target, "not built", where))
                elif any(misses(v, item["figures"][f]) for f, v in got.items()):
                    rows.append((label, target, ", ".join(f"{f} {v}" for f, v in got.items()), where))
                continue
            found = evidence(root, item["evidence"])
            if found is None:
                rows.append((label, target, "not built", item["evidence"]))
            elif not found["met"]:
                rows.append((label, target, " ".join(str(found.get("measured", "not met")).split()), item["evidence"]))
    return rows


def next_rows(m) -> list:
    return [(f"{name}: {what}", "next release", "not built", "spec/release.yaml `next`") for name, what in m["next"].items()]


def _table(rows) -> list:
    lines = ["| item | target | measured | where |", "|---|---|---|---|"]
    return lines + ["| " + " | ".join(str(c).replace("|", "/") for c in row) + " |" for row in rows]


def unmet_text(manifest=None, root=None, cells_dir=None) -> str:
    m = manifest or load()
    root = Path(root or cells.ROOT)
    cells_dir = Path(cells_dir or root / "cells")
    unlisted = unlisted_cells(m, cells_dir)
    if unlisted:
        raise ValueError(f"{MANIFEST}: cells {unlisted} exist in cells/ but the manifest does not list them")
    rows = cell_rows(m, root, cells_dir) + evidence_rows(m, root, cells_dir)
    lines = [HEAD, f"## Release {m['release']}", ""] + _table(rows)
    lines += ["", f"## Next release (after release {m['release']})", ""] + _table(next_rows(m))
    return "\n".join(lines) + "\n"


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m ubs.release", description="Write UNMET.md from spec/release.yaml.").parse_args(argv)
    try:
        text = unmet_text()
    except (ValueError, kit.NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    files.write_text(UNMET, text)
    rows = [l for l in text.splitlines() if l.startswith("| ") and not l.startswith("| item ")]
    print(f"wrote {UNMET}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
