"""Parts of the cell flow that run without a simulator."""

import dataclasses
import itertools
import math

import pytest

from conftest import CASES, ROOT
from swems.cell import description, netlist, tables, timing, truth
from swems.cell.description import CellError, Function

NOR3 = description.cell_path("nor3_2", ROOT / "cells")
INVERTERS = CASES / "cells" / "nokit_inv.spice"
VDD = 1.8


@pytest.fixture(scope="module")
def nor3():
    return description.load(NOR3)


# interpolation

SLEWS = [1.0, 2.0, 4.0, 8.0]
LOADS = [10.0, 20.0, 40.0, 50.0, 100.0]
TABLE = [[1.0, 2.0, 3.5, 4.0, 9.0],
         [1.5, 2.5, 5.0, 6.5, 11.0],
         [3.0, 4.5, 6.0, 8.0, 13.5],
         [4.25, 7.0, 9.5, 12.0, 20.0]]


def test_bilinear_inside_an_inner_interval():
    low_low, high_low, low_high, high_high = TABLE[1][1], TABLE[2][1], TABLE[1][2], TABLE[2][2]
    # a nonzero twist, so no plane passes through the four corners
    assert low_low - high_low - low_high + high_high != 0
    a, b = (2.5 - 2.0) / (4.0 - 2.0), (26.0 - 20.0) / (40.0 - 20.0)
    expected = (1 - a) * (1 - b) * low_low + a * (1 - b) * high_low + (1 - a) * b * low_high + a * b * high_high
    assert expected == pytest.approx(3.675)
    assert tables.bilinear(SLEWS, LOADS, TABLE, 2.5, 26.0) == pytest.approx(expected, rel=1e-12)


def test_bilinear_inside_the_last_interval_of_both_axes():
    low_low, high_low, low_high, high_high = TABLE[2][3], TABLE[3][3], TABLE[2][4], TABLE[3][4]
    assert low_low - high_low - low_high + high_high != 0
    a, b = (7.0 - 4.0) / (8.0 - 4.0), (60.0 - 50.0) / (100.0 - 50.0)
    expected = (1 - a) * (1 - b) * low_low + a * (1 - b) * high_low + (1 - a) * b * low_high + a * b * high_high
    assert expected == pytest.approx(12.475)
    assert tables.bilinear(SLEWS, LOADS, TABLE, 7.0, 60.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i, j", [(0, 0), (2, 2), (1, 3), (3, 4), (3, 0)])
def test_bilinear_at_a_grid_point_is_the_table_value(i, j):
    assert tables.bilinear(SLEWS, LOADS, TABLE, SLEWS[i], LOADS[j]) == TABLE[i][j]


def _past_edge(axis, side, shares):
    span = axis[-1] - axis[0]
    return axis[0] - shares * tables.EDGE * span if side == "below" else axis[-1] + shares * tables.EDGE * span


@pytest.mark.parametrize("side", ["below", "above"])
def test_bilinear_refuses_a_slew_just_outside(side):
    with pytest.raises(CellError, match="index_1 .* is outside the table's 1 to 8"):
        tables.bilinear(SLEWS, LOADS, TABLE, _past_edge(SLEWS, side, 2), 26.0)


@pytest.mark.parametrize("side", ["below", "above"])
def test_bilinear_refuses_a_load_just_outside(side):
    with pytest.raises(CellError, match="index_2 .* is outside the table's 10 to 100"):
        tables.bilinear(SLEWS, LOADS, TABLE, 2.5, _past_edge(LOADS, side, 2))


@pytest.mark.parametrize("side, i, j", [("below", 0, 0), ("above", 3, 4)])
def test_bilinear_takes_a_point_within_the_rounding_edge_as_the_end(side, i, j):
    x, y = _past_edge(SLEWS, side, 0.5), _past_edge(LOADS, side, 0.5)
    assert tables.bilinear(SLEWS, LOADS, TABLE, x, y) == TABLE[i][j]


@pytest.mark.parametrize("x, y", [(math.nan, 26.0), (2.5, math.inf)])
def test_bilinear_refuses_a_point_that_is_no_number(x, y):
    with pytest.raises(CellError, match="outside the table"):
        tables.bilinear(SLEWS, LOADS, TABLE, x, y)


def test_bilinear_refuses_a_table_of_the_wrong_shape():
    transposed = [list(column) for column in zip(*TABLE)]
    with pytest.raises(CellError, match=r"4 by 5 grid .* not the shape \(5, 4\)"):
        tables.bilinear(SLEWS, LOADS, transposed, 2.5, 26.0)
    with pytest.raises(CellError, match=r"not the shape \(3, 5\)"):
        tables.bilinear(SLEWS, LOADS, TABLE[:3], 2.5, 26.0)


def test_bilinear_refuses_a_ragged_table():
    ragged = [row[:] for row in TABLE]
    ragged[2] = ragged[2][:4]
    with pytest.raises(CellError):
        tables.bilinear(SLEWS, LOADS, ragged, 2.5, 26.0)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0, 8.0], LOADS),
    ([8.0, 4.0, 2.0, 1.0], LOADS),
    (SLEWS, [10.0, 20.0, 40.0, 35.0, 100.0]),
    (SLEWS, [10.0, 20.0, math.nan, 50.0, 100.0]),
    ([1.0], [10.0])])
