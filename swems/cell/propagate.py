"""First-order propagation of the switching sets through a cell: a nominal copy and one copy per transistor at plus
and minus one sigma of its draw, every copy of a grid point in one deck, so all of them share the solver's time
points."""

import dataclasses
import hashlib
import json
import math
from pathlib import Path

import numpy as np

from swems import counted, files
from swems.cell import description, netlist as cell_netlist, pins, timing
from swems.cell.description import CellError
from swems.kit import library
from swems.mismatch import card, device as device_module
from swems.spice.runner import TRANSIENT_OP

SCHEMA = 1
# the half window is the slowest point's ramp, delay and this many output transitions
SETTLE_TRANSITIONS = 4
# window of the first run, which finds the slowest point's delays
PROBE_HALF = 60e-9
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_tables(arc):
    """The tables of an arc, or of an arc's record, in record order."""
    found = {table for edge in timing.EDGES for table in description.edge_tables(arc, edge)}
    return tuple(table for table in TABLES if table in found)


@dataclasses.dataclass
class Setup:
    """What every deck of a cell shares."""

    cell: object
    netlist: object
    sets: dict
    models: str
    vdd: float
    temp: float
    kit: str = "sky130A"


def _cards(netlist, cards):
    """{flavour: card} of every flavour of a cell, each from cards/FLAVOUR.toml; an empty or garbled card is refused."""
    read = {}
    for transistor in netlist.transistors:
        flavour = transistor.flavour
        if flavour not in read:
            path = Path(cards) / f"{flavour}.toml"
            if not path.is_file():
                raise CellError(f"{netlist.name}: transistor {transistor.label} has no card, because {path} does not exist")
            read[flavour] = card.read(path)
            if read[flavour]["flavour"] != flavour:
                raise CellError(f"{path} is the card of {read[flavour]['flavour']}, not of {flavour}")
    return read


def missing_sets(netlist, cards="cards"):
    """[(flavour, w, l, [transistor names])] of each geometry of a cell whose card holds neither a switching set nor
    the reason it has none, in the netlist's order."""
    read, found = _cards(netlist, cards), {}
    for transistor in netlist.transistors:
        known = read[transistor.flavour]
        try:
            card.switching_set(known, transistor.w, transistor.l)
        except card.CardError:
            if card.geometry_key(transistor.w, transistor.l) in known.get("switching_misses", {}):
                continue
            found.setdefault((transistor.flavour, transistor.w, transistor.l), []).append(transistor.name)
    return [(*key, names) for key, names in found.items()]


def switching_sets(netlist, cards="cards"):
    """{transistor name: switching entry} of a cell, each from cards/FLAVOUR.toml."""
    read, found, missing = _cards(netlist, cards), {}, []
    for transistor in netlist.transistors:
        try:
            found[transistor.name] = card.switching_set(read[transistor.flavour], transistor.w, transistor.l)[1]
        except card.CardError as error:
            missing.append(f"{transistor.label}: {error}")
    if missing:
        raise CellError(f"{netlist.name}: {counted(len(missing), 'transistor')} "
                        f"{'has' if len(missing) == 1 else 'have'} no switching set: " + "; ".join(missing))
    supplies = {entry["vdd"] for entry in found.values()}
    temps = {entry["temp"] for entry in found.values()}
    if len(supplies) != 1 or len(temps) != 1:
        raise CellError(f"{netlist.name}: the switching sets were fitted at supplies {sorted(supplies)} and "
                        f"temperatures {sorted(temps)}; a cell takes one of each")
    return found


def setup(cell, cards="cards", kit="sky130A", netlist_path=None):
    netlist = cell_netlist.read(cell.name, netlist_path, kit)
    sets = switching_sets(netlist, cards)
    entry = next(iter(sets.values()))
    path = library.library_path(kit)
    nominal = library.mismatch_pair(path, "tt")[1]
    models = device_module._models(path, nominal.name, tuple(netlist.flavours))
    return Setup(cell, netlist, sets, models, entry["vdd"], entry["temp"], kit)


