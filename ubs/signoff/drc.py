"""DRC with the kit's run_drc.py: deep mode, extra rules on, density off, one thread, fresh run dir.

Violations are counted per rule from the merged .lyrdb (klayout.rdb), never from the exit code.
"""
from dataclasses import dataclass, field
from pathlib import Path

from ubs import kit
from ubs.signoff import SignoffError, check_layout, fresh_dir, python_exe, run_tool, tail


@dataclass
class DrcResult:
    counts: dict = field(default_factory=dict)  # rule -> number of markers (rules with none are left out)
    lyrdb: Path = None
    log: Path = None

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    @property
    def summary(self) -> str:
        if self.clean:
            return f"DRC clean ({self.lyrdb.name})"
        rules = ", ".join(f"{rule} {n}" for rule, n in sorted(self.counts.items()))
        return f"DRC {self.total} violations: {rules} ({self.lyrdb})"


def count_markers(lyrdb: Path) -> dict:
    """Rule name -> number of items, read from a KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase()
    try:
        db.load(str(lyrdb))
    except Exception as err:
        raise SignoffError(f"{lyrdb}: unreadable DRC report ({str(err).splitlines()[0]})") from None
    counts = {}
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).path().replace("'", "")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run(gds, top: str, run_dir) -> DrcResult:
    gds = check_layout(gds, top)
    run_dir = fresh_dir(run_dir)
    cmd = [python_exe(), kit.run_drc(), f"--path={gds}", f"--topcell={top}", "--run_mode=deep",
           "--no_density", "--density_thr=1", f"--run_dir={run_dir}"]
    done = run_tool(cmd, run_dir, "ubs_drc.out")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise SignoffError(f"DRC of {gds} ({top}) gave no report (exit {done.returncode}); "
                           f"see {run_dir / 'ubs_drc.out'}:\n{tail(run_dir / 'ubs_drc.out')}")
    return DrcResult(counts=count_markers(reports[0]), lyrdb=reports[0], log=run_dir / "ubs_drc.out")
