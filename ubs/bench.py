"""Floor 5: what each cell costs in CI, measured with /usr/bin/time (never in a timed test).

    python3 -m ubs.bench [CELL...]      (make bench) each cell, then the tests about no one cell
    python3 -m ubs.bench --ci           a clean clone's .ci/run pinned to 2 cores (reports/ci_run.yaml)
    python3 -m ubs.bench --project      the whole release's CI, projected (reports/ci_projection.yaml)

Per cell: the CPU seconds (user + system, ngspice and the kit's decks included) of its full build (ubs.build, every
Liberty point), then of its per-cell tests on that build (pytest --cell C --built-from build/bench), and the load
average before and after the cell. With every cell benched, the tests about no one cell on those builds (pytest
--shared-only: the block's flow, the library, the release among them). Besides, what was measured on what: the cores
available to the bench (os.sched_getaffinity) and the commit (git rev-parse HEAD) with whether the tree had
uncommitted changes. Prints a table and writes reports/bench.yaml, the evidence of the manifest's ci_cost_per_cell
figure (each cell at most its budget), then the projection.

The projection: the release's CPU seconds, each built cell's as benched, each other cell's as the built cell its
manifest entry names in `cost_like` (an estimate, said so), the shared tests as benched, the macro's as the shared
tests' (an estimate: the block flow is most of them, and no macro flow exists yet); on 2 cores at the core usage
the last clean-clone CI run reached (reports/ci_run.yaml), else at full use of both.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import yaml

from ubs import cells, files, kit, release

REPORT = cells.ROOT / "reports" / "bench.yaml"
CI_REPORT = cells.ROOT / "reports" / "ci_run.yaml"
PROJECTION = cells.ROOT / "reports" / "ci_projection.yaml"
CI_CORES = "0,1"             # .ci/run pinned to these cores (taskset), as the smallest CI machine has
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


def load_average() -> list:
    """The machine's load average now, over 1, 5 and 15 minutes."""
    try:
        return [round(x, 2) for x in os.getloadavg()]
    except OSError as e:
        raise RuntimeError(f"the load average cannot be read (os.getloadavg: {e})") from None


def cores() -> int:
    """The cores this process (and the builds and tests it starts) may use."""
    return len(os.sched_getaffinity(0))


def git(*args) -> str:
    try:
        done = subprocess.run(["git", "-C", str(cells.ROOT), *args], capture_output=True, text=True)
    except FileNotFoundError:
        raise RuntimeError("git is not on PATH: the bench states the commit it measured") from None
    if done.returncode:
        raise RuntimeError(f"git {' '.join(args)} failed in {cells.ROOT} (exit {done.returncode}): "
                           f"{done.stderr.strip()[-300:]}")
    return done.stdout


def commit() -> dict:
    """{'head': the commit checked out, 'uncommitted': whether the tree differs from it (changed or untracked
    files), 'changed_paths': how many}."""
    head = git("rev-parse", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines() if line.strip()]
    return {"head": head, "uncommitted": bool(changed), "changed_paths": len(changed)}


def bench(names) -> dict:
    py = sys.executable
    out = {}
    for name in names:
        before = load_average()
        build = timed([py, "-m", "ubs.build", name, "--out-root", BENCH], BENCH / f"{name}.build.log")
        tests = timed([py, "-m", "pytest", "-p", "no:cacheprovider", "-q", "tests", "--cell", name,
                       "--built-from", BENCH], BENCH / f"{name}.tests.log")
        out[name] = {"build": build, "tests": tests, "cpu_s": round(build["cpu_s"] + tests["cpu_s"], 1),
                     "load_before": before, "load_after": load_average()}
    return out


def bench_shared() -> dict:
    """The tests about no one cell, on the cells the bench built: {'tests', 'cpu_s', 'load_before', 'load_after'}."""
    before = load_average()
    tests = timed([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q", "tests", "--shared-only",
                   "--built-from", BENCH], BENCH / "shared.tests.log")
    return {"tests": tests, "cpu_s": tests["cpu_s"], "load_before": before, "load_after": load_average()}


def budget_cpu_s(name=None) -> float:
    """The CPU seconds a cell may cost (spec/release.yaml, figure ci_cost_per_cell: its own budget, else the
    release's)."""
    figure = release.load()["figures"]["ci_cost_per_cell"]
    return (figure.get("budgets_cpu_s") or {}).get(name, figure["budget_cpu_s"])


