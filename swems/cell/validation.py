"""The validation deck that signoff runs with the kit's mismatch, and the interpolated sigmas it is judged against."""

from swems.cell import description, tables, timing
from swems.cell.description import CellError

SAMPLES = 200


def point_name(arc, number):
    return f"{arc.name.lower()}_p{number}"


def copies(cell, arcs):
    """One copy of the kit's cell for each arc, validation point and output edge, each with its own ramp and load."""
    found = []
    for arc in arcs:
        for number, (slew, load) in enumerate(cell.points):
            for edge in timing.EDGES:
                head = point_name(arc, number)
                found.append(timing.Copy(f"{head}_{edge[0]}", arc, slew * 1e-9, load * 1e-12, (edge,), cell.name,
                                         text=f"{arc.name} output {edge} at {slew:g} ns and {load:g} pF",
                                         prefix=head, checks=False))
    return found


def deck(cell, netlist, arcs, window, vdd, note=""):
    text, _ = timing.render(cell, netlist, copies(cell, arcs), [], window,
                            title=f"{cell.name} validation: one copy per arc, point and output edge"
                                  + (f"; {note}" if note else ""),
                            models_line="* signoff supplies the models and the cell", vdd=vdd, temp=None)
    return text


def figures(cell, arcs):
    """(figure, table, arc, point number) of every validated figure."""
    found = []
    for arc in arcs:
        for number in range(len(cell.points)):
            for edge in timing.EDGES:
                for table in description.edge_tables(arc, edge):
                    found.append((f"{point_name(arc, number)}_{table}", table, arc, number))
    return found


def predictions(cell, arcs, records):
    """{figure: (sigma, nominal)} in seconds, interpolated from each arc's sensitivity record."""
    found = {}
    for figure, table, arc, number in figures(cell, arcs):
        record = records.get(arc.name)
        if record is None:
            raise CellError(f"{cell.name} arc {arc.name} has no sensitivity record")
        slew, load = cell.points[number]
        found[figure] = (tables.sigma_at(record, table, slew, load), tables.nominal_at(record, table, slew, load))
    return found
