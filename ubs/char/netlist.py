"""A cell netlist made ready for ngspice: CDL (M lines) or an extracted netlist (X lines + C lines).

SPICE names are case-blind, so an internal node spelled like a port in another case ('a' beside port 'A')
would short to that port in ngspice; such nodes are renamed '<name>_int' (and reported).
"""
import re
from pathlib import Path


def _logical_lines(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def _node_count(fields):
    """How many fields after the instance name are nodes."""
    kind = fields[0][0].upper()
    if kind in "CRLVI":
        return 2
    if kind == "M":
        return 4
    if kind == "X":
        plain = [f for f in fields[1:] if "=" not in f]
        return len(plain) - 1   # the last plain field is the subckt name
    return 0


def load_cell(path, cell: str) -> dict:
    """{'name', 'text': ngspice subckt text, 'ports': [port names in order], 'renamed': {old: new}}."""
    lines = _logical_lines(Path(path).read_text())
    start = next((i for i, l in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\b", l, re.I)), None)
    if start is None:
        raise ValueError(f"{path} has no .subckt {cell}")
    end = next(i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    ports = lines[start].split()[2:]
    port_by_lower = {p.lower(): p for p in ports}
    renamed, body = {}, []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] in "*$":
            continue
        n = _node_count(fields)
        for k in range(1, 1 + n):
            node = fields[k]
            if node.lower() in port_by_lower and node != port_by_lower[node.lower()]:
                renamed[node] = fields[k] = node + "_int"
        if fields[0][0].upper() == "M":   # the kit's MOS models are subcircuits
            fields[0] = "X" + fields[0]
        body.append(" ".join(fields))
    text = "\n".join([lines[start]] + body + [".ends"]) + "\n"
    return {"name": cell, "text": text, "ports": ports, "renamed": renamed}


def load_hierarchy(path, cell: str) -> dict:
    """load_cell() of `cell`, its text preceded by every other subckt of the file (a composite of kit cells)."""
    top = load_cell(path, cell)
    names = re.findall(r"^\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)
    others = [load_cell(path, n)["text"] for n in dict.fromkeys(names) if n.lower() != cell.lower()]
    return {**top, "text": "".join(others) + top["text"]}


def pass_inputs(path, cell: str, inputs) -> list:
    """The inputs that reach a MOS source or drain in the subckt (not pure gates): their driver feeds the output
    through the cell, so they are characterized with a live driver in the deck (ubs.char.bench)."""
    text = load_cell(path, cell)["text"]
    wanted = {p.lower(): p for p in inputs}
    found = set()
    for line in text.splitlines()[1:-1]:
        fields = line.split()
        if fields and fields[0][0].upper() == "X" and any(m in line for m in ("nmos", "pmos")):
            d, _, s = fields[1:4]
            found |= {wanted[n.lower()] for n in (d, s) if n.lower() in wanted}
    return [p for p in inputs if p in found]
