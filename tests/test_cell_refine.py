"""Index refinement on made-up functions of slew and load, and the committed arc indexes of cell descriptions."""

import json
import math
import re

import pytest

from conftest import ROOT
from swems.cell import description, refine, tables
from swems.cell.description import CellError

NOR3 = description.cell_path("nor3_2", ROOT / "cells")
# the committed description without its generated block of arc indexes
DESCRIPTION = NOR3.read_text().split(description.INDEX_START)[0].rstrip("\n") + "\n"
SLEWS = [0.01, 0.035, 0.122, 0.429, 1.5]
LOADS = [0.0005, 0.00185, 0.00684, 0.0253, 0.0924]
# ratio middles of the intervals above, to four significant digits
SLEW_MIDDLES = [0.01871, 0.06535, 0.2288, 0.8022]
LOAD_MIDDLES = [0.0009618, 0.003557, 0.01315, 0.04835]
JUST = 1e-6


@pytest.fixture(scope="module")
def nor3():
    cell = description.load(NOR3)
    assert (cell.slews, cell.loads) == (SLEWS, LOADS)
    return cell


class Runs:
    """A made-up run(points) that reads function(slew, load) at each point and keeps the points of every call."""

    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return {point: self.function(*point) for point in points}


def _same(nominal, sigma):
    return {table: {"nominal": nominal, "sigma": sigma} for table in refine.TABLES}


def _nodes(slews, loads):
    return {(slew, load) for slew in slews for load in loads}


def smooth(slew, load):
    """Bilinear in slew and load, so every middle reads its run."""
    nominal = 30e-12 + 80e-12 * slew + 3e-9 * load + 6e-9 * slew * load
    return _same(nominal, 0.05 * nominal)


def falling(far_slew, far_load):
    """A power law that bends in every cell, at least 40 ps nominal and 2.5 ps sigma, so every middle misses."""
    def function(slew, load):
        scale = math.sqrt(far_slew * far_load / (slew * load))
        return _same(40e-12 * scale, 2.5e-12 * scale)
    return function


def test_ratio_middles_of_the_named_grid():
    for axis, middles in ((SLEWS, SLEW_MIDDLES), (LOADS, LOAD_MIDDLES)):
        for low, high, middle in zip(axis, axis[1:], middles):
            assert refine.ratio_middle(low, high) == middle
            assert middle == pytest.approx(math.sqrt(low * high), rel=5e-4)


# triggers

UNIT = ([1.0, 4.0], [10.0, 40.0])
UNIT_CELL = ((1.0, 4.0), (10.0, 40.0))
UNIT_MIDDLE = (2.0, 20.0)


# (part, run at the middle, its trigger by hand). The share is the larger at 100 ps and 10 ps, the floor at 20 ps and
# 1 ps, where a miss just inside the floor is past the share.
@pytest.mark.parametrize("part, run, limit", [
    ("nominal", 100e-12, 2.5e-12),
    ("nominal", -100e-12, 2.5e-12),
    ("nominal", 20e-12, 1e-12),
    ("sigma", 10e-12, 0.2e-12),
    ("sigma", 1e-12, 0.05e-12)])
