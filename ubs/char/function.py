"""Floor 3: does the extracted cell compute what its Verilog model says?

ngspice walks the netlist through every input vector and every single-input transition (a closed walk
over the input cube that takes each directed edge once), and the settled output after each step is
compared with what Icarus computes from the Verilog model for the same sequence.
"""
import itertools
import shutil
import subprocess
from pathlib import Path

from ubs import kit
from ubs.spice import model_lines, run_deck

STEP_NS = 4.0          # hold time per vector, well past the slow corner's delay
SAMPLE_NS = 0.05       # the output is read this long before the next step
SLEW_NS = 0.05
LOAD_F = 5e-15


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


def spice_outputs(netlist, cell, corner_name, run_dir, walk):
    """Settled output of each output pin after each step of the walk, as 0/1 (None when not settled)."""
    corner = kit.corner(corner_name)
    vdd, step = corner["voltage"], STEP_NS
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
            name = f"v_{out.lower()}_{k}"
            names.append(name)
            lines.append(f".meas tran {name} find v({out}) at={(k + 1) * step - SAMPLE_NS:.4f}n")
    lines += [f".tran 0.01n {len(walk) * step}n", ".end"]
    values = run_deck("\n".join(lines) + "\n", run_dir, f"walk_{corner_name}", expect=names)
    result = {}
    for out in cell.outputs:
        seq = []
        for k in range(len(walk)):
            v = values[f"v_{out.lower()}_{k}"]
            seq.append(1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None)
        result[out] = seq
    return result


def verilog_outputs(model_v, cell, run_dir, walk):
    """The Verilog model's output after each step of the same walk, from Icarus (0/1, None for x/z)."""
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


def check(netlist, model_v, cell, corner_name, run_dir):
    """List of mismatches (empty when the extracted netlist computes the model's function)."""
    walk = cube_walk(len(cell.inputs))
    got = spice_outputs(netlist, cell, corner_name, Path(run_dir) / "spice", walk)
    want = verilog_outputs(model_v, cell, Path(run_dir) / "icarus", walk)
    bad = []
    for out in cell.outputs:
        for k, v in enumerate(walk):
            if want[out][k] is None or got[out][k] != want[out][k]:
                inputs = dict(zip(cell.inputs, bits(v, len(cell.inputs))))
                bad.append(f"{corner_name} step {k} {inputs}: {out} spice={got[out][k]} verilog={want[out][k]}")
    return bad


def all_vectors_covered(n):
    walk = cube_walk(n)
    steps = {(a, b) for a, b in zip(walk, walk[1:])}
    return set(walk) == set(range(1 << n)) and len(steps) == n * (1 << n) == len(walk) - 1 and \
        all(bin(a ^ b).count("1") == 1 for a, b in steps) and \
        steps == {(v, v ^ (1 << b)) for v, b in itertools.product(range(1 << n), range(n))}
