"""The DC truth table of a combinational cell's transistor netlist against its function."""

import itertools

from swems import benches
from swems.cell import netlist as cell_netlist
from swems.cell.description import CellError

# an output counts as a logic level within this share of the supply from its rail
LEVEL = 0.1


def rows(cell):
    """Every input vector as {pin: level}, in binary order of the inputs."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((False, True), repeat=len(cell.inputs))]


def render(cell, netlist, vdd, temp, models_line=".include models.spice"):
    name = f"{cell.name}_kit"
    found = []
    for number, vector in enumerate(rows(cell)):
        tag = f"v{number}"
        nodes = cell_netlist.port_nodes(cell, netlist, {pin: "vdd" if level else "0" for pin, level in vector.items()},
                                        tag)
        found.append({"tag": tag, "nodes": nodes, "outputs": list(cell.outputs)})
    return benches._environment.get_template("truth.sp.j2").render(
        title=f"swems truth table {cell.name}", models_line=models_line, temp=temp, vdd=f"{vdd:g}",
        subcircuit=cell_netlist.subcircuit(netlist, name), name=name, rows=found)


def wanted(cell):
    return [f"v{number}_{output.lower()}" for number in range(len(rows(cell))) for output in cell.outputs]


def judge(cell, values, vdd):
    """Refuses a netlist whose output differs from the function at any input vector, naming the first."""
    for number, vector in enumerate(rows(cell)):
        for output, function in cell.outputs.items():
            level = values[f"v{number}_{output.lower()}"]
            expected = function(vector)
            rail = vdd if expected else 0.0
            if not abs(level - rail) <= LEVEL * vdd:
                shown = " ".join(f"{pin}={int(value)}" for pin, value in vector.items())
                raise CellError(f"{cell.name}: at {shown} the transistor netlist puts {output} at {level:.4g} V, and "
                                f"its function {function.text!r} gives {int(expected)}")


def check(runner, cell, netlist, models, vdd, temp):
    deck = render(cell, netlist, vdd, temp)
    judge(cell, runner.run(deck, models, wanted(cell)), vdd)
