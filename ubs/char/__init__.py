"""Floor 3: characterization of a cell netlist at a kit corner (see ubs.char.characterize)."""
from ubs.char import netlist


def facts(cell):
    """What characterization needs of a cell (a ubs.cells.Cell): its outputs {pin: Liberty function}, its inputs,
    and those of them that are not pure gates (they reach a source or drain in the hand-written CDL)."""
    return {"outputs": dict(cell.outputs), "inputs": list(cell.inputs),
            "pass_inputs": netlist.pass_inputs(cell.cdl, cell.name, cell.inputs)}
