"""Floor 3: characterization of a cell netlist at a kit corner (see ubs.char.characterize)."""


def facts(cell):
    """What characterization needs of a cell (a ubs.cells.Cell): its output, inputs and function."""
    (output, function), = cell.outputs.items()
    return {"output": output, "inputs": list(cell.inputs), "function": function}