def test_bilinear_refuses_an_axis_that_does_not_rise(index_1, index_2):
    table = [[1.0] * len(index_2) for _ in index_1]
    with pytest.raises(CellError, match="two or more rising finite values"):
        tables.bilinear(index_1, index_2, table, index_1[0], index_2[0])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_bilinear_refuses_a_table_holding_a_value_that_is_not_finite(bad):
    table = [row[:] for row in TABLE]
    table[3][0] = bad
    with pytest.raises(CellError, match="finite values"):
        tables.bilinear(SLEWS, LOADS, table, 2.5, 26.0)


def test_sigma_at_reads_the_sigma_table_of_a_record():
    record = {"index_1_ns": SLEWS, "index_2_pf": LOADS,
              "tables": {"cell_fall": {"sigma": TABLE, "nominal": [[0.0] * 5] * 4}}}
    assert tables.sigma_at(record, "cell_fall", 4.0, 40.0) == 6.0
    assert tables.nominal_at(record, "cell_fall", 4.0, 40.0) == 0.0
    with pytest.raises(KeyError):
        tables.sigma_at(record, "cell_rise", 4.0, 40.0)


# Liberty functions

def _column(text, pins="AB"):
    function = Function(text)
    vectors = itertools.product((False, True), repeat=len(pins))
    return tuple(int(function(dict(zip(pins, levels)))) for levels in vectors)


@pytest.mark.parametrize("text, column", [
    ("!A", (1, 1, 0, 0)),
    ("A'", (1, 1, 0, 0)),
    ("A''", (0, 0, 1, 1)),
    ("A&B", (0, 0, 0, 1)),
    ("A*B", (0, 0, 0, 1)),
    ("A B", (0, 0, 0, 1)),
    ("A !B", (0, 0, 1, 0)),
    ("A B'", (0, 0, 1, 0)),
    ("A|B", (0, 1, 1, 1)),
    ("A+B", (0, 1, 1, 1)),
    ("A^B", (0, 1, 1, 0)),
    ("(A|B)'", (1, 0, 0, 0)),
    ("!(A&B)", (1, 1, 1, 0)),
    ("A|B&0", (0, 0, 1, 1)),
    ("(A|B)&0", (0, 0, 0, 0)),
    ("A&1", (0, 0, 1, 1)),
    ("B|1", (1, 1, 1, 1)),
    ("0", (0, 0, 0, 0))])
def test_function_truth_table(text, column):
    assert _column(text) == column


def test_function_of_nor3():
    assert _column("(!A&!B&!C)", "ABC") == (1, 0, 0, 0, 0, 0, 0, 0)
    assert _column("(A+B+C)'", "ABC") == (1, 0, 0, 0, 0, 0, 0, 0)


def test_function_xor_binds_tighter_than_and_as_in_liberty():
    assert _column("A&B^C", "ABC") == _column("A&(B^C)", "ABC")