@pytest.mark.parametrize("table", refine.TABLES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("past", [True, False])
def test_trigger_limit(part, run, limit, table, side, past):
    share, floor = refine.TRIGGERS[part]
    assert limit == pytest.approx(max(share * abs(run), floor), rel=1e-12, abs=0)
    corner = run + side * limit * (1 + JUST if past else 1 - JUST)

    def function(slew, load):
        values = _same(50e-12, 5e-12)
        values[table][part] = run if (slew, load) == UNIT_MIDDLE else corner
        return values

    runs = Runs(function)
    result = refine.refine(UNIT, runs, [])
    found = result.middles[UNIT_CELL]
    assert found.point == UNIT_MIDDLE
    read, got, trigger = found.figures[(table, part)]
    assert read == pytest.approx(corner, rel=1e-12, abs=0) and got == run
    assert trigger == pytest.approx(limit, rel=1e-12, abs=0)
    assert found.worst()[1:] == (table, part)
    assert found.misses() is past
    if past:
        assert result.rounds[0] == {"round": 1, "checked": 1, "missed": 1, "index_1_gains": [2.0],
                                    "index_2_gains": [20.0]}
        assert result.index[0] == [1.0, 2.0, 4.0] and result.index[1] == [10.0, 20.0, 40.0]
    else:
        assert result.rounds == [] and len(runs.calls) == 1
        assert result.index == ([1.0, 4.0], [10.0, 40.0])


# one cell that misses

BUMPED_CELL = ((0.035, 0.122), (0.00684, 0.0253))
BUMPED = (0.06535, 0.01315)


def bumped(slew, load):
    """smooth, with cell_fall sigma 4% high at the middle of one cell only."""
    values = smooth(slew, load)
    if (slew, load) == BUMPED:
        values["cell_fall"]["sigma"] *= 1.04
    return values


def test_a_middle_that_misses_in_one_cell_gains_its_intervals(nor3):
    runs = Runs(bumped)
    result = refine.refine((nor3.slews, nor3.loads), runs, nor3.points)
    assert refine.middle(BUMPED_CELL) == BUMPED
    missed = [cell for cell, found in result.middles.items() if found.misses()]
    assert missed == [BUMPED_CELL]
    assert result.middles[BUMPED_CELL].worst()[1:] == ("cell_fall", "sigma")
    assert result.rounds == [{"round": 1, "checked": 16, "missed": 1, "index_1_gains": [0.06535],
                              "index_2_gains": [0.01315]}]
    assert result.index == ([0.01, 0.035, 0.06535, 0.122, 0.429, 1.5],
                            [0.0005, 0.00185, 0.00684, 0.01315, 0.0253, 0.0924])

    # the named grid with every middle, then the new row and column with the middles of the 16 cells they make
    assert len(runs.calls) == 2
    first = _nodes(SLEWS, LOADS) | _nodes(SLEW_MIDDLES, LOAD_MIDDLES)
    assert len(runs.calls[0]) == 41 and set(runs.calls[0]) == first
    # the new node at (0.06535, 0.01315) ran as a middle
    new_nodes = _nodes([0.06535], LOADS) | _nodes(SLEWS, [0.01315])
    new_middles = (_nodes([0.04783, 0.08929], [0.0009618, 0.003557, 0.009484, 0.01824, 0.04835])
                   | _nodes([0.01871, 0.2288, 0.8022], [0.009484, 0.01824]))
    assert len(new_nodes) == 10 and len(new_middles) == 16
    assert len(runs.calls[1]) == 26 and set(runs.calls[1]) == new_nodes | new_middles


def test_nothing_missed_runs_once(nor3):
    runs = Runs(smooth)
    result = refine.refine((nor3.slews, nor3.loads), runs, nor3.points)
    assert len(runs.calls) == 1 and result.rounds == []
    assert result.index == (SLEWS, LOADS)


# count limits

def test_two_rounds_at_most():
    assert refine.ROUNDS == 2
    runs = Runs(falling(256.0, 256.0))
    result = refine.refine(([1.0, 256.0], [1.0, 256.0]), runs, [])
    assert [len(call) for call in runs.calls] == [5, 8, 28]
    assert [(entry["index_1_gains"], entry["index_2_gains"]) for entry in result.rounds] == [
        ([16.0], [16.0]), ([4.0, 64.0], [4.0, 64.0])]
    # a third round would have room on both axes and a miss in every cell
    assert result.index == ([1.0, 4.0, 16.0, 64.0, 256.0], [1.0, 4.0, 16.0, 64.0, 256.0])
    final = refine.cells(result.index)
    assert len(final) == 16 and all(result.middles[cell].misses() for cell in final)


def test_an_axis_stops_at_nine_points(nor3):
    assert description.MOST_POINTS == 9
    runs = Runs(falling(SLEWS[-1], LOADS[-1]))
    result = refine.refine((nor3.slews, nor3.loads), runs, nor3.points)
    assert result.index == (sorted(SLEWS + SLEW_MIDDLES), sorted(LOADS + LOAD_MIDDLES))
    assert result.rounds[1] == {"round": 2, "checked": 64, "missed": 64, "index_1_gains": [], "index_2_gains": []}
    # nothing is run for a round that gains nothing
    assert [len(call) for call in runs.calls] == [41, 104]
    description.check_points(*result.index, nor3.points, "the index")


# powers of four, so every ratio middle is exact
FOURS_7 = [4.0 ** power for power in range(7)]
FOURS_8 = [4.0 ** power for power in range(8)]


def _past(points_needs):
    """Nominal cell_rise at each middle in points_needs {point: of trigger}, the rest at 100 ps."""
    def function(slew, load):
        values = _same(100e-12, 10e-12)
        need = points_needs.get((slew, load))
        if need is not None:
            # 100 ps + d read against a run of 100 ps + d, with a trigger of 2.5% of that run
            values["cell_rise"]["nominal"] = 100e-12 + need * 0.025 * 100e-12 / (1 - need * 0.025)
        return values
    return function


CELL_A = (2.0, 8.0)
CELL_B = (32.0, 512.0)
CELL_C = (512.0, 8192.0)


@pytest.mark.parametrize("needs", [(1.5, 2.5, 4.0), (1.5, 4.0, 2.5), (2.5, 1.5, 4.0), (2.5, 4.0, 1.5),
                                   (4.0, 1.5, 2.5), (4.0, 2.5, 1.5)])
def test_fewer_places_than_asked_go_to_the_cells_furthest_past(needs):
    # index_1 has room for two values, index_2 for one, and three cells in separate intervals ask
    asked = dict(zip((CELL_A, CELL_B, CELL_C), needs))
    result = refine.refine((FOURS_7, FOURS_8), Runs(_past(asked)), [])
    for found in result.middles.values():
        if found.point in asked:
            assert found.worst()[0] == pytest.approx(asked[found.point], rel=1e-9)
    ranked = sorted(asked, key=asked.get, reverse=True)
    assert result.rounds[0]["missed"] == 3
    assert result.rounds[0]["index_1_gains"] == sorted(point[0] for point in ranked[:2])
    assert result.rounds[0]["index_2_gains"] == [ranked[0][1]]
    assert len(result.index[0]) == len(result.index[1]) == description.MOST_POINTS


@pytest.mark.parametrize("first, second", [(1.2, 3.0), (3.0, 1.2)])
def test_a_value_asked_by_two_cells_takes_the_larger_need(first, second):
    # two cells of slew interval (1, 4) against one of (64, 256) at 2.0, with room for one value an axis
    asked = {(2.0, 2.0): first, (2.0, 128.0): second, (128.0, 32.0): 2.0}
    result = refine.refine((FOURS_8, FOURS_8), Runs(_past(asked)), [])
    assert result.rounds[0]["index_1_gains"] == [2.0]
    assert result.rounds[0]["index_2_gains"] == [2.0 if first > second else 128.0]


# committed indexes

REFINED_1 = "index_1 = [0.01, 0.035, 0.06535, 0.122, 0.429, 0.8022, 1.5]"
REFINED_2 = "index_2 = [0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924]"


def _committed(tmp_path, block):
    path = tmp_path / NOR3.name
    path.write_text(DESCRIPTION + "\n" + block + "\n")
    return path


def test_committed_index_loads(tmp_path):
    cell = description.load(_committed(tmp_path, f"[index.A_Y]\n{REFINED_1}\n{REFINED_2}"))
    assert cell.index("A_Y") == ([0.01, 0.035, 0.06535, 0.122, 0.429, 0.8022, 1.5],
                                 [0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924])
    assert cell.index("B_Y") == (SLEWS, LOADS)


def test_the_named_grid_loads_as_an_index(tmp_path):
    cell = description.load(_committed(tmp_path, f"[index.C_Y]\nindex_1 = {SLEWS}\nindex_2 = {LOADS}"))
    assert cell.index("C_Y") == (SLEWS, LOADS)


@pytest.mark.parametrize("block, message", [
    (f'[index.A_Y]\nindex_1 = [0.01, 0.035, "0.06535", 0.122, 0.429, 1.5]\n{REFINED_2}',
     "index A_Y index_1 is not a list of numbers"),
    (f"[index.A_Y]\nindex_1 = [0.01, 0.035, true, 0.122, 0.429, 1.5]\n{REFINED_2}",
     "index A_Y index_1 is not a list of numbers"),
    (f"[index.A_Y]\n{REFINED_1}\nindex_2 = [0.0005, 0.00185, 0.00684, 0.005, 0.0253, 0.0924]",
     "index A_Y index_2 must hold 5 to 9 rising positive values"),
    (f"[index.A_Y]\nindex_1 = [0.01, 0.035, 0.122, 0.122, 0.429, 1.5]\n{REFINED_2}",
     "index A_Y index_1 must hold 5 to 9 rising positive values"),
    (f"[index.A_Y]\nindex_1 = [0.01, 0.01871, 0.035, 0.06535, 0.122, 0.2288, 0.429, 0.5866, 0.8022, 1.5]\n{REFINED_2}",
     "index A_Y index_1 must hold 5 to 9 rising positive values"),
    (f"[index.A_Y]\n{REFINED_1}\nindex_2 = [0.0005, 0.00185, 0.00684, 0.0924]",
     "index A_Y index_2 must hold 5 to 9 rising positive values"),
    (f"[index.A_Y]\nindex_1 = [0.01, 0.035, 0.06535, 0.429, 1.5]\n{REFINED_2}",
     r"index A_Y index_1 .* must keep every node of the named grid"),
    (f"[index.A_Y]\nindex_1 = [0.005, 0.01, 0.035, 0.122, 0.429, 1.5]\n{REFINED_2}",
     r"index A_Y index_1 .* must keep every node of the named grid .* and its ends"),
    (f"[index.A_Y]\n{REFINED_1}\nindex_2 = [0.0005, 0.00185, 0.00684, 0.0253, 0.0924, 0.1]",
     r"index A_Y index_2 .* must keep every node of the named grid .* and its ends"),
    (f"[index.D_Y]\n{REFINED_1}\n{REFINED_2}", "index D_Y is no arc of the cell; its arcs are A_Y, B_Y, C_Y"),
    (f"[index.A_Y]\n{REFINED_1}", "index A_Y holds index_1 and index_2"),
    (f"[index.A_Y]\n{REFINED_1}\n{REFINED_2}\nindex_3 = [0.1, 0.2, 0.3, 0.4, 0.5]", "index A_Y holds index_1 and index_2"),
    ("[index]\nA_Y = [0.01, 0.035, 0.122, 0.429, 1.5]", "index A_Y holds index_1 and index_2")])
def test_committed_index_refusal(tmp_path, block, message):
    with pytest.raises(CellError, match=message):
        description.load(_committed(tmp_path, block))


def test_committed_index_that_is_no_table(tmp_path):
    path = tmp_path / NOR3.name
    text = DESCRIPTION
    line = 'cell = "sky130_fd_sc_hd__nor3_2"'
    assert line in text
    path.write_text(text.replace(line, line + "\nindex = 3", 1))
    with pytest.raises(CellError, match="index is a table of arcs"):
        description.load(path)


# validation points against an index

def _node_above(low, point, share):
    """The node above point that puts it share of the way through (low, node), in log terms."""
    return low * (point / low) ** (1 / share)


def _node_below(point, high, share):
    """The node below point that puts it share of the way through (node, high), in log terms."""
    return math.exp((math.log(point) - share * math.log(high)) / (1 - share))


def _with_node(axis, node):
    return sorted(axis + [node])


# (kind, axis, interval that holds the point on the named grid)
NEAR = [("off_grid", 0, 1), ("off_grid", 1, 1), ("last_interval", 0, 3), ("last_interval", 1, 3)]


@pytest.mark.parametrize("kind, axis, interval", NEAR)
@pytest.mark.parametrize("side", ["below", "above"])
def test_a_node_just_inside_five_percent_of_a_validation_point_is_refused(nor3, kind, axis, interval, side):
    assert description.NEAREST_NODE == 0.05
    point = nor3.points[description.POINT_KINDS.index(kind)]
    named = (list(nor3.slews), list(nor3.loads))
    low, high, value = named[axis][interval], named[axis][interval + 1], point[axis]
    node = _node_below(value, high, 0.049) if side == "below" else _node_above(low, value, 0.951)
    assert low < node < high
    index = list(named)
    index[axis] = _with_node(named[axis], node)
    with pytest.raises(CellError, match=f"has a node within 5% of an interval of the validation {kind}'s "
                                        f"{('slew', 'load')[axis]}"):
        description.check_points(*index, nor3.points, "the index")


@pytest.mark.parametrize("kind, axis, interval", NEAR)
@pytest.mark.parametrize("side", ["below", "above"])
def test_a_node_just_outside_five_percent_of_a_validation_point(nor3, kind, axis, interval, side):
    point = nor3.points[description.POINT_KINDS.index(kind)]
    named = (list(nor3.slews), list(nor3.loads))
    low, high, value = named[axis][interval], named[axis][interval + 1], point[axis]
    node = _node_below(value, high, 0.051) if side == "below" else _node_above(low, value, 0.949)
    index = list(named)
    index[axis] = _with_node(named[axis], node)
    if kind == "last_interval" and side == "above":
        with pytest.raises(CellError, match=f"moves the validation last_interval's {('slew', 'load')[axis]} of "
                                            f"{value:g} out of the last interval"):
            description.check_points(*index, nor3.points, "the index")
    else:
        description.check_points(*index, nor3.points, "the index")


@pytest.mark.parametrize("slews, loads, what", [
    ([0.01, 0.035, 0.13, 0.429, 1.5], LOADS, "slew of 0.122"),
    (SLEWS, [0.0005, 0.00185, 0.0068, 0.0253, 0.0924], "load of 0.00684")])
def test_an_index_without_a_node_at_the_grid_point_is_refused(nor3, slews, loads, what):
    with pytest.raises(CellError, match=f"the index has no node at the validation grid_point's {what}"):
        description.check_points(slews, loads, nor3.points, "the index")


def test_a_committed_index_near_a_validation_point_is_refused(tmp_path, nor3):
    near = _node_above(0.035, nor3.points[1][0], 0.951)
    far = _node_above(0.035, nor3.points[1][0], 0.949)
    with pytest.raises(CellError, match="index A_Y has a node within 5% of an interval of the validation off_grid"):
        description.load(_committed(tmp_path, f"[index.A_Y]\nindex_1 = {_with_node(SLEWS, near)}\n{REFINED_2}"))
    cell = description.load(_committed(tmp_path, f"[index.A_Y]\nindex_1 = {_with_node(SLEWS, far)}\n{REFINED_2}"))
    assert cell.index("A_Y")[0] == _with_node(SLEWS, far)


def _last_share(axis, value):
    return math.log(value / axis[-2]) / math.log(axis[-1] / axis[-2])


def bent_corner(slew, load):
    """smooth, with a bend that only the cells above 0.429 ns and 25.3 fF see."""
    bend = 1e-9 * max(0.0, math.log(slew / 0.429)) ** 2 * max(0.0, math.log(load / 0.0253)) ** 2
    values = smooth(slew, load)
    for table in refine.TABLES:
        values[table] = {part: value + bend for part, value in values[table].items()}
    return values


def test_the_last_interval_point_stays_in_the_last_interval_after_two_rounds(nor3):
    # the last cell gains its half marks, then the cells it splits into gain the quarter and three-quarter marks
    result = refine.refine((nor3.slews, nor3.loads), Runs(bent_corner), nor3.points)
    assert [(entry["index_1_gains"], entry["index_2_gains"]) for entry in result.rounds] == [
        ([0.8022], [0.04835]), ([0.5866, 1.097], [0.03498, 0.06684])]
    # the second round judges only the 16 cells that the first made
    assert [(entry["checked"], entry["missed"]) for entry in result.rounds] == [(16, 1), (16, 3)]
    slews, loads = result.index
    description.check_points(slews, loads, nor3.points, "the index")
    slew, load = nor3.points[2]
    assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]
    assert _last_share(slews, slew) == pytest.approx(1 / 3, abs=0.01)
    assert _last_share(loads, load) == pytest.approx(1 / 3, abs=0.01)


