"""Transient decks of cell copies: one input ramp and one load a copy, delay at 50% and slew from 20 to 80%."""

import dataclasses
import math

from swems import benches
from swems.cell import description, netlist as cell_netlist
from swems.cell.description import CellError

# Liberty's thresholds of the kit's library
DELAY_AT = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# a straight ramp spends this share of its time between the slew thresholds
RAMP_SHARE = SLEW_HIGH - SLEW_LOW
LEAD = 50e-12
# the output must be this close to its rail before an input edge and at the end
SETTLED = 0.02
RELTOL = 1e-5
TRTOL = 1
# time points of the transient at least, through its step limit
POINTS = 500
EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def other(edge):
    return "fall" if edge == "rise" else "rise"


@dataclasses.dataclass
class Copy:
    """One cell instance: its arc, input slew (s), load (F), output edges in the order measured, and subcircuit."""

    tag: str
    arc: object
    slew: float
    load: float
    edges: tuple
    subcircuit: str
    text: str = ""
    # names of the measures start with prefix (default the tag); checks adds the start and settle levels
    prefix: str = ""
    checks: bool = True

    @property
    def head(self):
        return self.prefix or self.tag

    def names(self):
        found = [f"{self.head}_start"] if self.checks else []
        for number, edge in enumerate(self.edges):
            found += [f"{self.head}_{TABLES[edge][0]}", f"{self.head}_{TABLES[edge][1]}"]
            if self.checks:
                found.append(f"{self.head}_settle{number}")
        return found


@dataclasses.dataclass
class Window:
    """Times of every deck of a cell: the first input edge starts at LEAD, each further one half later."""

    half: float

    def starts(self, count):
        return [LEAD + number * self.half for number in range(count)]

    def stop(self, count):
        return LEAD + count * self.half


def ramp(slew):
    return slew / RAMP_SHARE


def _output_start(cell, arc, first_edge):
    sense = description.edges(cell, arc)
    # the output edge that the related pin's rise gives
    rising = "rise" if sense["high"] else "fall"
    related_rises = first_edge == rising
    return related_rises, (sense["low"] if related_rises else sense["high"])


def _copy_lines(cell, netlist, copy, window, vdd):
    """(nodes, pwl, measures, output starts high) of one copy."""
    arc = copy.arc
    related_rises, start_high = _output_start(cell, arc, copy.edges[0])
    for first, second in zip(copy.edges, copy.edges[1:]):
        if first == second:
            raise CellError(f"copy {copy.tag}: an output can't {first} twice in a row")
    assigned = {pin: "vdd" if level else "0" for pin, level in arc.side_values(cell).items()}
    assigned |= {arc.related_pin: f"in_{copy.tag}", arc.pin: f"out_{copy.tag}"}
    nodes = cell_netlist.port_nodes(cell, netlist, assigned, copy.tag)
    level = vdd if not related_rises else 0.0
    points = [(0.0, level)]
    starts = window.starts(len(copy.edges))
    width = ramp(copy.slew)
    if width >= window.half:
        raise CellError(f"copy {copy.tag}: a ramp of {width:.4g} s does not fit a half window of {window.half:.4g} s")
    for start in starts:
        points.append((start, level))
        level = vdd - level
        points.append((start + width, level))
    pwl = " ".join(f"{time:.6g} {value:g}" for time, value in points)

    tag, head, half = copy.tag, copy.head, vdd * DELAY_AT
    low, high = vdd * SLEW_LOW, vdd * SLEW_HIGH
    measures = [f"{head}_start find v(out_{tag}) at={starts[0]:.6g}"] if copy.checks else []
    input_edge = "rise" if related_rises else "fall"
    ends = starts[1:] + [window.stop(len(copy.edges))]
    for number, edge in enumerate(copy.edges):
        # the n-th output edge of a kind follows the n-th input edge of its kind
        count = copy.edges[:number + 1].count(edge)
        delay, transition = TABLES[edge]
        measures.append(f"{head}_{delay} trig v(in_{tag}) val={half:g} {input_edge}={count} "
                        f"targ v(out_{tag}) val={half:g} {edge}={count}")
        first, last = (low, high) if edge == "rise" else (high, low)
        measures.append(f"{head}_{transition} trig v(out_{tag}) val={first:g} {edge}={count} "
                        f"targ v(out_{tag}) val={last:g} {edge}={count}")
        if copy.checks:
            measures.append(f"{head}_settle{number} find v(out_{tag}) at={ends[number] * (1 - 1e-6):.9g}")
        input_edge = other(input_edge)
    return nodes, pwl, measures, start_high


def render(cell, netlist, copies, subcircuits, window, *, title, models_line, vdd, temp=25, reltol=RELTOL):
    """Deck text and {copy tag: output starts high} of the copies."""
    rendered, starts = [], {}
    count = max(len(copy.edges) for copy in copies)
    stop = window.stop(count)
    for copy in copies:
        nodes, pwl, measures, start_high = _copy_lines(cell, netlist, copy, window, vdd)
        starts[copy.tag] = start_high
        rendered.append({"tag": copy.tag, "text": copy.text or f"{copy.arc.name} at {copy.slew:.4g} s, {copy.load:.4g} F",
                         "pwl": pwl, "nodes": nodes, "subcircuit": copy.subcircuit, "load": f"{copy.load:.6g}",
                         "measures": measures, "names": copy.names()})
    text = benches._environment.get_template("cell.sp.j2").render(
        title=title, models_line=models_line, reltol=reltol, trtol=TRTOL, temp=temp, vdd=f"{vdd:g}", subcircuits=subcircuits,
        copies=rendered, step=f"{stop / POINTS:.6g}", stop=f"{stop:.6g}")
    return text, starts


def read(copies, values, starts, vdd):
    """{tag: {table: seconds}} of each copy; a copy whose output did not start or settle at its rail is refused."""
    found = {}
    for copy in copies:
        start = values[f"{copy.head}_start"]
        level = vdd if starts[copy.tag] else 0.0
        if not abs(start - level) <= SETTLED * vdd:
            raise CellError(f"copy {copy.tag} ({copy.arc.name}): the output starts at {start:.4g} V, not at its rail "
                            f"{level:g} V")
        figures = {}
        for number, edge in enumerate(copy.edges):
            level = vdd if edge == "rise" else 0.0
            settled = values[f"{copy.head}_settle{number}"]
            if not abs(settled - level) <= SETTLED * vdd:
                raise CellError(f"copy {copy.tag} ({copy.arc.name}): after the output's {edge} it stands at "
                                f"{settled:.4g} V, not within {SETTLED:.0%} of {level:g} V, so the window is too short")
            delay, transition = TABLES[edge]
            for table in TABLES[edge]:
                value = values[f"{copy.head}_{table}"]
                if not math.isfinite(value) or (table == transition and value <= 0):
                    raise CellError(f"copy {copy.tag} ({copy.arc.name}): {table} is {value!r}")
                figures[table] = value
        found[copy.tag] = figures
    return found


def wanted(copies):
    return [name for copy in copies for name in copy.names()]