def _subcircuit_name(setup, tag):
    return f"{setup.cell.name}_{tag}"


def render(setup, copies, window, label, gates=None, plain=False):
    """(deck, starts) of copies; gates {tag: {transistor: volts}}; plain takes the kit's own subcircuit."""
    gates = gates or {}
    texts = []
    for copy in copies:
        copy.subcircuit = _subcircuit_name(setup, copy.tag)
        if plain:
            texts.append(cell_netlist.subcircuit(setup.netlist, copy.subcircuit))
        else:
            texts.append(cell_netlist.subcircuit(setup.netlist, copy.subcircuit, setup.sets, gates.get(copy.tag)))
    return timing.render(setup.cell, setup.netlist, copies, texts, window, title=f"swems cell {label}",
                         models_line=".include models.spice", vdd=setup.vdd, temp=setup.temp)


def read(runner, setup, copies, deck, starts, values, label):
    """{tag: {table: seconds}} of a run's copies; a copy that did not start or settle keeps its deck."""
    try:
        return timing.read(copies, values, starts, setup.vdd)
    except CellError as error:
        kept = _keep(runner, deck, setup.models)
        how = (", and the start came from ngspice's transient operating point"
               if TRANSIENT_OP in getattr(values, "notes", ()) else "")
        raise CellError(f"{label}: {error}{how}; deck kept in {kept}") from None


def takes_transient_op(copies):
    """A deck's start may come from ngspice's transient operating point only where every copy checks its start and
    settling."""
    return all(copy.checks for copy in copies)


def run_copies(runner, setup, copies, window, label, gates=None, plain=False):
    deck, starts = render(setup, copies, window, label, gates, plain)
    values = runner.run(deck, setup.models, timing.wanted(copies), takes_transient_op(copies))
    return read(runner, setup, copies, deck, starts, values, label)


def _keep(runner, deck, models):
    key = hashlib.sha256((deck + models).encode()).hexdigest()[:16]
    kept = Path(runner.build) / "failed" / key
    kept.mkdir(parents=True, exist_ok=True)
    (kept / "deck.sp").write_text(deck)
    (kept / "models.spice").write_text(models)
    return kept


def window(runner, setup, arcs):
    """The half window of every deck of the cell, from the nominal run of each arc at its slowest point: the largest
    slew's ramp, then the slowest delay and SETTLE_TRANSITIONS of its output transitions."""
    cell = setup.cell
    if set(cell.three_states) - set(cell.off_capacitance):
        pins.measure_cell(runner, setup)
    slew, load = cell.slews[-1] * 1e-9, cell.loads[-1] * 1e-12
    probe = timing.Window(timing.ramp(slew) + PROBE_HALF)
    copies = [timing.Copy(f"w{number}{edge[0]}", arc, slew, load, (edge,), "") for number, arc in enumerate(arcs)
              for edge in timing.EDGES]
    found = run_copies(runner, setup, copies, probe, f"{cell.name} window")
    # a disable copy has no transition, and its delay already ends on the way to the other rail
    longest = max(figures[delay] + SETTLE_TRANSITIONS * figures.get(transition, figures[delay])
                  for figures in found.values() for delay, transition in timing.TABLES.values() if delay in figures)
    half = timing.ramp(slew) + longest
    return timing.Window(math.ceil(half / 1e-11) * 1e-11)