def test_validation_points_survive_two_full_rounds(nor3):
    # room for both rounds to split every interval, so each axis holds the quarter, half and three-quarter marks
    most = 4 * (description.GRID_SIZE - 1) + 1
    result = refine.refine((nor3.slews, nor3.loads), Runs(falling(SLEWS[-1], LOADS[-1])), nor3.points, most=most)
    assert [entry["missed"] for entry in result.rounds] == [16, 64]
    slews, loads = result.index
    assert len(slews) == len(loads) == most
    description.check_points(slews, loads, nor3.points, "the index")
    slew, load = nor3.points[2]
    assert (slews[-2], loads[-2]) == (1.097, 0.06684)
    assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]


# the bilinear reading on an uneven index

UNEVEN_SLEWS = [0.01, 0.035, 0.06535, 0.122, 0.429, 0.8022, 1.5]
UNEVEN_LOADS = [0.0005, 0.0009618, 0.00185, 0.003557, 0.00684, 0.01315, 0.0253, 0.04835, 0.0924]
UNEVEN_TABLE = [[10 + 3 * i + j + 0.5 * i * j + 0.2 * i * i for j in range(9)] for i in range(7)]


@pytest.mark.parametrize("point, i, j, corners, expected", [
    # off the grid in both axes, in (0.035, 0.06535) and (0.00185, 0.003557)
    ((0.0531, 0.00286), 1, 2, (16.2, 20.8, 17.7, 22.8), 20.00728196),
    # in the last interval of both axes
    ((1.217, 0.0744), 5, 7, (54.5, 63.2, 58.0, 67.2), 61.91720006)])
