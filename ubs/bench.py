"""Floor 5: what each cell costs in CI, measured with /usr/bin/time (never in a timed test).

    python3 -m ubs.bench [CELL...]      (make bench)

Per cell: the CPU seconds (user + system, ngspice and the kit's decks included) of its build as CI makes it
(ubs.build --sampled), then of its per-cell tests on that build (pytest --cell C --built-from build/bench).
Prints a table and writes reports/bench.yaml, the evidence of the manifest's ci_cost_per_cell figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import yaml

from ubs import cells, files, kit, release

REPORT = cells.ROOT / "reports" / "bench.yaml"
BENCH = cells.BUILD / "bench"
TIME = "/usr/bin/time"


def timed(cmd, log: Path) -> dict:
    """Run cmd under /usr/bin/time; {'wall_s', 'cpu_s', 'peak_kb'}. Raises naming the log when it fails."""
    if not Path(TIME).is_file():
        raise RuntimeError(f"{TIME} is missing: install Debian's `time` package")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        done = subprocess.run([TIME, "-f", "UBS_TIME %e %U %S %M", *map(str, cmd)], cwd=cells.ROOT, stdout=out,
                              stderr=subprocess.STDOUT, env=kit.env())
    m = re.findall(r"UBS_TIME (\S+) (\S+) (\S+) (\S+)", log.read_text())
    if done.returncode or not m:
        raise RuntimeError(f"{cmd[2:4]} failed (exit {done.returncode}); see {log}")
    wall, user, system, peak = m[-1]
    return {"wall_s": round(float(wall), 1), "cpu_s": round(float(user) + float(system), 1), "peak_kb": int(peak)}


def bench(names) -> dict:
    py = sys.executable
    out = {}
    for name in names:
        build = timed([py, "-m", "ubs.build", name, "--sampled", "--out-root", BENCH], BENCH / f"{name}.build.log")
        tests = timed([py, "-m", "pytest", "-p", "no:cacheprovider", "-q", "tests", "--cell", name,
                       "--built-from", BENCH], BENCH / f"{name}.tests.log")
        out[name] = {"build": build, "tests": tests, "cpu_s": round(build["cpu_s"] + tests["cpu_s"], 1)}
    return out


def budget_cpu_s() -> float:
    """The CPU seconds a cell may cost (spec/release.yaml, figure ci_cost_per_cell)."""
    return release.load()["figures"]["ci_cost_per_cell"]["budget_cpu_s"]


def report(results: dict, cores: int) -> dict:
    budget = budget_cpu_s()
    worst = max(results, key=lambda n: results[n]["cpu_s"])
    return {"met": all(r["cpu_s"] <= budget for r in results.values()),
            "measured": f"{worst} {results[worst]['cpu_s']} CPU s (build {results[worst]['build']['cpu_s']}, "
                        f"tests {results[worst]['tests']['cpu_s']}); budget {budget}",
            "cores": cores, "cells": results}


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or cells.names()
    try:
        kit.root()
        results = bench(names)
    except (kit.NoKit, RuntimeError, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"{'cell':<18} {'build CPU s':>12} {'tests CPU s':>12} {'total':>8} {'build wall s':>13}")
    for name, r in results.items():
        print(f"{name:<18} {r['build']['cpu_s']:>12} {r['tests']['cpu_s']:>12} {r['cpu_s']:>8} {r['build']['wall_s']:>13}")
    data = report(results, len(os.sched_getaffinity(0)))
    files.write_text(REPORT, "# written by `make bench` (ubs/bench.py); CPU seconds are user + system, children "
                     "included\n" + yaml.safe_dump(data, sort_keys=True))
    print(f"wrote {REPORT}: {'within' if data['met'] else 'over'} the budget of {budget_cpu_s()} CPU s a cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