@pytest.mark.parametrize("text, message", [
    ("(A&B", "ends too early"),
    ("A&B)", "where it should end"),
    ("((A)", "ends too early"),
    ("", "non-empty"),
    ("   ", "non-empty"),
    (None, "non-empty"),
    ("A$B", r"character '\$'"),
    ("A&", "ends too early"),
    ("A|", "ends too early"),
    ("A^", "ends too early"),
    ("!", "ends too early"),
    ("A&&B", "where a pin or a parenthesis should be"),
    ("A[0]", "where a pin or a parenthesis should be")])
def test_function_refuses_a_garbled_expression(text, message):
    with pytest.raises(CellError, match=message):
        Function(text)


def test_function_refuses_a_pin_without_a_value():
    with pytest.raises(CellError, match="needs pin B"):
        Function("A&B")({"A": True})


def test_function_pins():
    assert Function("(!A&!B&!C) | 1").pins == {"A", "B", "C"}
    assert Function("1").pins == set()


# cell descriptions

def test_nor3_description(nor3):
    assert nor3.name == "sky130_fd_sc_hd__nor3_2"
    assert nor3.inputs == ["A", "B", "C"]
    assert [arc.name for arc in nor3.arcs] == ["A_Y", "B_Y", "C_Y"]
    assert {arc.timing_sense for arc in nor3.arcs} == {"negative_unate"}
    assert nor3.arc("B_Y").side_values(nor3) == {"A": False, "C": False}
    assert description.edges(nor3, nor3.arc("C_Y")) == {"timing_sense": "negative_unate", "low": True, "high": False}
    assert len(nor3.slews) == len(nor3.loads) == description.GRID_SIZE
    with pytest.raises(CellError, match="has no arc 'A_X'"):
        nor3.arc("A_X")


def _variant(tmp_path, old, new, name=NOR3.name):
    text = NOR3.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_unchanged_copy_loads(tmp_path):
    assert [arc.name for arc in description.load(_variant(tmp_path, "", "")).arcs] == ["A_Y", "B_Y", "C_Y"]


def test_missing_description(tmp_path):
    with pytest.raises(CellError, match="no cell description at"):
        description.load(tmp_path / NOR3.name)


def test_description_that_is_not_toml(tmp_path):
    path = tmp_path / NOR3.name
    path.write_text('cell = "sky130_fd_sc_hd__nor3_2"\n[[arc\n')
    with pytest.raises(CellError, match="is not a readable cell description"):
        description.load(path)


def test_description_named_after_another_cell(tmp_path):
    with pytest.raises(CellError, match="describes sky130_fd_sc_hd__nor3_2; the file must be named"):
        description.load(_variant(tmp_path, "", "", name="sky130_fd_sc_hd__nor3_4.toml"))


CELL_LINE = 'cell = "sky130_fd_sc_hd__nor3_2"'
GRID = "[grid]\nindex_1 = [0.01, 0.035, 0.122, 0.429, 1.5]\nindex_2 = [0.0005, 0.00185, 0.00684, 0.0253, 0.0924]\n"
SLEW_AXIS = "index_1 = [0.01, 0.035, 0.122, 0.429, 1.5]"
LOAD_AXIS = "index_2 = [0.0005, 0.00185, 0.00684, 0.0253, 0.0924]"
GRID_POINT = "grid_point = [0.122, 0.00684]"
OFF_GRID = "off_grid = [0.0531, 0.00286]"
LAST_INTERVAL = "last_interval = [1.217, 0.0744]"
VALIDATION = f"[validation]\n{GRID_POINT}\n{OFF_GRID}\n{LAST_INTERVAL}\n"