def point_copies(setup, arc, slew, load, edge, steps=(1.0,), only=None):
    """Copies of one grid point and output edge: c0 nominal, and for each transistor and step k, p.. at +k sigma and
    m.. at -k sigma; returns (copies, gates). Each copy starts from the operating point, as signoff's own runs do,
    because the internal nodes of a pfet stack are still settling a window after an earlier edge (the rise of
    nor3_2 A to Y came 1.3% faster there)."""
    copies = [timing.Copy("c0", arc, slew, load, (edge,), "")]
    gates = {"c0": {}}
    for index, transistor in enumerate(setup.netlist.transistors):
        sigma = cell_netlist.sigma_volts(setup.sets[transistor.name])
        # a source of zero sigma has no step to take
        if sigma == 0 or (only is not None and transistor.name not in only):
            continue
        for step in steps:
            for sign, letter in ((1, "p"), (-1, "m")):
                tag = f"{letter}{index}" + (f"s{step:g}".replace(".", "p") if step != 1 else "")
                copies.append(timing.Copy(tag, arc, slew, load, (edge,), ""))
                gates[tag] = {transistor.name: sign * step * sigma}
    return copies, gates


def runs_per_point(setup):
    """Copies of a grid point and edge: the nominal one and two a transistor of nonzero sigma."""
    return 1 + 2 * sum(cell_netlist.sigma_volts(entry) > 0 for entry in setup.sets.values())


def sensitivities(found, setup):
    """{table: (nominal, {transistor: (slope in s per V, second difference in s)})} from the copies of one point. A
    transistor whose sigma is zero has no step, so its sensitivity is zero."""
    result = {}
    nominal = found["c0"]
    for table in nominal:
        per = {}
        for index, transistor in enumerate(setup.netlist.transistors):
            sigma = cell_netlist.sigma_volts(setup.sets[transistor.name])
            if sigma == 0:
                per[transistor.name] = (0.0, 0.0)
                continue
            plus, minus = found[f"p{index}"][table], found[f"m{index}"][table]
            per[transistor.name] = ((plus - minus) / (2 * sigma), plus + minus - 2 * nominal[table])
        result[table] = (nominal[table], per)
    return result


def sigma_of(per, sets):
    """Root-sum-square of every transistor's change at one sigma."""
    return math.sqrt(sum((slope * cell_netlist.sigma_volts(sets[name])) ** 2 for name, (slope, _) in per.items()))


def run_points(runner, setup, arc, window_, points):
    """Sensitivities of one arc at points [(slew in ns, load in pF)], both output edges of each: {point:
    sensitivities}."""
    cell = setup.cell
    jobs = []
    for point in dict.fromkeys(points):
        slew, load = point
        for edge in timing.EDGES:
            copies, gates = point_copies(setup, arc, slew * 1e-9, load * 1e-12, edge)
            label = f"{cell.name} {arc.name} output {edge} at slew {slew:g} ns and load {load:g} pF"
            deck, starts = render(setup, copies, window_, label, gates)
            jobs.append((point, copies, deck, starts, label))
    results = runner.map([(deck, setup.models, timing.wanted(copies), takes_transient_op(copies))
                          for _, copies, deck, _, _ in jobs],
                         f"{cell.name} {arc.name}")
    found = {}
    for (point, copies, deck, starts, label), values in zip(jobs, results):
        found.setdefault(point, {}).update(sensitivities(read(runner, setup, copies, deck, starts, values, label), setup))
    return found


def nodes(index):
    """(slew, load) of every node of an index (index_1, index_2)."""
    return [(slew, load) for slew in index[0] for load in index[1]]


def run_arc(runner, setup, arc, window_, index=None):
    """Sensitivities of one arc at every node of its index, the committed one unless index is given: {(slew, load):
    sensitivities}."""
    return run_points(runner, setup, arc, window_, nodes(index or setup.cell.index(arc.name)))


def summary(found, sets):
    """{table: {"nominal": seconds, "sigma": seconds}} of one point's sensitivities."""
    return {table: {"nominal": nominal, "sigma": sigma_of(per, sets)} for table, (nominal, per) in found.items()}


