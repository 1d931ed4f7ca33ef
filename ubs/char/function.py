"""Floor 3: does the extracted cell compute what its Verilog model says?

ngspice walks the netlist through every input vector and every single-input transition (a closed walk
over the input cube that takes each directed edge once), and the settled output after each step is
compared with what Icarus computes from the Verilog model for the same sequence. Each output is read at the end of
each step against 0.8/0.2 VDD, and at mid-step as well: a level that does not already hold there is not settled and
reads as none. The simulated levels are kept beside the run (<run_dir>/walk.json), so a later check of another model
against the same netlist and corner reads them instead of simulating the walk again (check_saved).
"""
import hashlib
import itertools
import json
import math
import shutil
import subprocess
import threading
from pathlib import Path

from ubs import files, kit
from ubs.spice import model_lines, run_deck

# Hold time per vector, by the corner's process. The slowest output of the four cells, at the walk's 5 fF, is within
# 1 % of VDD of its level (measured, 10 ps step) by fast 0.40 ns, typ 0.75 ns, slow 1.39 ns (ubs_fa_2's S) after its
# step starts: each step is 2.5 times that or more, and every run checks that each level already holds at mid-step
# (the four cells' mid-step readings all lie 19 % of VDD or more past the thresholds).
STEP_NS = {"fast": 1.2, "typ": 2.0, "slow": 3.5}
# Max time step: the input ramp. The walk's readings come out as at a 10 ps step (every step, corner and output of the
# four cells within 0.011 % of VDD, measured); at 100 ps the settling tails stretch (slow: 1.4 to 1.8 ns to 1 %).
TMAX_NS = 0.05
SAMPLE_NS = 0.05       # the output is read this long before the next step
SLEW_NS = 0.05
LOAD_F = 5e-15
HIGH, LOW = 0.8, 0.2   # of VDD: a level past neither is none
RECORD = "walk.json"   # the simulated walk, beside its run


class RecordError(ValueError):
    """A saved walk is missing, unreadable or not the walk of this cell, netlist and corner (names the file)."""


def closed_walk(out_edges: dict) -> list:
    """A closed walk from state 0 that takes every directed edge of {state: [next states]} once (Hierholzer; each
    state must have as many edges in as out). The lists are used up."""
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def cube_walk(n):
    """A closed walk over the n-cube that takes every directed edge once: 2^n * n steps."""
    return closed_walk({v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)})


def complete_walk(n: int) -> list:
    """A closed walk over the complete directed graph of the 2^n input states taking every ordered pair of distinct
    states once (single and simultaneous changes): 2^n (2^n - 1) steps, starting and ending at state 0."""
    size = 1 << n
    return closed_walk({v: [u for u in range(size) if u != v][::-1] for v in range(size)})


def tag(v, n) -> str:
    """A state's bits in the cell's input order: '10' is A=1, B=0 for inputs [A, B]."""
    return "".join(map(str, bits(v, n)))


def bits(v, n):
    return [(v >> (n - 1 - i)) & 1 for i in range(n)]     # first input is the most significant bit


def step_ns(corner_name) -> float:
    process = kit.process(corner_name)
    if process not in STEP_NS:
        raise ValueError(f"function walk: no step length for corner {corner_name} (STEP_NS has {sorted(STEP_NS)})")
    return STEP_NS[process]