def test_bilinear_on_an_uneven_refined_index(point, i, j, corners, expected):
    low_low, high_low, low_high, high_high = corners
    assert (UNEVEN_TABLE[i][j], UNEVEN_TABLE[i + 1][j], UNEVEN_TABLE[i][j + 1], UNEVEN_TABLE[i + 1][j + 1]) == \
        pytest.approx(corners)
    assert len(set(corners)) == 4 and low_low - high_low - low_high + high_high != 0
    x, y = point
    a = (x - UNEVEN_SLEWS[i]) / (UNEVEN_SLEWS[i + 1] - UNEVEN_SLEWS[i])
    b = (y - UNEVEN_LOADS[j]) / (UNEVEN_LOADS[j + 1] - UNEVEN_LOADS[j])
    by_hand = (1 - a) * (1 - b) * low_low + a * (1 - b) * high_low + (1 - a) * b * low_high + a * b * high_high
    assert by_hand == pytest.approx(expected, rel=1e-9)
    assert tables.bilinear(UNEVEN_SLEWS, UNEVEN_LOADS, UNEVEN_TABLE, x, y) == pytest.approx(expected, rel=1e-9)

    # the refinement's own reading, from values by node, is the same interpolation
    values = {(slew, load): {"cell_fall": {"sigma": UNEVEN_TABLE[row][column]}}
              for row, slew in enumerate(UNEVEN_SLEWS) for column, load in enumerate(UNEVEN_LOADS)}
    found = refine.reading((UNEVEN_SLEWS, UNEVEN_LOADS), values, "cell_fall", "sigma", point)
    assert found == pytest.approx(expected, rel=1e-9)