@pytest.mark.parametrize("old, new, message", [
    (GRID, "", "lacks grid"),
    (VALIDATION, "", "lacks validation"),
    (CELL_LINE, CELL_LINE + '\nowner = "nokit"', "keys that a cell description does not use: owner"),
    (SLEW_AXIS, "index_1 = [0.01, 0.05, 0.2, 0.6]", "must hold 5 rising positive values"),
    (SLEW_AXIS, "index_1 = [0.01, 0.05, 0.2, 0.6, 1.5, 2.0]", "must hold 5 rising positive values"),
    (SLEW_AXIS, "index_1 = [0.0, 0.05, 0.2, 0.6, 1.5]", "must hold 5 rising positive values"),
    (SLEW_AXIS, "index_1 = [1.5, 0.6, 0.2, 0.05, 0.01]", "must hold 5 rising positive values"),
    (LOAD_AXIS, "index_2 = [0.0005, 0.004, 0.004, 0.045, 0.0924]", "must hold 5 rising positive values"),
    (LOAD_AXIS, 'index_2 = [0.0005, 0.004, "0.015", 0.045, 0.0924]', "is not a list of numbers"),
    (LAST_INTERVAL, "last_interval = [1.51, 0.0744]",
     "puts the validation last_interval at a slew of 1.51, outside 0.01 to 1.5"),
    (OFF_GRID, "off_grid = [0.0531, 0.0004]", "puts the validation off_grid at a load of 0.0004, outside 0.0005 to 0.0924"),
    (GRID_POINT, "grid_point = [0.122, 0.1]", "puts the validation grid_point at a load of 0.1, outside 0.0005 to 0.0924"),
    (OFF_GRID, "off_grid = [0.0531]", r"validation off_grid \[0.0531\] is not \[slew, load\]"),
    (OFF_GRID, "off_grid = [0.0531, 0.00286, 0.1]", r"validation off_grid \[0.0531, 0.00286, 0.1\] is not \[slew, load\]"),
    (OFF_GRID, 'off_grid = ["0.0531", 0.00286]', "validation off_grid is not a list of numbers"),
    (LAST_INTERVAL, "last_interval = [1.217, nan]", "validation last_interval is not a list of numbers"),
    (VALIDATION, "[validation]\npoints = [[0.122, 0.00684], [0.0531, 0.00286], [1.217, 0.0744]]\n",
     "validation holds grid_point, off_grid, last_interval"),
    (LAST_INTERVAL, "", "validation holds grid_point, off_grid, last_interval"),
    (LAST_INTERVAL, LAST_INTERVAL + "\nspare = [0.2, 0.015]", "validation holds grid_point, off_grid, last_interval"),
    (GRID_POINT, "grid_point = [0.13, 0.00684]", "the grid has no node at the validation grid_point's slew of 0.13"),
    (GRID_POINT, "grid_point = [0.122, 0.007]", "the grid has no node at the validation grid_point's load of 0.007"),
    (OFF_GRID, "off_grid = [0.035, 0.00286]", "the grid has a node within 5% of an interval of the validation off_grid's slew"),
    (OFF_GRID, "off_grid = [0.0531, 0.0068]", "the grid has a node within 5% of an interval of the validation off_grid's load"),
    (LAST_INTERVAL, "last_interval = [1.5, 0.0924]",
     "the grid has a node within 5% of an interval of the validation last_interval's slew"),
    (LAST_INTERVAL, "last_interval = [0.3, 0.0744]",
     "moves the validation last_interval's slew of 0.3 out of the last interval, 0.429 to 1.5"),
    (LAST_INTERVAL, "last_interval = [1.217, 0.015]",
     "moves the validation last_interval's load of 0.015 out of the last interval, 0.0253 to 0.0924"),
    ('timing_sense = "negative_unate"', 'timing_sense = "positive_unate"',
     "arc A_Y is negative_unate by the function of Y, and the file says positive_unate"),
    ('when = "!B&!C"', 'when = "!B"', "arc A_Y: when '!B' sets B, and the side inputs are B, C"),
    ('when = "!B&!C"', 'when = "!B&C"', "Y does not switch with A when !B&C"),
    ('function = "(!A&!B&!C)"', 'function = "(!A&!B&!D)"', "the function of Y reads D, which is no input")])
def test_description_refusal(tmp_path, old, new, message):
    with pytest.raises(CellError, match=message):
        description.load(_variant(tmp_path, old, new))


@pytest.mark.parametrize("corner", [(0.01, 0.0005), (1.5, 0.0924)])
def test_grid_point_at_a_corner_of_the_grid_loads(tmp_path, nor3, corner):
    cell = description.load(_variant(tmp_path, GRID_POINT, f"grid_point = {list(corner)}"))
    assert cell.points == [corner, *nor3.points[1:]]


# truth table

def _levels(**changes):
    values = {"v0_y": VDD} | {f"v{number}_y": 0.0 for number in range(1, 8)}
    return values | changes


