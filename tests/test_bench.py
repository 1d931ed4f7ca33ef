"""make bench (ubs/bench.py): what reports/bench.yaml says and the table prints: each cell's CPU seconds of the full
build and of its tests against its own budget, the shared tests', the load average before and after each cell, the
cores available and the commit measured (with whether the tree had uncommitted changes); a value that cannot be read
is an error. The projection of the release's CI (reports/ci_projection.yaml) from it. Nothing here is timed: the
build and test runs are stood in for."""
import re
import subprocess
import sys

import pytest
import yaml

from ubs import bench, cells, release

RUN = {"wall_s": 1.0, "cpu_s": 2.0, "peak_kb": 1000}


def results(cpu_s=100.0):
    return {"ubs_a": {"build": dict(RUN, cpu_s=cpu_s - 40), "tests": dict(RUN, cpu_s=40.0), "cpu_s": cpu_s,
                      "load_before": [0.5, 0.4, 0.3], "load_after": [3.2, 1.1, 0.6]},
            "ubs_b": {"build": dict(RUN, cpu_s=10.0), "tests": dict(RUN, cpu_s=5.0), "cpu_s": 15.0,
                      "load_before": [3.2, 1.1, 0.6], "load_after": [2.0, 1.0, 0.6]}}


HEAD = {"head": "0123456789abcdef0123456789abcdef01234567", "uncommitted": True, "changed_paths": 3}


def test_report_keeps_what_release_reads_and_states_machine_and_commit(tmp_path):
    budget = bench.budget_cpu_s()
    data = bench.report(results(budget + 1), 3, HEAD)
    assert data["met"] is False and data["cores"] == 3 and data["commit"] == HEAD
    assert set(data["cells"]["ubs_a"]) >= {"build", "tests", "cpu_s", "load_before", "load_after"}
    assert data["measured"].startswith(f"ubs_a {budget + 1} CPU s (build {budget + 1 - 40}, tests 40.0) against "
                                       f"{budget}") and "3 cores" in data["measured"]
    assert "commit 0123456789ab with uncommitted changes" in data["measured"]
    report = tmp_path / "reports" / "bench.yaml"
    report.parent.mkdir()
    report.write_text(yaml.safe_dump(data))
    assert release.evidence(tmp_path, "reports/bench.yaml")["met"] is False
    assert bench.report(results(budget), 3, dict(HEAD, uncommitted=False))["met"] is True


@pytest.mark.parametrize("missing", ["load_before", "load_after", "tests"])
def test_report_refuses_a_cell_missing_a_value(missing):
    r = results()
    r["ubs_b"][missing] = None
    with pytest.raises(ValueError, match=f"bench of ubs_b: no {missing}"):
        bench.report(r, 3, HEAD)


def test_report_refuses_an_unknown_commit():
    with pytest.raises(ValueError, match="the commit measured"):
        bench.report(results(), 3, {"head": "", "uncommitted": False, "changed_paths": 0})
    with pytest.raises(ValueError, match="the commit measured"):
        bench.report(results(), 3, {"head": HEAD["head"], "changed_paths": 0})


def test_table_prints_machine_commit_and_loads():
    text = bench.table(bench.report(results(), 3, HEAD))
    assert f"3 cores available; commit {HEAD['head']}, with uncommitted changes (3 paths)" in text
    row = next(line for line in text.splitlines() if line.startswith("ubs_a "))
    assert re.search(r"\b60\.0\s+40\.0\s+100\.0\s+1\.0\s+0\.50 0\.40 0\.30\s+3\.20 1\.10 0\.60$", row), row
    clean = bench.table(bench.report(results(), 3, dict(HEAD, uncommitted=False, changed_paths=0)))
    assert "clean tree" in clean


def _repo(path):
    def git(*args):
        subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@example.org", *args], cwd=path,
                       check=True, capture_output=True)
    git("init", "-q")
    (path / "a.txt").write_text("a\n")
    git("add", "a.txt")
    git("commit", "-q", "-m", "a")
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=path, capture_output=True, text=True).stdout.strip()


def test_commit_names_head_and_uncommitted_changes(tmp_path, monkeypatch):
    head = _repo(tmp_path)
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    assert bench.commit() == {"head": head, "uncommitted": False, "changed_paths": 0}
    (tmp_path / "a.txt").write_text("b\n")
    (tmp_path / "new.txt").write_text("new\n")
    assert bench.commit() == {"head": head, "uncommitted": True, "changed_paths": 2}


def test_commit_outside_a_repository_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(RuntimeError, match=r"git rev-parse HEAD failed in"):
        bench.commit()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="git is not on PATH"):
        bench.commit()