# the validation nodes of an index

def test_validation_nodes_of_the_committed_nor3_2_index(nor3):
    assert nor3.validation_index("A_Y") == ([0.035, 0.06535, 0.122, 0.8022, 1.5],
                                           [0.00185, 0.003557, 0.00684, 0.04835, 0.0924])


def test_validation_nodes_of_the_named_grid(tmp_path):
    cell = description.load(_copy(tmp_path))
    assert cell.validation_index("A_Y") == ([0.035, 0.122, 0.429, 1.5], [0.00185, 0.00684, 0.0253, 0.0924])


@pytest.mark.parametrize("arc", ["A_Y", "B_Y"])
def test_validation_nodes_read_at_the_points_as_the_whole_index(nor3, tmp_path, arc):
    cell = description.load(_copy(tmp_path)) if arc == "B_Y" else nor3
    slews, loads = cell.index(arc)
    # corners that all differ, with a twist in every cell
    whole = [[1.0 + 3.0 * i + 7.0 * j + 0.5 * i * j * j for j in range(len(loads))] for i in range(len(slews))]
    part = cell.validation_index(arc)
    sliced = [[whole[slews.index(slew)][loads.index(load)] for load in part[1]] for slew in part[0]]
    for point in cell.points:
        assert tables.bilinear(*part, sliced, *point) == tables.bilinear(slews, loads, whole, *point)


