"""LVS with the kit's run_lvs.py in deep mode and strict port mode (never --ignore_top_ports_mismatch).

run_lvs.py exits 0 even when the netlists differ, so the verdict is read from its outputs:
exit 0, a log saying "Netlists match" and never "don't match", every circuit pair in the .lvsdb
with status Match, and no error messages ("M(E") in the .lvsdb.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ubs import kit
from ubs.signoff import SignoffError, check_layout, fresh_dir, python_exe, run_tool, tail


@dataclass
class LvsResult:
    match: bool
    reasons: list = field(default_factory=list)  # why it does not match (empty when it does)
    lvsdb: Path = None
    log: Path = None
    extracted: Path = None  # the layout netlist the deck wrote

    @property
    def summary(self) -> str:
        return "LVS match" if self.match else "LVS mismatch: " + "; ".join(self.reasons)


def kit_subckt(name: str, out_path) -> Path:
    """Write the kit CDL's .SUBCKT name ... .ENDS block to out_path (for checks against kit cells)."""
    text = kit.stdcell_cdl().read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s.*?^\.ENDS\b.*?$", text, re.S | re.M | re.I)
    if not m:
        raise SignoffError(f"{kit.stdcell_cdl()}: no subckt {name}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(m.group(0) + "\n")
    return out_path


def circuit_verdicts(lvsdb: Path) -> list:
    """Reasons the .lvsdb shows a mismatch: circuit pairs whose status is not Match, error messages."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except Exception as err:
        return [f"{lvsdb}: unreadable ({str(err).splitlines()[0]})"]
    reasons = []
    pairs = list(lvs.xref().each_circuit_pair())
    if not pairs:
        reasons.append("no circuit pairs in the .lvsdb")
    for pair in pairs:
        if pair.status() != db.NetlistCrossReference.Match:
            names = [c.name if c else "(missing)" for c in (pair.first(), pair.second())]
            reasons.append(f"circuit {names[0]} vs {names[1]}: status {pair.status()}")
    errors = re.findall(r"M\(E [^\n]*", lvsdb.read_text(errors="replace"))
    reasons += [f"lvsdb message {e}" for e in errors[:5]]
    return reasons


def run(gds, netlist, top: str, run_dir) -> LvsResult:
    gds = check_layout(gds, top)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SignoffError(f"{netlist}: no such netlist file")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\s", netlist.read_text(errors="replace"), re.M | re.I):
        raise SignoffError(f"{netlist}: has no .SUBCKT {top}")
    run_dir = fresh_dir(run_dir)
    cmd = [python_exe(), kit.run_lvs(), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
           "--run_mode=deep", f"--run_dir={run_dir}"]
    out = run_dir / "ubs_lvs.out"
    done = run_tool(cmd, run_dir, out.name)
    base = gds.name.split(".")[0]  # run_lvs.py names its outputs after the text before the first dot
    lvsdb, log = run_dir / f"{base}.lvsdb", run_dir / f"{base}.log"
    if not lvsdb.is_file():
        raise SignoffError(f"LVS of {gds} ({top}) against {netlist} gave no .lvsdb (exit {done.returncode}); "
                           f"see {out}:\n{tail(out)}")
    logs = "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log")) + out.read_text(errors="replace")
    reasons = []
    if done.returncode != 0:
        reasons.append(f"run_lvs.py exit {done.returncode}")
    if "Netlists match" not in logs:
        reasons.append("no 'Netlists match' in the log")
    if "don't match" in logs:
        reasons.append("log says netlists don't match")
    reasons += circuit_verdicts(lvsdb)
    extracted = run_dir / f"{base}_extracted.cir"
    return LvsResult(match=not reasons, reasons=reasons, lvsdb=lvsdb, log=log,
                     extracted=extracted if extracted.exists() else None)