def record(setup, arc, index, points, window_, run, ngspice, cpu_seconds, decks):
    """The JSON record of one arc on index (index_1, index_2): nominal values, signed sensitivities and the sigma
    tables, from points {(slew, load): sensitivities}."""
    slews, loads = index
    names = [transistor.name for transistor in setup.netlist.transistors]
    sigmas = {name: cell_netlist.sigma_volts(setup.sets[name]) for name in names}

    def grid(value):
        return [[value(points[(slew, load)]) for load in loads] for slew in slews]

    tables = {}
    for table in arc_tables(arc):
        tables[table] = {
            "nominal": grid(lambda found: found[table][0]),
            "sigma": grid(lambda found: sigma_of(found[table][1], setup.sets)),
            "mean_shift": grid(lambda found: sum(found[table][1][name][1] for name in names) / 2),
            "slope_s_per_v": {name: grid(lambda found: found[table][1][name][0]) for name in names},
            "second_difference_s": {name: grid(lambda found: found[table][1][name][1]) for name in names}}
    return {"schema": SCHEMA, "cell": setup.cell.name, "arc": dataclasses.asdict(arc), "run": run, "ngspice": ngspice,
            "vdd": setup.vdd, "temp": setup.temp, "index_1_ns": list(slews), "index_2_pf": list(loads),
            "half_window_s": window_.half,
            # the load index of a three-state output less this is the deck capacitor
            "off_capacitance_f": dict(setup.cell.off_capacitance),
            "transistors": [{"name": t.name, "flavour": t.flavour, "w": t.w, "l": t.l, "sigma_v": sigmas[t.name],
                             "drain": t.drain, "gate": t.gate, "source": t.source} for t in setup.netlist.transistors],
            "runs_per_point": runs_per_point(setup), "decks": decks, "cpu_seconds": cpu_seconds, "tables": tables}


def record_path(build, cell_name, arc_name):
    return Path(build) / "cells" / cell_name / f"{arc_name}.json"


def save(path, data):
    files.write_atomic(path, json.dumps(data, indent=1) + "\n")


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no sensitivity record at {path}; run swems cell first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CellError(f"{path} is not a readable sensitivity record: {error}") from None
    if not isinstance(data, dict) or data.get("schema") != SCHEMA:
        raise CellError(f"{path} is not a sensitivity record of schema {SCHEMA}")
    for key in ("cell", "arc", "index_1_ns", "index_2_pf", "tables", "transistors", "run", "ngspice",
                "runs_per_point"):
        if key not in data:
            raise CellError(f"{path} lacks {key}")
    transistors = data["transistors"]
    if not isinstance(transistors, list) or not transistors or not all(
            isinstance(entry, dict) and isinstance(entry.get("name"), str)
            and isinstance(entry.get("sigma_v"), (int, float)) for entry in transistors):
        raise CellError(f"{path}: transistors is not a list of names with their sigma_v")
    shape = (len(data["index_1_ns"]), len(data["index_2_pf"]))

    def check_grid(values, what):
        try:
            numbers = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise CellError(f"{path}: {what} is not a table of numbers") from None
        if numbers.shape != shape or not np.all(np.isfinite(numbers)):
            raise CellError(f"{path}: {what} is not a {shape[0]} by {shape[1]} table of finite numbers")

    names = [entry["name"] for entry in transistors]
    if not isinstance(data["arc"], dict) or not isinstance(data["arc"].get("timing_type"), str):
        raise CellError(f"{path}: arc is not an arc with its timing_type")
    for table in arc_tables(data["arc"]):
        if table not in data["tables"]:
            raise CellError(f"{path} lacks the {table} table")
        for part in ("nominal", "sigma"):
            check_grid(data["tables"][table].get(part), f"{table} {part}")
        slopes = data["tables"][table].get("slope_s_per_v")
        if not isinstance(slopes, dict) or sorted(slopes) != sorted(names):
            raise CellError(f"{path}: {table} has no slope table of each transistor")
        for name in names:
            check_grid(slopes[name], f"{table} slopes of {name}")
    return data