# writing the committed indexes

RUN = "swems cell sky130_fd_sc_hd__nor3_2 --refine, first run"
NEAR_NODE = 0.0531 * 1.01


def _copy(tmp_path, text=DESCRIPTION):
    path = tmp_path / NOR3.name
    path.write_text(text)
    return path


def _block(text):
    head, start, tail = text.partition(description.INDEX_START)
    assert start and description.INDEX_START not in tail
    return head, start + tail


def test_write_indexes(tmp_path):
    path = _copy(tmp_path)
    original = path.read_text()
    refined = (UNEVEN_SLEWS, UNEVEN_LOADS)
    description.write_indexes(path, {"A_Y": refined}, RUN)

    text = path.read_text()
    head, block = _block(text)
    assert text.startswith(original) and head.strip("\n") == original.strip("\n")
    assert block.splitlines()[0] == description.INDEX_START
    assert f"# last run: {RUN}" in block.splitlines()
    assert block.count("[index.") == 1
    cell = description.load(path)
    assert cell.index("A_Y") == refined and cell.index("B_Y") == (SLEWS, LOADS)

    # a second arc keeps the first, and the text above is kept as edited
    edited = text.replace("# Three-input NOR", "# Edited above the block. Three-input NOR", 1)
    path.write_text(edited)
    second = (SLEWS, sorted(LOADS + [0.04835]))
    description.write_indexes(path, {"C_Y": second}, RUN)
    text = path.read_text()
    assert _block(text)[0] == _block(edited)[0]
    assert text.index("[index.A_Y]") < text.index("[index.C_Y]")
    cell = description.load(path)
    assert cell.index("A_Y") == refined and cell.index("C_Y") == second

    # the same arc again replaces its index
    replaced = (sorted(SLEWS + [0.8022]), LOADS)
    description.write_indexes(path, {"A_Y": replaced}, "swems cell sky130_fd_sc_hd__nor3_2 --refine, second run")
    text = path.read_text()
    assert _block(text)[0] == _block(edited)[0]
    assert text.count("[index.A_Y]") == 1 and text.count("[index.C_Y]") == 1
    assert "# last run: swems cell sky130_fd_sc_hd__nor3_2 --refine, second run" in text and RUN not in text
    cell = description.load(path)
    assert cell.index("A_Y") == replaced and cell.index("C_Y") == second


def test_write_indexes_on_the_committed_description_keeps_its_other_arcs(tmp_path):
    committed = description.load(NOR3).indexes
    path = _copy(tmp_path, NOR3.read_text())
    written = (SLEWS, sorted(LOADS + [0.01315]))
    description.write_indexes(path, {"C_Y": written}, RUN)
    text = path.read_text()
    assert _block(text)[0] == DESCRIPTION + "\n"
    cell = description.load(path)
    assert cell.indexes == {**committed, "C_Y": written}


def test_write_indexes_refuses_an_index_that_would_not_load(tmp_path):
    path = _copy(tmp_path)
    description.write_indexes(path, {"A_Y": (UNEVEN_SLEWS, UNEVEN_LOADS)}, RUN)
    before = path.read_bytes()
    # a node 1% above the off-grid point's slew, in its interval (0.035, 0.122)
    near = (sorted(SLEWS + [NEAR_NODE]), LOADS)
    for indexes in ({"B_Y": near}, {"A_Y": near}):
        with pytest.raises(CellError, match="has a node within 5% of an interval of the validation off_grid"):
            description.write_indexes(path, indexes, "swems cell sky130_fd_sc_hd__nor3_2 --refine, refused run")
        assert path.read_bytes() == before
    assert not list(tmp_path.glob("*.tmp"))


def test_write_indexes_refuses_an_arc_of_no_cell(tmp_path):
    path = _copy(tmp_path)
    before = path.read_bytes()
    with pytest.raises(CellError, match="has no arc D_Y; its arcs are A_Y, B_Y, C_Y"):
        description.write_indexes(path, {"D_Y": (SLEWS, LOADS)}, RUN)
    assert path.read_bytes() == before


# the worst middle

def _middle(cell, needs):
    """A Middle whose figures sit needs[(table, part)] of their trigger from the run, 0.5 where none is given."""
    figures = {}
    for table in refine.TABLES:
        for part in refine.PARTS:
            need = needs.get((table, part), 0.5)
            figures[(table, part)] = (100e-12 + need * 2e-12, 100e-12, 2e-12)
    return refine.Middle(cell, refine.middle(cell), 0, figures)