def report(results: dict, cores: int, measured_at: dict, shared=None) -> dict:
    """reports/bench.yaml: `met` (every cell within its budget) and `measured` (each cell over it, or the costliest)
    as ubs.release reads them, the cells' figures, the shared tests', the cores available and the commit measured
    (commit()); every cell with its load average before and after."""
    for name, r in results.items():
        missing = [k for k in ("build", "tests", "cpu_s", "load_before", "load_after") if r.get(k) is None]
        if missing:
            raise ValueError(f"bench of {name}: no {', '.join(missing)}")
    if not results:
        raise ValueError("bench: no cell was measured")
    if not cores or not measured_at.get("head") or measured_at.get("uncommitted") is None:
        raise ValueError(f"bench: the cores ({cores}) and the commit measured ({measured_at}) must be known")
    over = [n for n, r in results.items() if r["cpu_s"] > budget_cpu_s(n)]
    shown = over or [max(results, key=lambda n: results[n]["cpu_s"])]
    tree = " with uncommitted changes" if measured_at["uncommitted"] else ""
    measured = "; ".join(f"{n} {results[n]['cpu_s']} CPU s (build {results[n]['build']['cpu_s']}, tests "
                         f"{results[n]['tests']['cpu_s']}) against {budget_cpu_s(n)}" for n in shown)
    data = {"met": not over, "measured": f"{measured}; {cores} cores, commit {measured_at['head'][:12]}{tree}",
            "cores": cores, "commit": measured_at, "cells": results}
    if shared:
        data["shared"] = shared
    return data


def table(data: dict) -> str:
    """The report as make bench prints it: the machine and commit, then a row per cell."""
    c = data["commit"]
    lines = [f"{data['cores']} cores available; commit {c['head']}"
             + (f", with uncommitted changes ({c['changed_paths']} paths)" if c["uncommitted"] else ", clean tree"),
             f"{'cell':<18} {'build CPU s':>12} {'tests CPU s':>12} {'total':>8} {'build wall s':>13} "
             f"{'load before':>17} {'load after':>17}"]
    for name, r in data["cells"].items():
        load = lambda x: " ".join(f"{v:.2f}" for v in x)
        lines.append(f"{name:<18} {r['build']['cpu_s']:>12} {r['tests']['cpu_s']:>12} {r['cpu_s']:>8} "
                     f"{r['build']['wall_s']:>13} {load(r['load_before']):>17} {load(r['load_after']):>17}")
    if data.get("shared"):
        r = data["shared"]
        lines.append(f"{'(shared tests)':<18} {'':>12} {r['cpu_s']:>12} {r['cpu_s']:>8} {'':>13} "
                     f"{' '.join(f'{v:.2f}' for v in r['load_before']):>17} "
                     f"{' '.join(f'{v:.2f}' for v in r['load_after']):>17}")
    lines.append("(load: the machine's load average over 1, 5 and 15 minutes)")
    return "\n".join(lines)


def ci_run() -> dict:
    """A clean clone of HEAD runs .ci/run pinned to 2 cores with an empty HOME (as CI does): its wall and CPU
    seconds, exit code and the commit; `met` when it passed within the manifest's ci_wall_2_cores budget."""
    figure = release.load()["figures"]["ci_wall_2_cores"]
    at = commit()
    with tempfile.TemporaryDirectory(prefix="ubs_ci_") as tmp:
        clone, home = Path(tmp) / "p", Path(tmp) / "home"
        home.mkdir()
        git("clone", "-q", str(cells.ROOT), str(clone))
        log = BENCH / "ci_run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        env = {k: v for k, v in os.environ.items() if k not in ("UBS_JOBS", "UBS_PROFILE")}
        with open(log, "w") as out:
            done = subprocess.run([TIME, "-f", "UBS_TIME %e %U %S %M", "taskset", "-c", CI_CORES, "bash", ".ci/run"],
                                  cwd=clone, stdout=out, stderr=subprocess.STDOUT, env={**env, "HOME": str(home),
                                                                                         "CI": "true"})
    m = re.findall(r"UBS_TIME (\S+) (\S+) (\S+) (\S+)", log.read_text())
    if not m:
        raise RuntimeError(f".ci/run left no time (exit {done.returncode}); see {log}")
    wall, user, system = float(m[-1][0]), float(m[-1][1]), float(m[-1][2])
    cpu, budget = user + system, figure["budget_min"] * 60
    tree = " (uncommitted changes not in the clone)" if at["uncommitted"] else ""
    return {"met": done.returncode == 0 and wall <= budget,
            "measured": f"{wall / 60:.1f} min wall, {cpu:.0f} CPU s ({cpu / (2 * wall):.0%} of 2 cores), exit "
                        f"{done.returncode}; commit {at['head'][:12]}{tree}",
            "wall_s": round(wall, 1), "cpu_s": round(cpu, 1), "exit_code": done.returncode, "cores": CI_CORES,
            "command": f"taskset -c {CI_CORES} bash .ci/run (clean clone, empty HOME)", "commit": at}