def simulate(netlist, cell, corner_name, run_dir, walk) -> dict:
    """The walk in ngspice: each output's voltage at mid-step and at the end of each step, as a record (RECORD)."""
    corner = kit.corner(corner_name)
    vdd, step = corner["voltage"], step_ns(corner_name)
    n = len(cell.inputs)
    lines = [f"* function walk of {cell.name} at {corner_name}", model_lines(corner),
             f'.include "{Path(netlist).resolve()}"',
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"X0 {' '.join(cell.ports)} {cell.name}"]
    for out in cell.outputs:
        lines.append(f"C{out} {out} 0 {LOAD_F}")
    for i, pin in enumerate(cell.inputs):
        levels = [vdd * bits(v, n)[i] for v in walk]
        pts = [f"0 {levels[0]}"]
        for k in range(1, len(walk)):           # step k starts at k*step with a ramp of SLEW_NS
            pts += [f"{k * step:.4f}n {levels[k - 1]}", f"{k * step + SLEW_NS:.4f}n {levels[k]}"]
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(pts)})")
    names = []
    for k in range(len(walk)):
        for out in cell.outputs:
            for at, t in (("mid", (k + 0.5) * step), ("end", (k + 1) * step - SAMPLE_NS)):
                name = f"v_{out.lower()}_{at}_{k}"
                names.append(name)
                lines.append(f".meas tran {name} find v({out}) at={t:.4f}n")
    lines += [f".tran {TMAX_NS}n {len(walk) * step:.4f}n 0 {TMAX_NS}n", ".end"]
    values = run_deck("\n".join(lines) + "\n", run_dir, f"walk_{corner_name}", expect=names)
    volts = {out: {at: [values[f"v_{out.lower()}_{at}_{k}"] for k in range(len(walk))] for at in ("mid", "end")}
             for out in cell.outputs}
    record = {"cell": cell.name, "corner": corner_name, "netlist": str(Path(netlist).resolve()),
              "netlist_sha256": sha256(netlist), "inputs": list(cell.inputs), "outputs": list(cell.outputs),
              "vdd": vdd, "step_ns": step, "tmax_ns": TMAX_NS, "walk": list(walk), "volts": volts}
    record["levels"] = levels_of(record)
    return record


