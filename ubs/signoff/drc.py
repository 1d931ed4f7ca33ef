"""DRC with the kit's run_drc.py: deep mode, extra rules on, density off, one thread, fresh run dir.

Violations are counted per rule from the merged .lyrdb (klayout.rdb), never from the exit code; each marker
keeps its box, so a run over a panel of arrangements (ubs.layout.arrange.panel) is split by location (within()).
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
    markers: list = field(default_factory=list)  # [(rule, klayout.db.DBox in um)]

    def within(self, box) -> "DrcResult":
        """The markers inside box (um; a klayout DBox), as a result of their own."""
        inside = [m for m in self.markers if box.contains(m[1].p1) and box.contains(m[1].p2)]
        counts = {}
        for rule, _ in inside:
            counts[rule] = counts.get(rule, 0) + 1
        return DrcResult(counts=counts, lyrdb=self.lyrdb, log=self.log, markers=inside)

    def split(self, regions: dict) -> dict:
        """{label: DrcResult} for each region of a panel, plus 'unattributed' for markers in none of them."""
        out = {label: self.within(box) for label, box in regions.items()}
        placed = {id(m) for r in out.values() for m in r.markers}
        rest = [m for m in self.markers if id(m) not in placed]
        out["unattributed"] = DrcResult(counts={r: sum(1 for q, _ in rest if q == r) for r, _ in rest},
                                        lyrdb=self.lyrdb, log=self.log, markers=rest)
        return out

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


def _box(value):
    """The bounding box (um) of one marker value: an edge pair, a polygon, a box, an edge or a path."""
    for kind in ("edge_pair", "polygon", "box", "edge", "path"):
        if getattr(value, f"is_{kind}")():
            shape = getattr(value, kind)()
            return shape if kind == "box" else shape.bbox()
    return None


def read_markers(lyrdb: Path) -> list:
    """[(rule, DBox)] of every item of a KLayout report database (the box spans all of an item's values)."""
    import klayout.rdb as rdb
    import klayout.db as kdb
    db = rdb.ReportDatabase()
    try:
        db.load(str(lyrdb))
    except Exception as err:
        raise SignoffError(f"{lyrdb}: unreadable DRC report ({str(err).splitlines()[0]})") from None
    markers = []
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).path().replace("'", "")
        box = kdb.DBox()
        for value in item.each_value():
            b = _box(value)
            if b is not None:
                box += b
        markers.append((rule, box))
    return markers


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
    markers = read_markers(reports[0])
    counts = {}
    for rule, _ in markers:
        counts[rule] = counts.get(rule, 0) + 1
    return DrcResult(counts=counts, lyrdb=reports[0], log=run_dir / "ubs_drc.out", markers=markers)