def test_truth_rows_and_names(nor3):
    assert truth.wanted(nor3) == [f"v{number}_y" for number in range(8)]
    assert truth.rows(nor3)[4] == {"A": True, "B": False, "C": False}


def test_truth_of_nor3_passes(nor3):
    truth.judge(nor3, _levels(), VDD)


def test_truth_refuses_a_wrong_vector(nor3):
    with pytest.raises(CellError, match="at A=1 B=0 C=0 the transistor netlist puts Y at 1.8 V"):
        truth.judge(nor3, _levels(v4_y=VDD), VDD)


@pytest.mark.parametrize("name, rail, sign", [("v0_y", VDD, -1), ("v7_y", 0.0, 1)])
def test_truth_level_limit(nor3, name, rail, sign):
    truth.judge(nor3, _levels(**{name: rail + sign * (truth.LEVEL * VDD - 1e-3)}), VDD)
    with pytest.raises(CellError, match="the transistor netlist puts Y at"):
        truth.judge(nor3, _levels(**{name: rail + sign * (truth.LEVEL * VDD + 1e-3)}), VDD)


def test_truth_missing_level(nor3):
    values = _levels()
    del values["v5_y"]
    with pytest.raises(KeyError, match="v5_y"):
        truth.judge(nor3, values, VDD)


def test_truth_refuses_a_level_that_is_no_number(nor3):
    with pytest.raises(CellError):
        truth.judge(nor3, _levels(v0_y=math.nan), VDD)


# cell netlists

@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("10f", 1e-14), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3),
    ("150000U", 0.15), (".5n", 5e-10), ("-1.5k", -1500.0), ("4", 4.0), ("1e-3", 1e-3), ("10fF", 1e-14)])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "w=1u", "1.2.3", "1e+", "--1", "1 u", "0x10"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(CellError, match="is not a SPICE number"):
        netlist.spice_number(text)


def test_netlist_of_an_inverter():
    inverter = netlist.read("nokit_inv", INVERTERS)
    assert inverter.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inverter.flavours == ["nfet_01v8", "pfet_01v8_hvt"]
    assert [(t.name, t.drain, t.gate, t.source, t.body) for t in inverter.transistors] == [
        ("X0", "Y", "A", "VGND", "VNB"), ("X1", "Y", "A", "VPWR", "VPB")]
    assert [(t.w, t.l, t.polarity) for t in inverter.transistors] == [(0.65, 0.15, "n"), (1.0, 0.15, "p")]


def test_netlist_subcircuit_joins_continuation_lines():
    text = netlist.subcircuit(netlist.read("nokit_inv", INVERTERS), "nokit_inv_copy")
    assert text.splitlines() == [
        ".subckt nokit_inv_copy A VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends nokit_inv_copy"]


@pytest.mark.parametrize("name, message", [
    ("nokit_inv_resistor", "a line that is not a kit transistor: 'R0 Y VGND 1e6'"),
    ("nokit_inv_parallel", "reads transistors with w and l only"),
    ("nokit_inv_no_width", "reads transistors with w and l only"),
    ("nokit_inv_empty", "holds no transistor"),
    ("nokit_nand2", "no subcircuit nokit_nand2"),
    ("nokit_in", "no subcircuit nokit_in ")])
def test_netlist_refusal(name, message):
    with pytest.raises(CellError, match=message):
        netlist.read(name, INVERTERS)


# the kit's range of nor3_2: slews in ns, then the smallest load and Y's max_capacitance in pF
KIT_BOUNDS = (0.01, 1.5, 0.0005, 0.092478)


def test_nor3_grid_is_inside_the_kit_range(nor3):
    netlist.check_grid(nor3, KIT_BOUNDS)


@pytest.mark.parametrize("field, index, bound, outward", [
    ("slews", 0, 0.01, -1), ("slews", -1, 1.5, 1), ("loads", 0, 0.0005, -1), ("loads", -1, 0.092478, 1)])
def test_grid_limit_of_the_kit_range(nor3, field, index, bound, outward):
    def moved(share):
        values = list(getattr(nor3, field))
        values[index] = bound * (1 + outward * share)
        return dataclasses.replace(nor3, **{field: values})

    netlist.check_grid(moved(-1e-6), KIT_BOUNDS)
    with pytest.raises(CellError, match="leave the kit's range"):
        netlist.check_grid(moved(1e-6), KIT_BOUNDS)


