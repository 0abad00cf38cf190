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
# a disable copy's driven output must be this close to its rail before the edge
DRIVEN = 0.2
RELTOL = 1e-5
TRTOL = 1
# time points of the transient at least, through its step limit
POINTS = 500
EDGES, TABLES = description.EDGES, description.TABLES
# a disable copy's output is pulled to the other rail through this resistance, and its delay ends where the output has
# moved DISABLE_MOVE of the supply from its driven level; 100 kOhm keeps einvp_1's driven level within 8% of its rail
DISABLE_PULL = 100e3
DISABLE_MOVE = 0.1
# an enable copy's output is held at its start through this conductance in siemens, released over this time
HOLD = 1e-3
HOLD_UNTIL = (LEAD / 4, LEAD / 2)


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

    @property
    def disable(self):
        return self.arc.three_state == "disable"

    def tables(self, edge):
        return description.edge_tables(self.arc, edge)

    def names(self):
        found = [f"{self.head}_start"] if self.checks else []
        for number, edge in enumerate(self.edges):
            found += [f"{self.head}_{table}" for table in self.tables(edge)]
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


def _copy_lines(cell, netlist, copy, window, vdd):
    """(nodes, pwl, measures, output level before the first edge in volts, extra lines) of one copy."""
    arc = copy.arc
    for first, second in zip(copy.edges, copy.edges[1:]):
        if first == second:
            raise CellError(f"copy {copy.tag}: an output can't {first} twice in a row")
    if arc.three_state and len(copy.edges) > 1:
        raise CellError(f"copy {copy.tag}: a three-state copy makes one output edge, not {len(copy.edges)}")
    state = description.edge_state(cell, arc, copy.edges[0])
    assigned = {pin: "vdd" if level else "0" for pin, level in state["side"].items()}
    assigned |= {arc.related_pin: f"in_{copy.tag}", arc.pin: f"out_{copy.tag}"}
    nodes = cell_netlist.port_nodes(cell, netlist, assigned, copy.tag)
    related_rises = state["related_rises"]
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
    extra = []
    # An enabled output starts at the other rail. A conductance holds it there through the operating point and lets
    # it go before the edge; .ic would be lost where ngspice falls back on its transient operating point.
    if arc.three_state == "enable":
        start_level = 0.0 if state["end"] else vdd
        extra += [f"v_hold_{tag} hold_{tag} 0 pwl(0 1 {HOLD_UNTIL[0]:.6g} 1 {HOLD_UNTIL[1]:.6g} 0)",
                  f"b_hold_{tag} out_{tag} 0 i = v(hold_{tag}) * (v(out_{tag}) - {start_level:g}) * {HOLD:g}"]
    elif arc.three_state == "disable":
        start_level = vdd if state["start"] else 0.0
        extra.append(f"r_{tag} out_{tag} {'0' if state['start'] else 'vdd'} {DISABLE_PULL:g}")
    else:
        start_level = vdd if state["start"] else 0.0
    # a disable copy's delay ends at a level taken from its start, under the copy's own tag where nothing prints it
    level_name = f"{head}_start" if copy.checks else f"{tag}_level"
    measures = [f"{level_name} find v(out_{tag}) at={starts[0]:.6g}"] if copy.checks or copy.disable else []
    input_edge = "rise" if related_rises else "fall"
    ends = starts[1:] + [window.stop(len(copy.edges))]
    for number, edge in enumerate(copy.edges):
        # the n-th output edge of a kind follows the n-th input edge of its kind
        count = copy.edges[:number + 1].count(edge)
        delay = TABLES[edge][0]
        if copy.disable:
            # 0 to Z rises from the driven low level, 1 to Z falls from the driven high level
            measures.append(f"let {tag}_end = {level_name} {'+' if edge == 'rise' else '-'} {DISABLE_MOVE * vdd:g}")
            measures.append(f"{head}_{delay} trig v(in_{tag}) val={half:g} {input_edge}={count} "
                            f"targ v(out_{tag}) val=$&{tag}_end {edge}={count}")
        else:
            transition = TABLES[edge][1]
            measures.append(f"{head}_{delay} trig v(in_{tag}) val={half:g} {input_edge}={count} "
                            f"targ v(out_{tag}) val={half:g} {edge}={count}")
            first, last = (low, high) if edge == "rise" else (high, low)
            measures.append(f"{head}_{transition} trig v(out_{tag}) val={first:g} {edge}={count} "
                            f"targ v(out_{tag}) val={last:g} {edge}={count}")
        if copy.checks:
            measures.append(f"{head}_settle{number} find v(out_{tag}) at={ends[number] * (1 - 1e-6):.9g}")
        input_edge = other(input_edge)
    return nodes, pwl, measures, start_level, extra


