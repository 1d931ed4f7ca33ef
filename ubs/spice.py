"""Floor 2: the ngspice deck runner.

A deck prints its results one per line as `name = value` (control-mode `print`); a failed `meas`
prints nothing, so every name the caller expects must be found or SpiceError names the deck.
Each run: .spiceinit copied from the kit beside the deck, the kit's MOS models at the corner's section,
`ngspice -b` under kit.env() (PDK=ihp-sg13g2), one thread (.options num_threads=1 in the deck). With UBS_PROFILE set
(ubs.jobs), a deck's control section ends with `rusage all`, so its log names its iterations and time points.
"""
import os
import re
import shutil
from pathlib import Path

from ubs import files, jobs, kit

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    """ngspice is missing, failed, or a deck did not print a value it was expected to."""


def model_lines(corner: dict) -> str:
    """Deck lines for a corner: the kit's MOS library at the corner's section, temperature, one thread."""
    return (f'.lib "{kit.mos_models()}" {corner["mos_section"]}\n'
            f'.temp {corner["temperature"]}\n'
            ".options num_threads=1 noinit\n")


def parse_values(text: str) -> dict:
    """Every `name = value` line; the last one of a name wins (names are unique in our decks)."""
    found = {}
    for line in text.splitlines():
        m = VALUE_LINE.match(line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    return found


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SpiceError("ngspice is not on PATH; install ngspice (45 or newer, with OSDI) to characterize")
    return exe


def run_deck(deck: str, run_dir, name: str, expect=(), partial=False) -> dict:
    """Write run_dir/name.sp, run it in batch mode, return its printed values (lower-case names).

    Raises SpiceError naming the deck when ngspice fails or any name in `expect` was not printed; with partial,
    a failing run gives what it printed (the caller sees what is missing and retries it)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = run_dir / ".spiceinit"           # runs share a folder: never leave it half-copied for another
    if not init.is_file() or init.read_bytes() != kit.spiceinit().read_bytes():
        files.write_text(init, kit.spiceinit().read_text())
    if os.environ.get("UBS_PROFILE"):
        deck = deck.replace("\n.endc\n", "\nrusage all\n.endc\n")
    deck_path = files.write_text(run_dir / f"{name}.sp", deck)
    proc = jobs.run([ngspice_exe(), "-b", deck_path.name], cwd=run_dir, env=kit.env(), capture_output=True, text=True)
    log = files.write_text(run_dir / f"{name}.out", proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0 and not partial:
        tail = "\n".join((proc.stderr or proc.stdout).splitlines()[-15:])
        raise SpiceError(f"ngspice failed (exit {proc.returncode}) on deck {deck_path}:\n{tail}")
    values = parse_values(proc.stdout)
    missing = [k for k in expect if k.lower() not in values]
    if missing:
        raise SpiceError(f"deck {deck_path} printed no value for {len(missing)} name(s), "
                         f"first {missing[:5]} (a failed meas prints nothing; see {log})")
    return values
