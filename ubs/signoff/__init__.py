"""Floor 2: sign-off wrappers around the kit's own decks and Magic.

  drc.run(gds, top, run_dir) -> DrcResult        kit run_drc.py, extra rules on, density off
  lvs.run(gds, netlist, top, run_dir) -> LvsResult   kit run_lvs.py, strict ports
  pex.extract(gds, top, ports, out_dir) -> (pex, lvs)  Magic, C-only
  originality.equal_kit_cells(gds, top) -> [kit cell names]

Every wrapper checks its inputs first and raises SignoffError naming the file and the cause.
"""
import os
import shutil
import subprocess
from pathlib import Path

from ubs import jobs, kit

MARKER = ".ubs_run"  # a run dir we made; only such dirs (or empty ones) are ever deleted


class SignoffError(RuntimeError):
    """A sign-off tool could not give a verdict (bad input, missing tool, crash)."""


def python_exe() -> str:
    """The Python the kit's run_drc.py / run_lvs.py expect ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE", "")
    if not exe or not shutil.which(exe):
        raise SignoffError(f"PYTHON_EXE={exe or '(unset)'} is not an executable Python for the kit's decks")
    return exe


def check_layout(gds, top: str) -> Path:
    """The GDS as an absolute path; raises SignoffError if it is missing, unreadable or lacks top."""
    import klayout.db as db
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"{gds}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as err:  # klayout raises RuntimeError with its reader's text
        raise SignoffError(f"{gds}: unreadable layout ({str(err).splitlines()[0]})") from None
    if not layout.has_cell(top):
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise SignoffError(f"{gds}: has no cell {top!r} (top cells: {names})")
    return gds


def fresh_dir(run_dir) -> Path:
    """Delete and recreate run_dir, so no old result is ever read. Refuses folders it did not make."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / MARKER).exists():
            raise SignoffError(f"{run_dir}: not empty and not a ubs run dir; refusing to delete it")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / MARKER).write_text("made by ubs.signoff; deleted on the next run\n")
    return run_dir


def run_tool(cmd, run_dir: Path, log_name: str) -> subprocess.CompletedProcess:
    """Run cmd in run_dir with the kit's environment; stdout+stderr go to run_dir/log_name."""
    log = run_dir / log_name
    try:
        with open(log, "w") as out:
            done = jobs.run([str(c) for c in cmd], cwd=run_dir, env=kit.env(), stdout=out,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError as err:
        raise SignoffError(f"{cmd[0]}: tool not found ({err})") from None
    return done


def tail(path: Path, lines=15) -> str:
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"