def capacitor(cell, copy):
    """The load capacitor of a copy in farads: its load index, less the output's own capacitance with the driver off
    where the output has three states, because OpenSTA adds that pin capacitance to the net."""
    pin = copy.arc.pin
    if pin not in cell.three_states:
        return copy.load
    if pin not in cell.off_capacitance:
        raise CellError(f"{cell.name}: the capacitance of {pin} with the driver off has not been measured, and a load "
                        f"index of a three-state output is the net's whole load")
    value = copy.load - cell.off_capacitance[pin]
    if not value > 0:
        raise CellError(f"copy {copy.tag}: the load index {copy.load:.4g} F is not above the capacitance "
                        f"{cell.off_capacitance[pin]:.4g} F of {pin} with the driver off")
    return value


def render(cell, netlist, copies, subcircuits, window, *, title, models_line, vdd, temp=25, reltol=RELTOL):
    """Deck text and {copy tag: output level in volts before its first edge} of the copies."""
    rendered, starts = [], {}
    count = max(len(copy.edges) for copy in copies)
    stop = window.stop(count)
    for copy in copies:
        nodes, pwl, measures, start_level, extra = _copy_lines(cell, netlist, copy, window, vdd)
        starts[copy.tag] = start_level
        rendered.append({"tag": copy.tag, "text": copy.text or f"{copy.arc.name} at {copy.slew:.4g} s, {copy.load:.4g} F",
                         "pwl": pwl, "nodes": nodes, "subcircuit": copy.subcircuit,
                         "load": f"{capacitor(cell, copy):.6g}", "measures": measures, "names": copy.names(),
                         "extra": extra})
    text = benches._environment.get_template("cell.sp.j2").render(
        title=title, models_line=models_line, reltol=reltol, trtol=TRTOL, temp=temp, vdd=f"{vdd:g}", subcircuits=subcircuits,
        copies=rendered, step=f"{stop / POINTS:.6g}", stop=f"{stop:.6g}")
    return text, starts


def read(copies, values, starts, vdd):
    """{tag: {table: seconds}} of each copy; a copy whose output did not start or settle where it should is refused.
    A disable copy's output starts at its driven level, which the pull resistor moves off the rail by up to DRIVEN of
    the supply, and ends DISABLE_MOVE of the supply or more from it."""
    found = {}
    for copy in copies:
        level = starts[copy.tag]
        start = values[f"{copy.head}_start"] if copy.checks else None
        band = DRIVEN if copy.disable else SETTLED
        if start is not None and not abs(start - level) <= band * vdd:
            where = f"within {DRIVEN:.0%} of the supply from its driven rail" if copy.disable else "at its rail"
            raise CellError(f"copy {copy.tag} ({copy.arc.name}): the output starts at {start:.4g} V, not {where} "
                            f"{level:g} V")
        figures = {}
        for number, edge in enumerate(copy.edges):
            if copy.checks:
                settled = values[f"{copy.head}_settle{number}"]
                if copy.disable:
                    # 0 to Z is pulled up from its driven low, 1 to Z down from its driven high
                    if not (settled - start if edge == "rise" else start - settled) >= DISABLE_MOVE * vdd:
                        raise CellError(f"copy {copy.tag} ({copy.arc.name}): at the end the output stands at "
                                        f"{settled:.4g} V, less than {DISABLE_MOVE:.0%} of the supply from its driven "
                                        f"level {start:.4g} V")
                else:
                    rail = vdd if edge == "rise" else 0.0
                    if not abs(settled - rail) <= SETTLED * vdd:
                        raise CellError(f"copy {copy.tag} ({copy.arc.name}): after the output's {edge} it stands at "
                                        f"{settled:.4g} V, not within {SETTLED:.0%} of {rail:g} V, so the window is "
                                        "too short")
            for table in copy.tables(edge):
                value = values[f"{copy.head}_{table}"]
                if not math.isfinite(value) or (table == TABLES[edge][1] and value <= 0):
                    raise CellError(f"copy {copy.tag} ({copy.arc.name}): {table} is {value!r}")
                figures[table] = value
        found[copy.tag] = figures
    return found


def wanted(copies):
    return [name for copy in copies for name in copy.names()]