FIRST = ((1.0, 4.0), (10.0, 40.0))
SECOND = ((4.0, 16.0), (10.0, 40.0))
REPLACED = ((1.0, 16.0), (10.0, 40.0))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_takes_the_middle_furthest_past_its_trigger(swap):
    needs = [{("cell_fall", "nominal"): 2.0, ("cell_fall", "sigma"): 1.2, ("rise_transition", "sigma"): 0.3},
             {("cell_fall", "nominal"): 1.5, ("cell_fall", "sigma"): -3.0, ("rise_transition", "sigma"): -0.2}]
    if swap:
        needs.reverse()
    middles = {FIRST: _middle(FIRST, needs[0]), SECOND: _middle(SECOND, needs[1]),
               # the middle of a cell that the index split no longer counts
               REPLACED: _middle(REPLACED, {key: 9.0 for key in needs[0]})}
    result = refine.Refinement(([1.0, 4.0, 16.0], [10.0, 40.0]), {}, middles, [])
    worst = result.worst()
    assert set(worst) == {(table, part) for table in refine.TABLES for part in refine.PARTS}
    first, second = (middles[SECOND], middles[FIRST]) if swap else (middles[FIRST], middles[SECOND])
    assert worst[("cell_fall", "nominal")] is first
    assert worst[("cell_fall", "sigma")] is second
    assert worst[("rise_transition", "sigma")] is first


# refinement records

def _record():
    figure = {"reading": 1.1e-11, "run": 1.0e-11, "trigger": 2.5e-13, "of_trigger": 4.0}

    def read_and_run():
        return {table: {part: {"reading": 1.0e-11, "run": 1.02e-11} for part in refine.PARTS} for table in refine.TABLES}

    return {"schema": 1, "cell": "sky130_fd_sc_hd__nor3_2", "arc": "A_Y",
            "run": "swems cell sky130_fd_sc_hd__nor3_2 --cards cards --refine", "index_1_ns": SLEWS, "index_2_pf": LOADS,
            "rounds": [{"round": 1, "checked": 16, "missed": 1, "index_1_gains": [0.8022], "index_2_gains": [0.04835]}],
            "middles": [], "points_run": 46, "decks": 92, "cpu_seconds": 700.0,
            "worst": {table: {part: dict(figure, point=[0.8022, 0.04835]) for part in refine.PARTS}
                      for table in refine.TABLES},
            "validation_points": [{"kind": kind, "point": list(point), "tables": read_and_run()}
                                  for kind, point in zip(description.POINT_KINDS,
                                                         [(0.122, 0.00684), (0.0531, 0.00286), (1.217, 0.0744)])]}


ARC = ("sky130_fd_sc_hd__nor3_2", "A_Y")


def _written(tmp_path, data):
    path = tmp_path / "A_Y_refine.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_load_record(tmp_path):
    data = refine.load_record(_written(tmp_path, _record()), *ARC)
    assert data["worst"]["fall_transition"]["sigma"]["of_trigger"] == 4.0


def test_load_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(CellError, match="no refinement record at"):
        refine.load_record(tmp_path / "A_Y_refine.json", *ARC)


@pytest.mark.parametrize("text", ["", "{", "worst = 4.0", "[]"])
def test_load_record_refuses_a_file_that_is_no_record(tmp_path, text):
    with pytest.raises(CellError, match="is not a refinement record"):
        refine.load_record(_written(tmp_path, text), *ARC)


def test_load_record_refuses_a_record_without_worst(tmp_path):
    data = _record()
    del data["worst"]
    with pytest.raises(CellError, match="is not a refinement record: 'worst'"):
        refine.load_record(_written(tmp_path, data), *ARC)


def test_load_record_refuses_a_worst_without_a_table(tmp_path):
    data = _record()
    del data["worst"]["rise_transition"]
    with pytest.raises(CellError, match="is not a refinement record: 'rise_transition'"):
        refine.load_record(_written(tmp_path, data), *ARC)


@pytest.mark.parametrize("value, shown", [("4.0", "'4.0'"), (math.nan, "nan"), (True, "True")])
@pytest.mark.parametrize("key", ["of_trigger", "run"])
def test_load_record_refuses_a_worst_figure_that_is_no_number(tmp_path, value, shown, key):
    data = _record()
    data["worst"]["fall_transition"]["sigma"][key] = value
    with pytest.raises(CellError, match=f"is not a refinement record: worst fall_transition sigma {key} is {shown}"):
        refine.load_record(_written(tmp_path, data), *ARC)


def test_load_record_refuses_a_validation_figure_that_is_no_number(tmp_path):
    data = _record()
    data["validation_points"][2]["tables"]["cell_rise"]["nominal"]["reading"] = None
    with pytest.raises(CellError, match="validation point last_interval cell_rise nominal reading is None"):
        refine.load_record(_written(tmp_path, data), *ARC)


@pytest.mark.parametrize("cell, arc", [("sky130_fd_sc_hd__nor3_2", "B_Y"), ("sky130_fd_sc_hd__nor3_4", "A_Y")])
def test_load_record_refuses_the_record_of_another_arc(tmp_path, cell, arc):
    with pytest.raises(CellError, match="is not a refinement record: it is the record of sky130_fd_sc_hd__nor3_2 A_Y"):
        refine.load_record(_written(tmp_path, _record()), cell, arc)


