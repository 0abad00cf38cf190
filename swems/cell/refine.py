"""Index refinement: the ratio middle of every cell of an arc's index is run like a node, and where the bilinear
reading of the cell's four corners misses that run by more than the trigger, both axes gain the middles of the cell's
intervals."""

import dataclasses
import json
import math
from pathlib import Path

from swems import counted
from swems.cell import description, netlist as cell_netlist, propagate, tables as table_module
from swems.cell.description import CellError

TABLES = propagate.TABLES
PARTS = ("nominal", "sigma")
# trigger of each part: the larger of a share of the run's value and a floor in seconds
TRIGGERS = {"nominal": (0.025, 1e-12), "sigma": (0.02, 0.05e-12)}
ROUNDS = 2
# new nodes are rounded to this many significant digits, so a committed index reads back as the runs that chose it
DIGITS = 4


def trigger(part, run):
    share, floor = TRIGGERS[part]
    return max(share * abs(run), floor)


def ratio_middle(low, high):
    return float(f"{math.sqrt(low * high):.{DIGITS}g}")


def cells(index):
    """((slew low, slew high), (load low, load high)) of every cell of an index."""
    slews, loads = index
    return [((slews[i], slews[i + 1]), (loads[j], loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def middle(cell):
    (slew_low, slew_high), (load_low, load_high) = cell
    return ratio_middle(slew_low, slew_high), ratio_middle(load_low, load_high)


def reading(index, values, table, part, point):
    """The bilinear reading at point of one table and part on index, from values {(slew, load): {table: {part:
    seconds}}} of its nodes; the same interpolation that cell-sigma and the validation use."""
    slews, loads = index
    grid = [[values[(slew, load)][table][part] for load in loads] for slew in slews]
    return table_module.bilinear(slews, loads, grid, *point)


@dataclasses.dataclass
class Middle:
    """One cell's middle: where it sits, the round that ran it, and {(table, part): (reading, run, trigger)}."""

    cell: tuple
    point: tuple
    round: int
    figures: dict

    def of_trigger(self, key):
        """How far the reading of one (table, part) sits from the run, in triggers."""
        read, run, limit = self.figures[key]
        return abs(read - run) / limit

    def worst(self):
        """(of trigger, table, part) of the figure furthest past its trigger."""
        return max((self.of_trigger(key), *key) for key in self.figures)

    def misses(self):
        return self.worst()[0] > 1


def judge(index, values, cell, round_):
    point = middle(cell)
    if point not in values:
        raise CellError(f"the middle {point} of the cell {cell} was not run")
    figures = {}
    for table in [table for table in TABLES if table in values[point]]:
        for part in PARTS:
            run = values[point][table][part]
            figures[(table, part)] = (reading(index, values, table, part, point), run, trigger(part, run))
    return Middle(cell, point, round_, figures)


@dataclasses.dataclass
class Refinement:
    index: tuple
    values: dict
    middles: dict
    rounds: list

    def worst(self):
        """{(table, part): Middle} of the middle furthest past its trigger in each figure, over the final index's
        cells."""
        found = {}
        for cell in cells(self.index):
            item = self.middles[cell]
            for key in item.figures:
                if key not in found or item.of_trigger(key) > found[key].of_trigger(key):
                    found[key] = item
        return found


def _gains(axis, asked, most):
    """The new values that an axis takes, most needed first, until it holds most; asked {value: of trigger}."""
    room = most - len(axis)
    ranked = sorted((value for value in asked if value not in axis), key=lambda value: (-asked[value], value))
    return sorted(ranked[:max(room, 0)])


def refine(index, run, points, rounds=ROUNDS, most=description.MOST_POINTS, where="the index", say=None):
    """Refines index (index_1, index_2). run(points) gives {point: {table: {part: seconds}}} for a list of (slew,
    load) points; points are the validation points, which no new node may come near."""
    say = say or (lambda text: None)
    current = (list(index[0]), list(index[1]))
    values = run(list(dict.fromkeys(propagate.nodes(current) + [middle(cell) for cell in cells(current)])))
    middles = {cell: judge(current, values, cell, 0) for cell in cells(current)}
    fresh = list(middles)
    history = []
    for number in range(1, rounds + 1):
        missed = [middles[cell] for cell in fresh if middles[cell].misses()]
        if not missed:
            break
        asked_1, asked_2 = {}, {}
        for found in missed:
            (slew_low, slew_high), (load_low, load_high) = found.cell
            size = found.worst()[0]
            for asked, value in ((asked_1, ratio_middle(slew_low, slew_high)), (asked_2, ratio_middle(load_low, load_high))):
                asked[value] = max(asked.get(value, 0), size)
        gained_1, gained_2 = _gains(current[0], asked_1, most), _gains(current[1], asked_2, most)
        history.append({"round": number, "checked": len(fresh), "missed": len(missed), "index_1_gains": gained_1,
                        "index_2_gains": gained_2})
        say(f"round {number}: {len(missed)} of {counted(len(fresh), 'middle')} past their trigger; index_1 gains "
            f"{_listed(gained_1)}, index_2 gains {_listed(gained_2)}")
        if not gained_1 and not gained_2:
            break
        before = set(cells(current))
        current = (sorted(current[0] + gained_1), sorted(current[1] + gained_2))
        description.check_points(*current, points, where)
        fresh = [cell for cell in cells(current) if cell not in before]
        wanted = [point for point in propagate.nodes(current) if point not in values]
        wanted += [middle(cell) for cell in fresh if middle(cell) not in values]
        values.update(run(list(dict.fromkeys(wanted))))
        middles.update({cell: judge(current, values, cell, number) for cell in fresh})
    return Refinement(current, values, middles, history)


def _listed(values):
    return ", ".join(f"{value:g}" for value in values) or "nothing"


# the arc's refinement with swems cell's runs

def run_arc(runner, setup, arc, window_, say=None):
    """Refines an arc's index from the named grid and runs the stand-in at each validation point as well: (Refinement,
    {point: sensitivities} of every point run)."""
    cell = setup.cell
    found = {}

    def run(points):
        got = propagate.run_points(runner, setup, arc, window_, points)
        found.update(got)
        return {point: propagate.summary(value, setup.sets) for point, value in got.items()}

    result = refine((cell.slews, cell.loads), run, cell.points, where=f"{cell.name} {arc.name}'s refined index", say=say)
    # the stand-in at the point itself splits a validation error into interpolation and the rest
    result.values.update(run([point for point in cell.points if point not in result.values]))
    return result, found


def _figures(figures):
    found = {}
    for (table, part), (read, run, limit) in figures.items():
        found.setdefault(table, {})[part] = {"reading": read, "run": run, "trigger": limit}
    return found


def record(setup, arc, result, found, run, cpu_seconds, decks):
    """The JSON record of an arc's refinement: the index it chose, every middle with its reading and run, the worst
    middle of each table and part, the stand-in at the validation points, and every point's signed sensitivities."""
    cell = setup.cell
    final = set(cells(result.index))
    middles = [{"slew": list(found_cell[0]), "load": list(found_cell[1]), "point": list(item.point),
                "round": item.round, "in_index": found_cell in final, "tables": _figures(item.figures)}
               for found_cell, item in result.middles.items()]
    worst = {}
    for (table, part), item in result.worst().items():
        read, value, limit = item.figures[(table, part)]
        worst.setdefault(table, {})[part] = {"point": list(item.point), "reading": read, "run": value, "trigger": limit,
                                             "of_trigger": item.of_trigger((table, part))}
    points = []
    for kind, point in zip(description.POINT_KINDS, cell.points):
        tables = {}
        for table in propagate.arc_tables(arc):
            tables[table] = {part: {"reading": reading(result.index, result.values, table, part, point),
                                    "run": result.values[point][table][part]} for part in PARTS}
        points.append({"kind": kind, "point": list(point), "tables": tables})
    runs = [{"point": list(point), "tables": {table: {
        "nominal": nominal, "slope_s_per_v": {name: slope for name, (slope, _) in per.items()},
        "second_difference_s": {name: second for name, (_, second) in per.items()}}
        for table, (nominal, per) in value.items()}} for point, value in found.items()]
    return {"schema": 1, "cell": cell.name, "arc": arc.name, "timing_type": arc.timing_type, "run": run, "named_index": [cell.slews, cell.loads],
            "index_1_ns": result.index[0], "index_2_pf": result.index[1], "rounds": result.rounds,
            "triggers": {part: {"share": share, "floor_s": floor} for part, (share, floor) in TRIGGERS.items()},
            "most_points": description.MOST_POINTS, "middles": middles, "worst": worst, "validation_points": points,
            "sigma_v": {t.name: cell_netlist.sigma_volts(setup.sets[t.name]) for t in setup.netlist.transistors},
            "points_run": len(found), "decks": decks, "cpu_seconds": cpu_seconds, "runs": runs}


def record_path(build, cell_name, arc_name):
    return propagate.record_path(build, cell_name, f"{arc_name}_refine")


def load_record(path, cell_name, arc_name):
    """The refinement record of one arc, refused where it is missing, of another arc or lacks what the report reads."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no refinement record at {path}; run swems cell {cell_name} --refine first")
    try:
        data = json.loads(path.read_text())
        if (data["cell"], data["arc"]) != (cell_name, arc_name):
            raise TypeError(f"it is the record of {data['cell']} {data['arc']}")
        for key in ("index_1_ns", "index_2_pf", "run"):
            data[key]
        for key in ("points_run", "decks", "cpu_seconds"):
            _number(data[key], key)
        for item in data["rounds"]:
            for key in ("round", "checked", "missed"):
                _number(item[key], f"round {key}")
            for key in ("index_1_gains", "index_2_gains"):
                if not isinstance(item[key], list):
                    raise TypeError(f"round {key} is {item[key]!r}")
        kinds = [item["kind"] for item in data["validation_points"]]
        if kinds != list(description.POINT_KINDS):
            raise TypeError(f"its validation points are {kinds}, not {list(description.POINT_KINDS)}")
        # records written before three-state arcs hold combinational arcs alone
        for table in propagate.arc_tables({"timing_type": data.get("timing_type", "combinational")}):
            for part in PARTS:
                worst = data["worst"][table][part]
                for key in ("reading", "run", "trigger", "of_trigger"):
                    _number(worst[key], f"worst {table} {part} {key}")
                _pair(worst["point"], f"worst {table} {part} point")
                for item in data["validation_points"]:
                    _pair(item["point"], f"validation point {item['kind']}")
                    for key in ("reading", "run"):
                        _number(item["tables"][table][part][key], f"validation point {item['kind']} {table} {part} {key}")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CellError(f"{path} is not a refinement record: {error}") from None
    return data


def _pair(value, what):
    if not isinstance(value, list) or len(value) != 2:
        raise TypeError(f"{what} is {value!r}, not [slew, load]")
    for item in value:
        _number(item, what)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TypeError(f"{what} is {value!r}")
