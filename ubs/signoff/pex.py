"""Parasitic extraction with Magic (kit magicrc, extract style ngspice()), capacitance only.

Two netlists per cell, ports in the caller's order (the order of the hand-written subckt):
  <top>.pex.spice  devices + every coupling/ground capacitance (ext2spice cthresh 0, no resistors)
  <top>.lvs.spice  devices only (ext2spice lvs), for LVS of the extracted netlist
The installed Magic counts sidewall capacitance twice (fixed upstream in 8.3.679) and its R+C mode
double-counts coupling caps, hence C-only; the header names the Magic version.
Magic's ngspice() style already writes MOS devices as X instances of sg13_lv_nmos/pmos (the kit
models them as subcircuits, so an M line would fail); ngspice_ready() checks that and rewrites any
M line defensively.
"""
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ubs import jobs, kit
from ubs.signoff import SignoffError, check_layout

MODELS = (kit.NMOS, kit.PMOS)


def magic_version() -> str:
    try:
        out = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SignoffError("magic: tool not found on PATH") from None
    return out.stdout.strip() or "unknown"


def script(gds: Path, top: str, ports: list) -> str:
    lines = [f"gds read {{{gds}}}", f"load {top}", "select top cell"]
    lines += [f"port {name} index {i}" for i, name in enumerate(ports, 1)]
    lines += ["extract style ngspice()", "extract all",
              "ext2spice format ngspice", "ext2spice cthresh 0", "ext2spice subcircuit top on",
              f"ext2spice -o {top}.pex.spice", "ext2spice lvs", f"ext2spice -o {top}.lvs.spice",
              "quit -noprompt"]
    return "\n".join(lines) + "\n"


def ngspice_ready(text: str, source: str) -> str:
    """Device lines as ngspice needs them: X instances of the kit's MOS subcircuits.

    An M line (a MOSFET primitive) would not find the kit's subcircuit models, so it becomes X;
    any other device or model name is an error, as ngspice could not simulate it as the kit does.
    """
    out = []
    known = set(MODELS) | set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))  # hierarchy is fine
    for line in text.splitlines():
        head = line[:1].upper()
        if head == "M":
            line = "X" + line[1:]
            head = "X"
        if head == "X":
            words = [w for w in line.split() if "=" not in w]
            if words[-1] not in known:
                raise SignoffError(f"{source}: device {words[0]} uses {words[-1]}, not one of {MODELS}")
        elif head and head in "RDQLJKEFGHBSWTUVI":
            raise SignoffError(f"{source}: unexpected device line {line!r}")
        out.append(line)
    return "\n".join(out) + "\n"


def canonical(text: str) -> str:
    """Capacitors in one order, whatever order Magic wrote them in (it varies from run to run): sorted by their
    nodes and value and numbered in that order, in the places the capacitor lines had. The same layout then gives
    the same netlist, and the same simulation to the last digit."""
    lines = text.splitlines()
    where = [k for k, l in enumerate(lines) if l[:1].upper() == "C"]
    caps = sorted(lines[k].split()[1:] for k in where)
    for n, (k, fields) in enumerate(zip(where, caps)):
        lines[k] = " ".join([f"C{n}"] + fields)
    return "\n".join(lines) + "\n"


def check_ports(text: str, top: str, ports: list, source: str):
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise SignoffError(f"{source}: no .subckt {top}")
    got = m.group(1).split()
    if got != list(ports):
        raise SignoffError(f"{source}: ports {got}, expected {list(ports)}")


def extract(gds, top: str, ports: list, out_dir) -> tuple:
    """Extract top from gds; returns (pex_netlist_path, lvs_netlist_path) in out_dir."""
    gds = check_layout(gds, top)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    version = magic_version()
    work = Path(tempfile.mkdtemp(prefix=f".{top}.magic.", dir=out_dir))
    try:
        (work / "extract.tcl").write_text(script(gds, top, ports))
        cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "extract.tcl"]
        with open(work / "magic.out", "w") as log:
            jobs.run(cmd, cwd=work, env=kit.env(), stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
        log_text = (work / "magic.out").read_text(errors="replace")
        for bad in ("No port found", "couldn't be read", "nothing here to extract"):
            if bad in log_text:
                line = next(l for l in log_text.splitlines() if bad in l)
                raise SignoffError(f"Magic on {gds} ({top}): {line.strip()}; see {work / 'magic.out'}")
        results = []
        for kind, name in (("coupling and ground capacitance, cthresh 0", f"{top}.pex.spice"),
                           ("devices only (ext2spice lvs), no parasitics", f"{top}.lvs.spice")):
            made = work / name
            if not made.is_file():
                raise SignoffError(f"Magic on {gds} ({top}) wrote no {name}; see {work / 'magic.out'}")
            text = canonical(ngspice_ready(made.read_text(), str(made)))
            check_ports(text, top, ports, str(made))
            tmp = out_dir / (name + ".tmp")
            tmp.write_text(f"* {top}: extracted by Magic {version} (extract style ngspice(), kit magicrc) "
                           f"from {gds.name}\n* C-only: {kind}; no resistors. "
                           "Magic <8.3.679 counts sidewall C twice.\n" + text)
            results.append((tmp, out_dir / name))
        for tmp, final in results:  # only after both are good
            tmp.replace(final)
    except BaseException:
        for leftover in out_dir.glob(f"{top}.*.spice.tmp"):
            leftover.unlink()
        raise  # the work dir is kept for its magic.out
    shutil.rmtree(work)
    return results[0][1], results[1][1]