def project(manifest: dict, benched: dict, ci=None) -> dict:
    """The release's CI, projected (module docstring): {'met', 'measured', 'cells', 'shared', 'macro',
    'total_cpu_s', 'core_usage', 'projected_min'}."""
    if not benched.get("shared"):
        raise ValueError(f"{REPORT}: no shared tests benched (make bench benches them with every cell)")
    out = {}
    for name, item in manifest["cells"].items():
        if name in benched["cells"]:
            out[name] = {"cpu_s": benched["cells"][name]["cpu_s"], "basis": "measured (make bench)"}
            continue
        like = item.get("cost_like")
        if like not in benched["cells"]:
            raise ValueError(f"{release.MANIFEST}: cell {name} is not benched and its cost_like ({like}) names no "
                             f"benched cell")
        out[name] = {"cpu_s": benched["cells"][like]["cpu_s"], "basis": f"estimate: as {like} (measured)"}
    shared = benched["shared"]["cpu_s"]
    macro = {"cpu_s": shared, "basis": "estimate: as the shared tests, the block's flow most of them"}
    total = sum(c["cpu_s"] for c in out.values()) + shared + macro["cpu_s"]
    usage = ci["cpu_s"] / (2 * ci["wall_s"]) if ci else 1.0
    minutes = total / (2 * usage) / 60
    budget = manifest["figures"]["ci_projection"]["budget_min"]
    measured = sum(1 for c in out.values() if c["basis"].startswith("measured"))
    return {"met": minutes <= budget,
            "measured": f"{minutes:.0f} min on 2 cores ({total:.0f} CPU s at {usage:.0%} core use; {measured} cells "
                        f"measured, {len(out) - measured} estimated, the macro estimated)",
            "cells": out, "shared": {"cpu_s": shared, "basis": "measured (make bench)"}, "macro": macro,
            "total_cpu_s": round(total, 1), "core_usage": round(usage, 3),
            "core_usage_basis": "the last clean-clone CI run (reports/ci_run.yaml)" if ci else "assumed full",
            "projected_min": round(minutes, 1)}


def write_projection():
    benched = yaml.safe_load(REPORT.read_text())
    ci = yaml.safe_load(CI_REPORT.read_text()) if CI_REPORT.is_file() else None
    data = project(release.load(), benched, ci)
    files.write_text(PROJECTION, "# written by `python3 -m ubs.bench --project` (ubs/bench.py) from reports/bench.yaml"
                     " and reports/ci_run.yaml\n" + yaml.safe_dump(data, sort_keys=True))
    print(f"wrote {PROJECTION}: {data['measured']}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ubs.bench")
    ap.add_argument("cells", nargs="*", metavar="CELL")
    ap.add_argument("--ci", action="store_true", help="time a clean clone's .ci/run on 2 cores")
    ap.add_argument("--project", action="store_true", help="project the whole release's CI from the reports")
    a = ap.parse_args(argv)
    try:
        kit.root()
        if a.ci:
            data = ci_run()
            files.write_text(CI_REPORT, "# written by `python3 -m ubs.bench --ci` (ubs/bench.py)\n"
                             + yaml.safe_dump(data, sort_keys=True))
            print(f"wrote {CI_REPORT}: {data['measured']}")
            write_projection()
            return 0 if data["exit_code"] == 0 else 1
        if a.project:
            write_projection()
            return 0
        names = a.cells or cells.names()
        measured_at = commit()
        results = bench(names)
        shared = bench_shared() if set(names) == set(cells.names()) else None
        data = report(results, cores(), measured_at, shared)
    except (kit.NoKit, RuntimeError, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(table(data))
    files.write_text(REPORT, "# written by `make bench` (ubs/bench.py); CPU seconds are user + system, children "
                     "included\n" + yaml.safe_dump(data, sort_keys=True))
    print(f"wrote {REPORT}: {'within' if data['met'] else 'over'} the cells' budgets")
    if shared:
        write_projection()
    return 0


if __name__ == "__main__":
    sys.exit(main())
