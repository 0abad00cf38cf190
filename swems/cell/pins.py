"""Capacitance of a three-state output with its driver off, as charge over swing."""

import itertools

from swems.cell import netlist as cell_netlist
from swems.cell.description import CellError

RAMP = 100e-12
# each ramp starts here and its charge is taken until the next one starts
SPAN = 1e-9
STEPS = 2000


def off_states(cell, pin):
    """Every input vector, in binary order, that turns the output off."""
    three_state = cell.three_states.get(pin)
    if three_state is None:
        raise CellError(f"{cell.name}: {pin} has no three_state, so it has no capacitance with the driver off")
    found = [dict(zip(cell.inputs, levels)) for levels in itertools.product((False, True), repeat=len(cell.inputs))
             if three_state(dict(zip(cell.inputs, levels)))]
    if not found:
        raise CellError(f"{cell.name}: no input vector turns {pin} off")
    return found


def render(cell, netlist, pin, vdd, temp, models_line=".include models.spice"):
    """(deck, tags) of one copy of the cell for each off state, its output driven up and back down by a ramp."""
    name = f"{cell.name}_kit"
    times = [SPAN / 10, SPAN / 10 + RAMP, SPAN * 1.1, SPAN * 1.1 + RAMP]
    pwl = f"0 0 {times[0]:.6g} 0 {times[1]:.6g} {vdd:g} {times[2]:.6g} {vdd:g} {times[3]:.6g} 0"
    lines = [f"* swems {pin} capacitance with the driver off, {cell.name}", models_line,
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9", f".temp {temp}", f".param vdd={vdd:g}", "",
             cell_netlist.subcircuit(netlist, name), "", "vdd vdd 0 {vdd}"]
    tags, control = [], []
    for number, state in enumerate(off_states(cell, pin)):
        tag = f"s{number}"
        tags.append((tag, state))
        assigned = {input_pin: "vdd" if level else "0" for input_pin, level in state.items()}
        assigned[pin] = f"{pin.lower()}_{tag}"
        lines += [f"v_{tag} {pin.lower()}_{tag} 0 pwl({pwl})",
                  f"x_{tag} {cell_netlist.port_nodes(cell, netlist, assigned, tag)} {name}"]
        control += [f"meas tran {tag}_rise integ i(v_{tag}) from={times[0]:.6g} to={times[2]:.6g}",
                    f"meas tran {tag}_fall integ i(v_{tag}) from={times[2]:.6g} to={times[2] + SPAN:.6g}"]
    stop = times[2] + SPAN
    names = " ".join(f"{tag}_{edge}" for tag, _ in tags for edge in ("rise", "fall"))
    lines += ["", ".control", f"tran {stop / STEPS:.6g} {stop:.6g}", *control, f"print {names}", ".endc", ".end", ""]
    return "\n".join(lines), tags


def measure(runner, cell, netlist, pin, models, vdd, temp):
    """{capacitance, rise_capacitance, fall_capacitance, states} of the output in farads, each the mean over the
    off states; the source charges the pin on the way up (its current is negative) and takes the charge back on
    the way down."""
    deck, tags = render(cell, netlist, pin, vdd, temp)
    values = runner.run(deck, models, [f"{tag}_{edge}" for tag, _ in tags for edge in ("rise", "fall")])
    rises, falls, states = [], [], []
    for tag, state in tags:
        rise, fall = -values[f"{tag}_rise"] / vdd, values[f"{tag}_fall"] / vdd
        shown = " ".join(f"{input_pin}={int(level)}" for input_pin, level in state.items())
        if not (rise > 0 and fall > 0):
            raise CellError(f"{cell.name}: {pin} at {shown} took {rise:.4g} F on the way up and gave back {fall:.4g} F "
                            "on the way down; a capacitance with the driver off takes charge up and gives it back")
        rises.append(rise)
        falls.append(fall)
        states.append({"inputs": shown, "rise_capacitance": rise, "fall_capacitance": fall})
    rise, fall = sum(rises) / len(rises), sum(falls) / len(falls)
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall, "states": states}


def measure_cell(runner, setup):
    """Measures each three-state output of the cell with its driver off into cell.off_capacitance, once, and returns
    {pin: measurement}."""
    cell = setup.cell
    found = {}
    for pin in cell.three_states:
        found[pin] = measure(runner, cell, setup.netlist, pin, setup.models, setup.vdd, setup.temp)
        cell.off_capacitance[pin] = found[pin]["capacitance"]
    return found


def record_path(build, cell_name):
    from swems.cell import propagate

    return propagate.record_path(build, cell_name, "pins")