# transient measures

def _fall_copy(nor3, edges=("fall",)):
    return timing.Copy("a", nor3.arc("A_Y"), 0.2e-9, 0.015e-12, edges, "sky130_fd_sc_hd__nor3_2_a")


def _fall_values(**changes):
    values = {"a_start": VDD, "a_cell_fall": 3.1e-11, "a_fall_transition": 2.4e-11, "a_settle0": 0.0}
    return values | changes


# A rises from low in the first edge, and Y is high while A is low
STARTS = {"a": VDD}


def test_timing_read_of_a_good_fall(nor3):
    copy = _fall_copy(nor3)
    assert description.edges(nor3, copy.arc)["low"] is True
    assert copy.names() == list(_fall_values())
    assert timing.read([copy], _fall_values(), STARTS, VDD) == {"a": {"cell_fall": 3.1e-11, "fall_transition": 2.4e-11}}


def test_timing_start_level_limit(nor3):
    timing.read([_fall_copy(nor3)], _fall_values(a_start=VDD * (1 - 0.019)), STARTS, VDD)
    with pytest.raises(CellError, match="the output starts at 1.762 V, not at its rail 1.8 V"):
        timing.read([_fall_copy(nor3)], _fall_values(a_start=VDD * (1 - 0.021)), STARTS, VDD)
    with pytest.raises(CellError, match="the output starts at 0 V"):
        timing.read([_fall_copy(nor3)], _fall_values(a_start=0.0), STARTS, VDD)


def test_timing_settle_level_limit(nor3):
    timing.read([_fall_copy(nor3)], _fall_values(a_settle0=timing.SETTLED * VDD - 1e-3), STARTS, VDD)
    with pytest.raises(CellError, match="after the output's fall it stands at 0.037 V, not within 2% of 0 V"):
        timing.read([_fall_copy(nor3)], _fall_values(a_settle0=timing.SETTLED * VDD + 1e-3), STARTS, VDD)


def test_timing_settle_level_limit_of_a_later_rise(nor3):
    copy = _fall_copy(nor3, ("fall", "rise"))
    values = _fall_values(a_cell_rise=4.2e-11, a_rise_transition=5.5e-11)
    assert copy.names() == ["a_start", "a_cell_fall", "a_fall_transition", "a_settle0", "a_cell_rise",
                            "a_rise_transition", "a_settle1"]
    found = timing.read([copy], values | {"a_settle1": VDD * (1 - timing.SETTLED) + 1e-3}, STARTS, VDD)
    assert found["a"]["rise_transition"] == 5.5e-11
    with pytest.raises(CellError, match="after the output's rise it stands at 1.763 V"):
        timing.read([copy], values | {"a_settle1": VDD * (1 - timing.SETTLED) - 1e-3}, STARTS, VDD)


@pytest.mark.parametrize("name, value", [
    ("a_fall_transition", 0.0), ("a_fall_transition", -1e-12), ("a_fall_transition", math.inf),
    ("a_cell_fall", math.nan)])
def test_timing_refuses_a_garbled_figure(nor3, name, value):
    with pytest.raises(CellError, match=f"{name[2:]} is"):
        timing.read([_fall_copy(nor3)], _fall_values(**{name: value}), STARTS, VDD)


def test_timing_takes_a_delay_below_zero(nor3):
    # a slow ramp into a light load can cross the output's half level before the input's
    found = timing.read([_fall_copy(nor3)], _fall_values(a_cell_fall=-2e-12), STARTS, VDD)
    assert found["a"]["cell_fall"] == -2e-12


@pytest.mark.parametrize("name", ["a_start", "a_cell_fall", "a_fall_transition", "a_settle0"])
def test_timing_missing_measure(nor3, name):
    values = _fall_values()
    del values[name]
    with pytest.raises(KeyError, match=name):
        timing.read([_fall_copy(nor3)], values, STARTS, VDD)


@pytest.mark.parametrize("name", ["a_start", "a_settle0"])
def test_timing_refuses_a_level_that_is_no_number(nor3, name):
    with pytest.raises(CellError):
        timing.read([_fall_copy(nor3)], _fall_values(**{name: math.nan}), STARTS, VDD)