def sha256(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def level(v, vdd):
    return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None


def levels_of(record) -> dict:
    """{output: [0/1 after each step, None where the end reads no level or the mid-step reading another]}."""
    vdd, out = record["vdd"], {}
    for o, v in record["volts"].items():
        ends = [level(x, vdd) for x in v["end"]]
        out[o] = [e if level(m, vdd) == e else None for m, e in zip(v["mid"], ends)]
    return out


def load_record(run_dir, cell, corner_name, netlist) -> dict:
    """The walk a build simulated for this cell at this corner (run_dir/RECORD), checked to be the walk of this
    netlist; RecordError naming the file when it is missing, unreadable or of anything else."""
    path = Path(run_dir) / RECORD

    def bad(why):
        return RecordError(f"{path}: {why}; the build writes it beside its walk (rebuild the cell)")

    if not path.is_file():
        raise bad("no saved function walk")
    try:
        rec = json.loads(path.read_text())
        n = len(cell.inputs)
        want = {"cell": cell.name, "corner": corner_name, "inputs": list(cell.inputs),
                "outputs": list(cell.outputs), "walk": cube_walk(n)}
        wrong = [k for k, v in want.items() if rec[k] != v]
        if wrong:
            raise bad(f"not the walk of {cell.name} at {corner_name} ({', '.join(wrong)} differ)")
        if rec["netlist_sha256"] != sha256(netlist):
            raise bad(f"simulated on another netlist than {netlist}")
        if not (isinstance(rec["vdd"], (int, float)) and rec["vdd"] > 0):
            raise bad(f"vdd {rec['vdd']!r} is not a supply")
        if set(rec["volts"]) != set(cell.outputs):
            raise bad(f"volts for {sorted(rec['volts'])}, not {sorted(cell.outputs)}")
        for o, v in rec["volts"].items():
            for at in ("mid", "end"):
                seq = v[at]
                if len(seq) != len(rec["walk"]) or not all(
                        isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in seq):
                    raise bad(f"{o} {at}: {len(seq)} readings, not {len(rec['walk'])} numbers")
        if rec["levels"] != levels_of(rec):
            raise bad("its levels are not those of its voltages")
    except RecordError:
        raise
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise bad(f"unreadable ({type(e).__name__}: {e})") from None
    return rec


_ICARUS = {}               # (model text, cell, walk) -> outputs: one Icarus run per model and walk in a process
_ICARUS_LOCK = threading.Lock()


def verilog_outputs(model_v, cell, run_dir, walk):
    """The Verilog model's output after each step of the same walk, from Icarus (0/1, None for x/z); a model already
    run on this walk in this process (another corner's check) is not run again."""
    key = (Path(model_v).read_text(), cell.name, tuple(cell.inputs), tuple(cell.outputs), tuple(walk))
    with _ICARUS_LOCK:
        if key not in _ICARUS:
            _ICARUS[key] = _icarus(model_v, cell, run_dir, walk)
        return {o: list(v) for o, v in _ICARUS[key].items()}


def _icarus(model_v, cell, run_dir, walk):
    exe = shutil.which("iverilog")
    if not exe or not shutil.which("vvp"):
        raise RuntimeError("iverilog/vvp are not on PATH; install Icarus Verilog to check the function")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    n = len(cell.inputs)
    regs = ", ".join(cell.inputs)
    wires = ", ".join(cell.outputs)
    conn = ", ".join(f".{p}({p})" for p in list(cell.inputs) + list(cell.outputs))
    body = []
    for k, v in enumerate(walk):
        assigns = " ".join(f"{p} = {b};" for p, b in zip(cell.inputs, bits(v, n)))
        shows = " ".join(f'$display("{o} {k} %b", {o});' for o in cell.outputs)
        body.append(f"    {assigns} #10; {shows}")
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg {regs};\n  wire {wires};\n  {cell.name} dut({conn});\n"
          f"  initial begin\n" + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    (run_dir / "tb.v").write_text(tb)
    subprocess.run([exe, "-o", "tb.vvp", "tb.v", str(Path(model_v).resolve())], cwd=run_dir, check=True,
                   capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir, check=True, capture_output=True, text=True).stdout
    result = {o: [None] * len(walk) for o in cell.outputs}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in result:
            result[parts[0]][int(parts[1])] = {"0": 0, "1": 1}.get(parts[2])
    return result


def compare(levels, want, cell, corner_name, walk, volts=None) -> list:
    """Mismatches of the simulated levels against the model's (each naming the step, its inputs and both values)."""
    bad = []
    for out in cell.outputs:
        for k, v in enumerate(walk):
            if want[out][k] is None or levels[out][k] != want[out][k]:
                inputs = dict(zip(cell.inputs, bits(v, len(cell.inputs))))
                why = ""
                if volts and levels[out][k] is None:
                    why = f" (mid-step {volts[out]['mid'][k]:.3f} V, end {volts[out]['end'][k]:.3f} V)"
                bad.append(f"{corner_name} step {k} {inputs}: {out} spice={levels[out][k]}{why} "
                           f"verilog={want[out][k]}")
    return bad


def check(netlist, model_v, cell, corner_name, run_dir):
    """List of mismatches (empty when the extracted netlist computes the model's function); the simulated walk is
    kept in run_dir/RECORD."""
    walk = cube_walk(len(cell.inputs))
    rec = simulate(netlist, cell, corner_name, Path(run_dir) / "spice", walk)
    files.write_text(Path(run_dir) / RECORD, json.dumps(rec, indent=1))
    want = verilog_outputs(model_v, cell, Path(run_dir) / "icarus", walk)
    return compare(rec["levels"], want, cell, corner_name, walk, rec["volts"])


def check_saved(run_dir, model_v, cell, corner_name, netlist, icarus_dir) -> list:
    """check() of another model against the walk a build simulated in run_dir (no ngspice run): its mismatches."""
    rec = load_record(run_dir, cell, corner_name, netlist)
    want = verilog_outputs(model_v, cell, icarus_dir, rec["walk"])
    return compare(rec["levels"], want, cell, corner_name, rec["walk"], rec["volts"])


def all_vectors_covered(n):
    walk = cube_walk(n)
    steps = {(a, b) for a, b in zip(walk, walk[1:])}
    return set(walk) == set(range(1 << n)) and len(steps) == n * (1 << n) == len(walk) - 1 and \
        all(bin(a ^ b).count("1") == 1 for a, b in steps) and \
        steps == {(v, v ^ (1 << b)) for v, b in itertools.product(range(1 << n), range(n))}