@pytest.mark.parametrize("key", ["points_run", "decks", "cpu_seconds"])
def test_load_record_refuses_a_record_without_its_cost(tmp_path, key):
    data = _record()
    del data[key]
    with pytest.raises(CellError, match=f"is not a refinement record: '{key}'"):
        refine.load_record(_written(tmp_path, data), *ARC)


def test_load_record_refuses_a_round_without_its_gains(tmp_path):
    data = _record()
    data["rounds"][0]["index_2_gains"] = 0.04835
    with pytest.raises(CellError, match="round index_2_gains is 0.04835"):
        refine.load_record(_written(tmp_path, data), *ARC)


@pytest.mark.parametrize("change", ["cut", "swapped"])
def test_load_record_refuses_validation_points_of_other_kinds(tmp_path, change):
    data = _record()
    points = data["validation_points"]
    data["validation_points"] = points[:2] if change == "cut" else [points[0], points[2], points[1]]
    with pytest.raises(CellError, match="its validation points are"):
        refine.load_record(_written(tmp_path, data), *ARC)


def test_load_record_refuses_a_worst_middle_without_its_point(tmp_path):
    data = _record()
    data["worst"]["cell_fall"]["nominal"]["point"] = [0.8022]
    with pytest.raises(CellError, match=r"worst cell_fall nominal point is \[0.8022\], not \[slew, load\]"):
        refine.load_record(_written(tmp_path, data), *ARC)


# the committed validation points of nor3_2

def _printed(kind):
    found = re.search(rf"^{kind} = \[([^,\]]+), ([^\]]+)\]$", NOR3.read_text(), re.MULTILINE)
    assert found, kind
    return found[1].strip(), found[2].strip()


def _placed(low, high, share):
    return low * (high / low) ** share


@pytest.mark.parametrize("kind, interval, share", [("off_grid", 1, 1 / 3), ("off_grid", 2, 1 / 3),
                                                   ("last_interval", 3, 5 / 6)])
@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("offset, taken", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_an_off_grid_point_sits_at_its_place_within_a_hundredth(tmp_path, kind, interval, share, axis, offset, taken):
    axes = (SLEWS, LOADS)
    point = [_placed(*axes[number][interval:interval + 2], share) for number in (0, 1)]
    point[axis] = _placed(*axes[axis][interval:interval + 2], share + offset)
    text = re.sub(rf"^{kind} = .*$", f"{kind} = [{point[0]!r}, {point[1]!r}]", DESCRIPTION, flags=re.MULTILINE)
    path = _copy(tmp_path, text)
    if taken:
        assert description.load(path).points[description.POINT_KINDS.index(kind)] == tuple(point)
    else:
        with pytest.raises(CellError, match=f"the validation {kind}'s {('slew', 'load')[axis]} of .* must sit"):
            description.load(path)


@pytest.mark.parametrize("kind, interval, share", [("off_grid", 0, 1 / 3), ("off_grid", 3, 1 / 3),
                                                   ("last_interval", 2, 5 / 6), ("last_interval", 3, 0.45)])
def test_an_off_grid_point_away_from_its_interval_is_refused(tmp_path, kind, interval, share):
    point = [_placed(*axis[interval:interval + 2], share) for axis in (SLEWS, LOADS)]
    text = re.sub(rf"^{kind} = .*$", f"{kind} = [{point[0]!r}, {point[1]!r}]", DESCRIPTION, flags=re.MULTILINE)
    with pytest.raises(CellError, match=f"the validation {kind}'s slew of .* (must sit|out of the last interval)"):
        description.load(_copy(tmp_path, text))


# "SWEMS architecture", section "Cell-level propagation", places nor3_2's last-interval point at 1.217 ns and 74.4 fF,
# a little short of five sixths (1.2175 ns, 74.46 fF), so the share is held to a thousandth of the interval in log
# terms.
SHARE_TOLERANCE = 1e-3


@pytest.mark.parametrize("kind, interval, share", [("off_grid", 1, 1 / 3), ("last_interval", 3, 5 / 6)])
@pytest.mark.parametrize("axis", [0, 1])
def test_nor3_validation_points_sit_where_refinement_puts_no_node(nor3, kind, interval, share, axis):
    literal = _printed(kind)[axis]
    assert nor3.points[description.POINT_KINDS.index(kind)][axis] == float(literal)
    low, high = (SLEWS, LOADS)[axis][interval:interval + 2]
    found = math.log(float(literal) / low) / math.log(high / low)
    assert abs(found - share) <= SHARE_TOLERANCE, f"{kind} prints {literal}, {found:.4f} of its interval"


def test_nor3_grid_point_is_a_node(nor3):
    assert nor3.points[0] == (0.122, 0.00684) == (SLEWS[2], LOADS[2])
