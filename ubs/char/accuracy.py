"""Floor 3: the accuracy guard of the characterizer's time steps. Points of a finished run (each deck's
<name>.points.json beside it: the points as they ran in full, with their figures; a table's points may be in decks
of its name and of its name and a driver, ubs.char.characterize) run again at one fixed largest step,
REFERENCE_TMAX, with no step guide, in a deck of their own; each figure the Liberty takes from a point must agree
within TOLERANCE (relative, or TIME_FLOOR_NS for a time) with the reference.

    python3 -m ubs.char.accuracy RUN_DIR DECK POINT... [--out DIR]
"""
import argparse
import dataclasses
import json
import sys
from pathlib import Path

from ubs import spice
from ubs.char import bench
from ubs.char.characterize import figures_of

DECKS = ["{}"] + [f"{{}}_{d}" for d in bench.LIVE_DRIVERS]     # a table's decks: its name, its name and a driver

REFERENCE_TMAX = 1e-12       # s: the reference run's fixed largest step
TOLERANCE = 0.005            # each figure within this fraction of the reference's
TIME_FLOOR_NS = 0.0005       # or, for a delay or transition, within this (0.5 ps)
FIGURES = ("delay", "transition", "energy", "pin_cap", "pin_slew")
TIMES = ("delay", "transition", "pin_slew")


class AccuracyError(ValueError):
    """A run folder without the deck or points asked for (names the file)."""


def engine(run_dir, deck) -> dict:
    """The table's record: {'vdd', 'outputs', 'inputs', 'live', 'points': {name: (bench.Point, figures, deck)}},
    over every deck of the table (DECKS)."""
    paths = [Path(run_dir) / f"{d.format(deck)}.points.json" for d in DECKS]
    if not any(p.is_file() for p in paths):
        raise AccuracyError(f"{paths[0]}: no such points record (the characterizer writes it beside each deck)")
    rec = {"points": {}}
    for path in (p for p in paths if p.is_file()):
        try:
            one = json.loads(path.read_text())
            rec.update({k: one[k] for k in ("vdd", "outputs", "inputs", "live")})
            rec["points"].update({p["point"]["name"]: (bench.Point(**p["point"]), p["figures"], path.name[:-12])
                                  for p in one["points"]})
        except (ValueError, KeyError, TypeError) as e:
            raise AccuracyError(f"{path}: unreadable points record ({type(e).__name__}: {e})") from None
    return rec


def reference(run_dir, deck, names, out_dir) -> dict:
    """{name: figures} of the named points of the table `deck` run again at REFERENCE_TMAX in out_dir (a deck for
    the points of each of its decks, with that deck's head)."""
    rec = engine(run_dir, deck)
    missing = [n for n in names if n not in rec["points"]]
    if missing:
        raise AccuracyError(f"{Path(run_dir) / (deck + '.points.json')}: no point {', '.join(missing)}")
    out = {}
    for source in dict.fromkeys(rec["points"][n][2] for n in names):
        deck_path = Path(run_dir) / f"{source}.sp"
        if not deck_path.is_file():
            raise AccuracyError(f"{deck_path}: no such deck")
        head = deck_path.read_text().split("\n.control\n")[0].splitlines()
        points = [dataclasses.replace(rec["points"][n][0], tmax_fixed=REFERENCE_TMAX, est_from=None,
                                      out_window=None, est_out_slew=None)
                  for n in names if rec["points"][n][2] == source]
        text = bench.deck(head, points, rec["vdd"], rec["outputs"], rec["inputs"], rec["live"])
        got = spice.run_deck(text, out_dir, f"{source}_reference", bench.expect(points))
        out.update({pt.name: figures_of(got, pt, rec["vdd"]) for pt in points})
    return out


def misses(engine_figures: dict, reference_figures: dict) -> list:
    """Each figure of each point out of TOLERANCE (or TIME_FLOOR_NS) of the reference: [(point, figure, engine,
    reference)]; a point or figure missing from either side is a miss too."""
    out = []
    for name, ref in reference_figures.items():
        ours = engine_figures.get(name)
        for f in FIGURES:
            a, b = (ours or {}).get(f), ref.get(f)
            if a is None or b is None:
                out.append((name, f, a, b))
            elif abs(a - b) > TOLERANCE * abs(b) and not (f in TIMES and abs(a - b) <= TIME_FLOOR_NS):
                out.append((name, f, a, b))
    return out


def check(run_dir, deck, names, out_dir) -> list:
    """misses() of the named points of a finished deck against their reference run."""
    rec = engine(run_dir, deck)
    ref = reference(run_dir, deck, names, out_dir)
    return misses({n: rec["points"][n][1] for n in names}, ref)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ubs.char.accuracy")
    ap.add_argument("run_dir")
    ap.add_argument("deck")
    ap.add_argument("points", nargs="+")
    ap.add_argument("--out", default="build/runs/accuracy")
    a = ap.parse_args(argv)
    try:
        bad = check(a.run_dir, a.deck, a.points, a.out)
    except (AccuracyError, spice.SpiceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for name, f, x, y in bad:
        print(f"{name} {f}: engine {x} reference {y}")
    print(f"{len(a.points)} points, {len(bad)} figures out of {TOLERANCE:.1%}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
