"""The DC truth table of a combinational cell's transistor netlist against its function."""

import itertools

from swems import benches
from swems.cell import netlist as cell_netlist
from swems.cell.description import CellError

# an output counts as a logic level within this share of the supply from its rail
LEVEL = 0.1
# A three-state output is read twice, pulled to each rail through this resistance: driven, it stays at its level;
# off, it follows the pull.
PULL = 1e6
PULLS = (("d", "0"), ("u", "vdd"))


def rows(cell):
    """Every input vector as {pin: level}, in binary order of the inputs."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((False, True), repeat=len(cell.inputs))]


def _copies(cell):
    """(tag, input vector, pull rail or None) of every copy: one a vector, or two where an output has three states."""
    found = []
    for number, vector in enumerate(rows(cell)):
        if cell.three_states:
            found += [(f"v{number}{letter}", vector, rail) for letter, rail in PULLS]
        else:
            found.append((f"v{number}", vector, None))
    return found


def render(cell, netlist, vdd, temp, models_line=".include models.spice"):
    name = f"{cell.name}_kit"
    found = []
    for tag, vector, rail in _copies(cell):
        nodes = cell_netlist.port_nodes(cell, netlist, {pin: "vdd" if level else "0" for pin, level in vector.items()},
                                        tag)
        extra = [f"r_{pin.lower()}_{tag} {pin.lower()}_{tag} {rail} {PULL:g}" for pin in cell.three_states] if rail else []
        found.append({"tag": tag, "nodes": nodes, "outputs": list(cell.outputs), "extra": extra})
    return benches._environment.get_template("truth.sp.j2").render(
        title=f"swems truth table {cell.name}", models_line=models_line, temp=temp, vdd=f"{vdd:g}",
        subcircuit=cell_netlist.subcircuit(netlist, name), name=name, rows=found)


def wanted(cell):
    return [f"{tag}_{output.lower()}" for tag, _, _ in _copies(cell) for output in cell.outputs]


def judge(cell, values, vdd):
    """Refuses a netlist whose output differs from the function at any input vector, naming the first. Where the
    output's three_state holds, it must follow each pull instead."""
    for tag, vector, rail in _copies(cell):
        for output, function in cell.outputs.items():
            level = values[f"{tag}_{output.lower()}"]
            off = output in cell.three_states and cell.three_states[output](vector)
            expected = (rail == "vdd") if off else function(vector)
            wanted_level = vdd if expected else 0.0
            if not abs(level - wanted_level) <= LEVEL * vdd:
                shown = " ".join(f"{pin}={int(value)}" for pin, value in vector.items())
                pulled = f" pulled to {'the supply' if rail == 'vdd' else 'ground'}" if rail else ""
                said = (f"its three_state {cell.three_states[output].text!r} leaves it to the pull" if off
                        else f"its function {function.text!r} gives {int(expected)}")
                raise CellError(f"{cell.name}: at {shown} the transistor netlist puts {output}{pulled} at {level:.4g} V, "
                                f"and {said}")


def check(runner, cell, netlist, models, vdd, temp):
    deck = render(cell, netlist, vdd, temp)
    judge(cell, runner.run(deck, models, wanted(cell)), vdd)