def test_bench_times_the_full_build_and_reads_the_load_around_each_cell(monkeypatch, tmp_path, capsys):
    """The build is `python3 -m ubs.build NAME --out-root ...` (every Liberty point); the load is read before the
    cell's build and after its tests; main prints the table and writes the report."""
    ran, loads = [], iter([[1.0, 1.0, 1.0], [2.0, 2.0, 2.0], [3.0, 3.0, 3.0], [4.0, 4.0, 4.0]])
    monkeypatch.setattr(bench, "timed", lambda cmd, log: ran.append([str(c) for c in cmd]) or dict(RUN))
    monkeypatch.setattr(bench, "load_average", lambda: next(loads))
    monkeypatch.setattr(bench, "commit", lambda: HEAD)
    monkeypatch.setattr(bench, "REPORT", tmp_path / "bench.yaml")
    assert bench.main(["ubs_a", "ubs_b"]) == 0
    assert ran[0] == [sys.executable, "-m", "ubs.build", "ubs_a", "--out-root", str(bench.BENCH)]
    assert ran[1][:3] == [sys.executable, "-m", "pytest"] and ran[1][-4:] == ["--cell", "ubs_a", "--built-from",
                                                                               str(bench.BENCH)]
    data = yaml.safe_load((tmp_path / "bench.yaml").read_text())
    assert data["cells"]["ubs_a"]["load_before"] == [1.0] * 3 and data["cells"]["ubs_a"]["load_after"] == [2.0] * 3
    assert data["cells"]["ubs_b"]["load_before"] == [3.0] * 3 and data["cells"]["ubs_b"]["load_after"] == [4.0] * 3
    assert data["commit"] == HEAD and data["cores"] == bench.cores()
    assert f"commit {HEAD['head']}" in capsys.readouterr().out


def test_an_unreadable_load_average_is_an_error(monkeypatch):
    def broken():
        raise OSError("no load average here")
    monkeypatch.setattr(bench.os, "getloadavg", broken)
    with pytest.raises(RuntimeError, match="load average cannot be read"):
        bench.load_average()


def test_each_cell_against_its_own_budget_just_inside_and_just_past():
    """A catalogue cell's own budget (the manifest's budgets_cpu_s), else the release's budget_cpu_s; just inside
    passes, just past fails and is the one named, whichever cell it is."""
    own = release.load()["figures"]["ci_cost_per_cell"]["budgets_cpu_s"]
    name, budget = next(iter(own.items()))
    assert bench.budget_cpu_s(name) == budget and bench.budget_cpu_s("ubs_a") == bench.budget_cpu_s()
    for cpu, met in ((budget - 0.1, True), (budget + 0.1, False)):
        r = {name: dict(results()["ubs_a"], cpu_s=cpu), "ubs_b": results()["ubs_b"]}
        data = bench.report(r, 3, HEAD)
        assert data["met"] is met, cpu
        assert data["measured"].startswith(name)
    r = {name: dict(results()["ubs_a"], cpu_s=budget - 0.1), "ubs_b": dict(results()["ubs_b"], cpu_s=1e6)}
    assert bench.report(r, 3, HEAD)["measured"].startswith("ubs_b 1000000.0 CPU s")


def _benched(cells_cpu, shared=50.0):
    return {"cells": {n: {"cpu_s": c} for n, c in cells_cpu.items()}, "shared": {"cpu_s": shared}}


def _manifest(budget_min=60):
    return {"cells": {"ubs_a": {}, "ubs_b": {}, "ubs_new": {"cost_like": "ubs_b"}},
            "figures": {"ci_projection": {"budget_min": budget_min}}}


def test_projection_sums_measured_and_estimated_cells_the_shared_tests_and_the_macro():
    data = bench.project(_manifest(), _benched({"ubs_a": 100.0, "ubs_b": 200.0}))
    assert data["cells"]["ubs_new"] == {"cpu_s": 200.0, "basis": "estimate: as ubs_b (measured)"}
    assert data["cells"]["ubs_a"]["basis"] == "measured (make bench)"
    assert data["total_cpu_s"] == 100 + 200 + 200 + 50 + 50 and data["core_usage"] == 1.0
    assert data["projected_min"] == pytest.approx(600 / 2 / 60, abs=0.05)
    half = bench.project(_manifest(), _benched({"ubs_a": 100.0, "ubs_b": 200.0}), {"cpu_s": 100.0, "wall_s": 100.0})
    assert half["core_usage"] == 0.5 and half["projected_min"] == pytest.approx(600 / 60, abs=0.05)


def test_projection_gate_just_inside_and_just_past():
    benched = _benched({"ubs_a": 100.0, "ubs_b": 200.0})      # 600 CPU s: 5 minutes on 2 cores
    assert bench.project(_manifest(5.01), benched)["met"] is True
    assert bench.project(_manifest(4.99), benched)["met"] is False


def test_projection_refuses_what_it_cannot_cost():
    with pytest.raises(ValueError, match=r"cell ubs_b is not benched and its cost_like \(None\)"):
        bench.project(_manifest(), _benched({"ubs_a": 100.0}))
    astray = _manifest()
    astray["cells"]["ubs_new"]["cost_like"] = "ubs_gone"
    with pytest.raises(ValueError, match=r"cell ubs_new is not benched and its cost_like \(ubs_gone\)"):
        bench.project(astray, _benched({"ubs_a": 100.0, "ubs_b": 200.0}))
    with pytest.raises(ValueError, match="no shared tests benched"):
        bench.project(_manifest(), {"cells": {"ubs_a": {"cpu_s": 1.0}, "ubs_b": {"cpu_s": 1.0}}})


def test_every_cell_not_built_is_costed_as_a_built_one():
    m = release.load()
    built = set(cells.names())
    for name, item in m["cells"].items():
        if name not in built:
            assert item.get("cost_like") in built, name
