"""Cells with three-state outputs, on einvp_1."""

import dataclasses
import math
import re
from pathlib import Path

import pytest

from conftest import ROOT
from swems.cell import description, netlist as cell_netlist, pins, propagate, timing, truth, validation
from swems.cell.description import CellError, Function
from swems.signoff_config import CI_CELL_ARCS

EINVP = ROOT / "cells" / "sky130_fd_sc_hd__einvp_1.toml"
NOR3 = ROOT / "cells" / "sky130_fd_sc_hd__nor3_2.toml"
NOR3_DECK = ROOT / "signoff" / "decks" / "cell_sky130_fd_sc_hd__nor3_2_ci.sp"
VDD = 1.8
SLEW, LOAD = 0.122e-9, 0.01366e-12
OFF = 1.41e-15

HEAD = """cell = "{name}"

{pins}
[pg_pins]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[grid]
index_1 = [0.01, 0.035, 0.122, 0.429, 1.5]
index_2 = [0.002426, 0.005756, 0.01366, 0.03241, 0.07691]

[validation]
grid_point = [0.122, 0.01366]
off_grid = [0.0531, 0.007678]
last_interval = [1.217, 0.06659]
"""
EINVP_PINS = """[pins.A]
direction = "input"

[pins.TE]
direction = "input"

[pins.Z]
direction = "output"
function = "(!A)"
three_state = "(!TE)"
"""
A_Z = """
[[arc]]
pin = "Z"
related_pin = "A"
timing_sense = "negative_unate"
timing_type = "combinational"
when = "TE"
"""
ENABLE = """
[[arc]]
pin = "Z"
related_pin = "TE"
timing_sense = "positive_unate"
timing_type = "three_state_enable"
"""
DISABLE = """
[[arc]]
pin = "Z"
related_pin = "TE"
timing_sense = "negative_unate"
timing_type = "three_state_disable"
"""
EINVP_TEXT = HEAD.format(name="sky130_fd_sc_hd__einvp_1", pins=EINVP_PINS) + A_Z + ENABLE + DISABLE


def _parse(text, name="sky130_fd_sc_hd__einvp_1"):
    return description.parse(text, Path(f"{name}.toml"))


def _changed(*pairs, text=EINVP_TEXT):
    for old, new in pairs:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


@pytest.fixture
def einvp():
    return description.load(EINVP)


@pytest.fixture(scope="module")
def nor3():
    return description.load(NOR3)


@pytest.fixture(scope="module")
def einvp_setup():
    return propagate.setup(description.load(EINVP), ROOT / "cards")


# descriptions

def test_einvp_description(einvp):
    assert [arc.name for arc in einvp.arcs] == ["A_Z", "TE_Z_enable", "TE_Z_disable"]
    assert [arc.three_state for arc in einvp.arcs] == ["", "enable", "disable"]
    assert list(einvp.three_states) == ["Z"] and einvp.three_states["Z"].text == "(!TE)"
    assert einvp.off_capacitance == {}
    both = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert [einvp.tables(arc) for arc in einvp.arcs] == [both, both, ["cell_rise", "cell_fall"]]
    assert [propagate.arc_tables(arc) for arc in einvp.arcs] == [propagate.TABLES, propagate.TABLES,
                                                                 ("cell_rise", "cell_fall")]


def test_the_text_of_the_tests_reads_as_the_committed_description(einvp):
    cell = _parse(EINVP_TEXT)
    assert cell.arcs == einvp.arcs and cell.inputs == einvp.inputs
    assert cell.three_states["Z"].text == einvp.three_states["Z"].text


def test_a_three_state_arc_takes_no_when(einvp):
    with pytest.raises(CellError, match="a three-state arc sets its side inputs for each output edge"):
        einvp.arc("TE_Z_enable").side_values(einvp)


@pytest.mark.parametrize("pairs, message", [
    ([('[pins.A]\ndirection = "input"\n', '[pins.A]\ndirection = "input"\nthree_state = "(!TE)"\n')],
     "input pin A has a function or a three_state"),
    ([('three_state = "(!TE)"\n', "")], "arc TE_Z is three_state_enable, and pin Z has no three_state"),
    ([(ENABLE, ENABLE.replace('related_pin = "TE"', 'related_pin = "A"'))],
     "arc A_Z is three_state_enable, and the three_state of Z does not read A"),
    ([(DISABLE, DISABLE + 'when = "A"\n')], "arc TE_Z is three_state_disable and has a when"),
    ([('when = "TE"', 'when = "!TE"')], "arc A_Z: Z is high impedance when !TE"),
    ([('three_state = "(!TE)"', 'three_state = "(!TE"')], "ends too early"),
    ([('three_state = "(!TE)"', 'three_state = "!TE&"')], "ends too early"),
    ([('three_state = "(!TE)"', 'three_state = "(!TX)"')], "reads TX, which is no input"),
    ([('three_state = "(!TE)"', 'three_state = ""')], "a function is a non-empty Liberty expression"),
    ([('three_state = "(!TE)"', "three_state = 0")], "a function is a non-empty Liberty expression, not 0"),
    ([('three_state = "(!TE)"', 'three_state = "(!TE)"\ndrive = "strong"')],
     "pin Z has keys drive, and a pin takes direction, function and three_state"),
    ([(ENABLE, ENABLE.replace("positive_unate", "negative_unate"))],
     "arc TE_Z_enable is positive_unate by the function of Z, and the file says negative_unate"),
    ([(DISABLE, DISABLE.replace("negative_unate", "positive_unate"))],
     "arc TE_Z_disable is negative_unate by the function of Z, and the file says positive_unate"),
    ([(ENABLE, ENABLE.replace("three_state_enable", "three_state"))],
     "timing_type 'three_state'; this version takes"),
], ids=["three_state on an input", "arc on an output without three_state", "related pin not read",
        "three-state arc with a when", "combinational when leaves Z off", "unclosed parenthesis",
        "dangling and", "no such input", "empty", "a number", "unknown pin key", "enable sense",
        "disable sense", "unknown timing type"])
def test_three_state_refusal(pairs, message):
    with pytest.raises(CellError, match=re.escape(message)):
        _parse(_changed(*pairs))


def test_an_enable_on_either_edge_of_its_related_pin_is_refused():
    # Z is off where TE equals A: TE's rise turns it on with A low, and TE's fall with A high
    text = HEAD.format(name="sky130_fd_sc_hd__einvp_1", pins=EINVP_PINS.replace('"(!TE)"', '"!(TE^A)"')) + ENABLE
    with pytest.raises(CellError, match="arc TE_Z_enable: the related pin TE turns Z on on either edge"):
        _parse(text)


def test_an_enable_that_cannot_make_an_edge_is_refused():
    text = HEAD.format(name="sky130_fd_sc_hd__einvp_1", pins=EINVP_PINS.replace('"(!A)"', '"TE"')) + ENABLE
    with pytest.raises(CellError, match="no side state lets Z make its fall edge as three_state_enable of TE"):
        _parse(text)


# edge states

@pytest.mark.parametrize("arc_name, edge, state", [
    ("A_Z", "rise", {"side": {"TE": True}, "related_rises": False, "start": False, "end": True}),
    ("A_Z", "fall", {"side": {"TE": True}, "related_rises": True, "start": True, "end": False}),
    ("TE_Z_enable", "rise", {"side": {"A": False}, "related_rises": True, "start": None, "end": True}),
    ("TE_Z_enable", "fall", {"side": {"A": True}, "related_rises": True, "start": None, "end": False}),
    ("TE_Z_disable", "rise", {"side": {"A": True}, "related_rises": False, "start": False, "end": None}),
    ("TE_Z_disable", "fall", {"side": {"A": False}, "related_rises": False, "start": True, "end": None})])
def test_edge_state_of_einvp(einvp, arc_name, edge, state):
    assert description.edge_state(einvp, einvp.arc(arc_name), edge) == state


def test_edges_of_einvp(einvp):
    assert [description.edges(einvp, arc)["timing_sense"] for arc in einvp.arcs] == [
        "negative_unate", "positive_unate", "negative_unate"]
    assert description.edges(einvp, einvp.arc("TE_Z_enable"))["low"] is None


@pytest.mark.parametrize("edge", ["up", "", None])
def test_edge_state_refuses_an_edge_that_is_neither(einvp, edge):
    with pytest.raises(CellError, match="an output edge is rise or fall"):
        description.edge_state(einvp, einvp.arc("TE_Z_disable"), edge)


def test_an_active_high_three_state_enables_on_a_fall():
    text = _changed(('three_state = "(!TE)"', 'three_state = "TE"'), ('when = "TE"', 'when = "!TE"'),
                    (ENABLE, ENABLE.replace("positive_unate", "negative_unate")),
                    (DISABLE, DISABLE.replace("negative_unate", "positive_unate")))
    cell = _parse(text)
    enable, disable = cell.arc("TE_Z_enable"), cell.arc("TE_Z_disable")
    assert description.edges(cell, enable)["timing_sense"] == "negative_unate"
    assert description.edges(cell, disable)["timing_sense"] == "positive_unate"
    assert description.edge_state(cell, enable, "rise") == {"side": {"A": False}, "related_rises": False,
                                                            "start": None, "end": True}
    assert description.edge_state(cell, disable, "fall") == {"side": {"A": False}, "related_rises": True,
                                                             "start": True, "end": None}
    assert description.edge_state(cell, cell.arc("A_Z"), "rise")["side"] == {"TE": False}


def test_an_active_high_three_state_refuses_the_senses_of_einvp():
    text = _changed(('three_state = "(!TE)"', 'three_state = "TE"'), ('when = "TE"', 'when = "!TE"'))
    with pytest.raises(CellError, match="arc TE_Z_enable is negative_unate by the function of Z, and the file says "
                                        "positive_unate"):
        _parse(text)


OR_PINS = """[pins.{first}]
direction = "input"

[pins.{second}]
direction = "input"

[pins.TE]
direction = "input"

[pins.Z]
direction = "output"
function = "(A|B)"
three_state = "(!TE)"
"""


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_a_three_state_arc_takes_the_first_side_state_in_the_order_of_the_inputs(first, second):
    cell = _parse(HEAD.format(name="nokit_eor2", pins=OR_PINS.format(first=first, second=second)) + ENABLE + DISABLE,
                  "nokit_eor2")
    assert cell.inputs == [first, second, "TE"]
    enable, disable = cell.arc("TE_Z_enable"), cell.arc("TE_Z_disable")
    # Z is high with either input high; the first such state in binary order sets the later input
    high = {first: False, second: True}
    low = {first: False, second: False}
    assert description.edge_state(cell, enable, "rise")["side"] == high
    assert description.edge_state(cell, enable, "fall")["side"] == low
    assert description.edge_state(cell, disable, "rise")["side"] == low
    assert description.edge_state(cell, disable, "fall")["side"] == high


# enable and disable copies

def _copy(cell, arc_name, edge, tag, **options):
    return timing.Copy(tag, cell.arc(arc_name), SLEW, LOAD, (edge,), cell.name, **options)


def _disable_values(edge, **changes):
    if edge == "fall":
        values = {"d_start": VDD * 0.95, "d_cell_fall": 2.8e-10, "d_settle0": VDD * 0.3}
    else:
        values = {"d_start": VDD * 0.05, "d_cell_rise": 1.6e-10, "d_settle0": VDD * 0.7}
    return values | changes


DRIVEN_LEVEL = {"fall": VDD, "rise": 0.0}


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_a_disable_copy_has_a_delay_alone(einvp, edge):
    copy = _copy(einvp, "TE_Z_disable", edge, "d")
    delay = f"cell_{edge}"
    assert copy.names() == ["d_start", f"d_{delay}", "d_settle0"]
    values = _disable_values(edge)
    assert timing.read([copy], values, {"d": DRIVEN_LEVEL[edge]}, VDD) == {"d": {delay: values[f"d_{delay}"]}}


@pytest.mark.parametrize("edge, inward", [("fall", 1), ("rise", -1)])
def test_disable_start_limit(einvp, edge, inward):
    copy = _copy(einvp, "TE_Z_disable", edge, "d")
    edge_of_band = DRIVEN_LEVEL[edge] - inward * timing.DRIVEN * VDD
    timing.read([copy], _disable_values(edge, d_start=edge_of_band + inward * 1e-3), {"d": DRIVEN_LEVEL[edge]}, VDD)
    with pytest.raises(CellError, match=r"copy d \(TE_Z_disable\): the output starts at .* V, not within 20% of the "
                                        "supply from its driven rail"):
        timing.read([copy], _disable_values(edge, d_start=edge_of_band - inward * 1e-3), {"d": DRIVEN_LEVEL[edge]},
                    VDD)


@pytest.mark.parametrize("edge, away", [("fall", -1), ("rise", 1)])
def test_disable_settle_limit(einvp, edge, away):
    copy = _copy(einvp, "TE_Z_disable", edge, "d")
    start = _disable_values(edge)["d_start"]
    moved = start + away * timing.DISABLE_MOVE * VDD
    timing.read([copy], _disable_values(edge, d_settle0=moved + away * 1e-3), {"d": DRIVEN_LEVEL[edge]}, VDD)
    with pytest.raises(CellError, match="at the end the output stands at .* V, less than 10% of the supply from its "
                                        "driven level"):
        timing.read([copy], _disable_values(edge, d_settle0=moved - away * 1e-3), {"d": DRIVEN_LEVEL[edge]}, VDD)


@pytest.mark.parametrize("edge, away", [("fall", -1), ("rise", 1)])
def test_disable_settle_the_wrong_way_is_refused(einvp, edge, away):
    copy = _copy(einvp, "TE_Z_disable", edge, "d")
    start = _disable_values(edge)["d_start"]
    wrong = start - away * (timing.DISABLE_MOVE * VDD + 1e-3)
    with pytest.raises(CellError, match="less than 10% of the supply from its driven level"):
        timing.read([copy], _disable_values(edge, d_settle0=wrong), {"d": DRIVEN_LEVEL[edge]}, VDD)


@pytest.mark.parametrize("name", ["d_start", "d_cell_fall", "d_settle0"])
def test_disable_missing_measure(einvp, name):
    values = _disable_values("fall")
    del values[name]
    with pytest.raises(KeyError, match=name):
        timing.read([_copy(einvp, "TE_Z_disable", "fall", "d")], values, {"d": VDD}, VDD)


@pytest.mark.parametrize("name, value", [("d_start", math.nan), ("d_settle0", math.nan), ("d_cell_fall", math.inf)])
def test_disable_refuses_a_value_that_is_no_number(einvp, name, value):
    with pytest.raises(CellError):
        timing.read([_copy(einvp, "TE_Z_disable", "fall", "d")], _disable_values("fall", **{name: value}),
                    {"d": VDD}, VDD)


def _enable_values(edge, **changes):
    if edge == "rise":
        values = {"e_start": 0.0, "e_cell_rise": 2.5e-10, "e_rise_transition": 2.7e-10, "e_settle0": VDD}
    else:
        values = {"e_start": VDD, "e_cell_fall": 1.1e-10, "e_fall_transition": 9.6e-11, "e_settle0": 0.0}
    return values | changes


# an enable copy starts at the rail that its edge leaves
OTHER_RAIL = {"rise": 0.0, "fall": VDD}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_enable_copy_starting_at_the_wrong_rail_is_refused(einvp, edge):
    copy = _copy(einvp, "TE_Z_enable", edge, "e")
    assert copy.names() == ["e_start", f"e_cell_{edge}", f"e_{edge}_transition", "e_settle0"]
    starts = {"e": OTHER_RAIL[edge]}
    assert timing.read([copy], _enable_values(edge), starts, VDD)["e"] == {
        table: _enable_values(edge)[f"e_{table}"] for table in timing.TABLES[edge]}
    wrong = VDD - OTHER_RAIL[edge]
    with pytest.raises(CellError, match=f"the output starts at {wrong:g} V, not at its rail {OTHER_RAIL[edge]:g} V"):
        timing.read([copy], _enable_values(edge, e_start=wrong), starts, VDD)


@pytest.mark.parametrize("edge, inward", [("rise", 1), ("fall", -1)])
def test_enable_start_and_settle_limits(einvp, edge, inward):
    copy = _copy(einvp, "TE_Z_enable", edge, "e")
    starts = {"e": OTHER_RAIL[edge]}
    start_band = OTHER_RAIL[edge] + inward * timing.SETTLED * VDD
    timing.read([copy], _enable_values(edge, e_start=start_band - inward * 1e-3), starts, VDD)
    with pytest.raises(CellError, match="the output starts at"):
        timing.read([copy], _enable_values(edge, e_start=start_band + inward * 1e-3), starts, VDD)
    settle_band = VDD - OTHER_RAIL[edge] - inward * timing.SETTLED * VDD
    timing.read([copy], _enable_values(edge, e_settle0=settle_band + inward * 1e-3), starts, VDD)
    with pytest.raises(CellError, match=f"after the output's {edge} it stands at"):
        timing.read([copy], _enable_values(edge, e_settle0=settle_band - inward * 1e-3), starts, VDD)


def test_capacitor_of_an_unmeasured_output_is_refused(einvp):
    with pytest.raises(CellError, match="the capacitance of Z with the driver off has not been measured"):
        timing.capacitor(einvp, _copy(einvp, "TE_Z_enable", "rise", "e"))


def test_capacitor_limit(einvp):
    einvp.off_capacitance["Z"] = OFF
    copy = _copy(einvp, "A_Z", "rise", "a")
    assert timing.capacitor(einvp, copy) == LOAD - OFF
    for share, accepted in ((1 + 1e-6, True), (1.0, False), (1 - 1e-6, False)):
        copy.load = OFF * share
        if accepted:
            assert 0 < timing.capacitor(einvp, copy) < OFF * 2e-6
        else:
            with pytest.raises(CellError, match="is not above the capacitance 1.41e-15 F of Z with the driver off"):
                timing.capacitor(einvp, copy)


def test_capacitor_of_a_two_state_output_is_its_load(nor3):
    copy = timing.Copy("a", nor3.arc("A_Y"), SLEW, 0.1e-15, ("fall",), nor3.name)
    assert timing.capacitor(nor3, copy) == 0.1e-15


def _render(cell, setup, copies):
    return timing.render(cell, setup.netlist, copies, [], timing.Window(2e-9), title="three-state copies",
                         models_line="* models", vdd=VDD)


def _block(text, tag):
    """The netlist lines of one copy."""
    return [line for line in text.split(".control")[0].splitlines() if re.search(rf"\b\w+_{tag}\b", line)]


def _measures(control, tag):
    return [line for line in control if re.search(rf"\b{tag}_", line)]


def test_deck_of_enable_and_disable_copies(einvp, einvp_setup):
    einvp.off_capacitance["Z"] = OFF
    copies = [_copy(einvp, "TE_Z_enable", "rise", "e"), _copy(einvp, "TE_Z_enable", "fall", "f"),
              _copy(einvp, "TE_Z_disable", "fall", "d"), _copy(einvp, "TE_Z_disable", "rise", "r")]
    text, starts = _render(einvp, einvp_setup, copies)
    assert starts == {"e": 0.0, "f": VDD, "d": VDD, "r": 0.0}
    assert _block(text, "e") == [
        "v_e in_e 0 pwl(0 0 5e-11 0 2.53333e-10 1.8)",
        "x_e 0 in_e 0 0 vdd vdd out_e sky130_fd_sc_hd__einvp_1",
        "c_e out_e 0 1.225e-14",
        "v_hold_e hold_e 0 pwl(0 1 1.25e-11 1 2.5e-11 0)",
        "b_hold_e out_e 0 i = v(hold_e) * (v(out_e) - 0) * 0.001"]
    assert _block(text, "f")[1:] == [
        "x_f vdd in_f 0 0 vdd vdd out_f sky130_fd_sc_hd__einvp_1",
        "c_f out_f 0 1.225e-14",
        "v_hold_f hold_f 0 pwl(0 1 1.25e-11 1 2.5e-11 0)",
        "b_hold_f out_f 0 i = v(hold_f) * (v(out_f) - 1.8) * 0.001"]
    assert _block(text, "d") == [
        "v_d in_d 0 pwl(0 1.8 5e-11 1.8 2.53333e-10 0)",
        "x_d 0 in_d 0 0 vdd vdd out_d sky130_fd_sc_hd__einvp_1",
        "c_d out_d 0 1.225e-14",
        "r_d out_d 0 100000"]
    assert _block(text, "r")[1:] == [
        "x_r vdd in_r 0 0 vdd vdd out_r sky130_fd_sc_hd__einvp_1",
        "c_r out_r 0 1.225e-14",
        "r_r out_r vdd 100000"]
    control = text.split(".control\n")[1].splitlines()
    printed = control.pop(control.index(f"print {' '.join(timing.wanted(copies))}"))
    assert _measures(control, "d") == [
        "meas tran d_start find v(out_d) at=5e-11",
        "let d_end = d_start - 0.18",
        "meas tran d_cell_fall trig v(in_d) val=0.9 fall=1 targ v(out_d) val=$&d_end fall=1",
        "meas tran d_settle0 find v(out_d) at=2.04999795e-09"]
    assert _measures(control, "r")[1:3] == [
        "let r_end = r_start + 0.18",
        "meas tran r_cell_rise trig v(in_r) val=0.9 fall=1 targ v(out_r) val=$&r_end rise=1"]
    assert _measures(control, "e") == [
        "meas tran e_start find v(out_e) at=5e-11",
        "meas tran e_cell_rise trig v(in_e) val=0.9 rise=1 targ v(out_e) val=0.9 rise=1",
        "meas tran e_rise_transition trig v(out_e) val=0.36 rise=1 targ v(out_e) val=1.44 rise=1",
        "meas tran e_settle0 find v(out_e) at=2.04999795e-09"]
    assert [name for name in printed.split() if "transition" in name] == ["e_rise_transition", "f_fall_transition"]
    assert control[0].startswith("tran ") and control[-3:] == ["", ".endc", ".end"]
    assert control[1:-3] == [line for tag in "efdr" for line in _measures(control, tag)]


def test_a_three_state_copy_of_two_edges_is_refused(einvp, einvp_setup):
    einvp.off_capacitance["Z"] = OFF
    copy = timing.Copy("e", einvp.arc("TE_Z_enable"), SLEW, LOAD, ("rise", "fall"), einvp.name)
    with pytest.raises(CellError, match="copy e: a three-state copy makes one output edge, not 2"):
        _render(einvp, einvp_setup, [copy])


def test_the_nor3_validation_deck_renders_as_committed(nor3):
    committed = NOR3_DECK.read_text()
    stop = float(re.search(r"^tran \S+ (\S+)$", committed, re.M)[1])
    netlist = cell_netlist.read(nor3.name)
    arcs = [nor3.arc(name) for name in CI_CELL_ARCS[nor3.name]]
    text = validation.deck(nor3, netlist, arcs, timing.Window(stop - timing.LEAD), VDD,
                           "generated by python -m swems.signoff_config")
    assert text == committed


# truth tables

EINVP_NAMES = ["v0d_z", "v0u_z", "v1d_z", "v1u_z", "v2d_z", "v2u_z", "v3d_z", "v3u_z"]


def _truth(**changes):
    # A=0 TE=0 and A=1 TE=0 follow each pull; A=0 TE=1 drives high, A=1 TE=1 low
    values = {"v0d_z": 0.0, "v0u_z": VDD, "v1d_z": VDD, "v1u_z": VDD, "v2d_z": 0.0, "v2u_z": VDD, "v3d_z": 0.0,
              "v3u_z": 0.0}
    return values | changes


def test_truth_of_einvp_reads_each_vector_with_both_pulls(einvp, einvp_setup):
    assert truth.wanted(einvp) == EINVP_NAMES
    truth.judge(einvp, _truth(), VDD)
    deck = truth.render(einvp, einvp_setup.netlist, VDD, 25)
    pulls = [line for line in deck.splitlines() if line.startswith("r_")]
    assert pulls == [f"r_z_v{number}{letter} z_v{number}{letter} {rail} 1e+06" for number in range(4)
                     for letter, rail in (("d", "0"), ("u", "vdd"))]
    assert "x_v2u vdd 0 0 0 vdd vdd z_v2u sky130_fd_sc_hd__einvp_1_kit" in deck.splitlines()


@pytest.mark.parametrize("name, level, message", [
    ("v0d_z", VDD, "at A=0 TE=0 the transistor netlist puts Z pulled to ground at 1.8 V"),
    ("v0u_z", 0.0, "at A=0 TE=0 the transistor netlist puts Z pulled to the supply at 0 V"),
    ("v2d_z", VDD, "at A=1 TE=0 the transistor netlist puts Z pulled to ground at 1.8 V"),
    ("v2u_z", 0.0, "at A=1 TE=0 the transistor netlist puts Z pulled to the supply at 0 V")])
def test_truth_refuses_an_off_output_that_does_not_follow_one_pull(einvp, name, level, message):
    with pytest.raises(CellError, match=re.escape(f"{message}, and its three_state '(!TE)' leaves it to the pull")):
        truth.judge(einvp, _truth(**{name: level}), VDD)


@pytest.mark.parametrize("up, down, named", [
    ("v0u_z", "v2d_z", "A=0 TE=0 the transistor netlist puts Z pulled to the supply"),
    ("v2u_z", "v0d_z", "A=0 TE=0 the transistor netlist puts Z pulled to ground")])
def test_truth_names_the_first_off_output_that_misses_its_pull(einvp, up, down, named):
    with pytest.raises(CellError, match=named):
        truth.judge(einvp, _truth(**{up: 0.0, down: VDD}), VDD)


@pytest.mark.parametrize("name, rail, sign", [("v0u_z", VDD, -1), ("v2d_z", 0.0, 1)])
def test_truth_level_limit_of_an_off_output(einvp, name, rail, sign):
    truth.judge(einvp, _truth(**{name: rail + sign * (truth.LEVEL * VDD - 1e-3)}), VDD)
    with pytest.raises(CellError, match="leaves it to the pull"):
        truth.judge(einvp, _truth(**{name: rail + sign * (truth.LEVEL * VDD + 1e-3)}), VDD)


@pytest.mark.parametrize("name, level, message", [
    ("v1d_z", 0.0, "at A=0 TE=1 the transistor netlist puts Z pulled to ground at 0 V, and its function '(!A)' "
                   "gives 1"),
    ("v3u_z", VDD, "at A=1 TE=1 the transistor netlist puts Z pulled to the supply at 1.8 V, and its function "
                   "'(!A)' gives 0")])
def test_truth_refuses_a_driven_output_that_follows_the_pull(einvp, name, level, message):
    with pytest.raises(CellError, match=re.escape(message)):
        truth.judge(einvp, _truth(**{name: level}), VDD)


def test_truth_missing_level_of_a_pull(einvp):
    values = _truth()
    del values["v3u_z"]
    with pytest.raises(KeyError, match="v3u_z"):
        truth.judge(einvp, values, VDD)


def test_truth_of_nor3_keeps_one_row_a_vector(nor3):
    assert truth.wanted(nor3) == [f"v{number}_y" for number in range(8)]
    values = {"v0_y": VDD} | {f"v{number}_y": 0.0 for number in range(1, 8)}
    truth.judge(nor3, values, VDD)
    with pytest.raises(CellError, match=re.escape("at A=0 B=1 C=0 the transistor netlist puts Y at 1.8 V, and its "
                                                  "function '(!A&!B&!C)' gives 0")):
        truth.judge(nor3, values | {"v2_y": VDD}, VDD)
    deck = truth.render(nor3, cell_netlist.read(nor3.name), VDD, 25).splitlines()
    start = deck.index("vdd vdd 0 {vdd}")
    assert [line.split()[:1] for line in deck[start + 1:deck.index(".control")]] == [
        [f"x_v{number}"] for number in range(8)] + [[]]


@pytest.mark.spice
def test_truth_check_of_einvp_passes(einvp, einvp_setup, runner):
    truth.check(runner, einvp, einvp_setup.netlist, einvp_setup.models, einvp_setup.vdd, einvp_setup.temp)


# capacitance with the driver off

def test_off_states_of_einvp(einvp):
    assert pins.off_states(einvp, "Z") == [{"A": False, "TE": False}, {"A": True, "TE": False}]


def test_off_states_of_an_output_without_three_state(nor3):
    with pytest.raises(CellError, match="Y has no three_state, so it has no capacitance with the driver off"):
        pins.off_states(nor3, "Y")


def test_off_states_of_an_output_never_off(einvp):
    cell = dataclasses.replace(einvp, three_states={"Z": Function("TE&!TE")})
    with pytest.raises(CellError, match="no input vector turns Z off"):
        pins.off_states(cell, "Z")


class Charges:
    """A runner that gives each off state's charges in coulombs: negative on the way up, where the source charges
    the pin."""

    def __init__(self, **values):
        self.values = {"s0_rise": -1.6e-15 * VDD, "s0_fall": 1.5e-15 * VDD, "s1_rise": -1.2e-15 * VDD,
                       "s1_fall": 1.3e-15 * VDD} | values
        self.decks = []

    def run(self, deck, models, wanted):
        self.decks.append((deck, wanted))
        return {name: self.values[name] for name in wanted}


def _measure(einvp_setup, runner):
    setup = einvp_setup
    return pins.measure(runner, setup.cell, setup.netlist, "Z", setup.models, VDD, setup.temp)


def test_measure_takes_the_mean_of_the_off_states_and_both_ramps(einvp_setup):
    runner = Charges()
    found = _measure(einvp_setup, runner)
    assert found["rise_capacitance"] == pytest.approx(1.4e-15, rel=1e-12, abs=0)
    assert found["fall_capacitance"] == pytest.approx(1.4e-15, rel=1e-12, abs=0)
    assert [state["inputs"] for state in found["states"]] == ["A=0 TE=0", "A=1 TE=0"]
    assert found["states"][0]["rise_capacitance"] == pytest.approx(1.6e-15, rel=1e-12, abs=0)
    assert found["states"][1]["fall_capacitance"] == pytest.approx(1.3e-15, rel=1e-12, abs=0)
    deck, wanted = runner.decks[0]
    assert wanted == ["s0_rise", "s0_fall", "s1_rise", "s1_fall"]
    assert "meas tran s1_rise integ i(v_s1) from=1e-10 to=1.1e-09" in deck.splitlines()
    assert "x_s1 vdd 0 0 0 vdd vdd z_s1 sky130_fd_sc_hd__einvp_1_kit" in deck.splitlines()


def test_measure_cell_stores_the_mean(einvp_setup):
    setup = dataclasses.replace(einvp_setup, cell=description.load(EINVP))
    runner = Charges(s1_rise=-1.0e-15 * VDD)
    found = pins.measure_cell(runner, setup)
    assert setup.cell.off_capacitance == {"Z": found["Z"]["capacitance"]}
    assert found["Z"]["capacitance"] == pytest.approx((1.6 + 1.0 + 1.5 + 1.3) / 4 * 1e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("name, value, message", [
    ("s0_rise", 1.6e-15 * VDD, "A=0 TE=0 took -1.6e-15 F on the way up and gave back 1.5e-15 F"),
    ("s1_fall", -1.3e-15 * VDD, "A=1 TE=0 took 1.2e-15 F on the way up and gave back -1.3e-15 F"),
    ("s1_rise", -0.0, "A=1 TE=0 took 0 F on the way up"),
    ("s0_fall", math.nan, "A=0 TE=0 took 1.6e-15 F on the way up and gave back nan F")])
def test_measure_refuses_a_charge_of_the_wrong_sign(einvp_setup, name, value, message):
    with pytest.raises(CellError, match=re.escape(message)):
        _measure(einvp_setup, Charges(**{name: value}))


def test_measure_missing_charge(einvp_setup):
    runner = Charges()
    del runner.values["s1_fall"]
    with pytest.raises(KeyError, match="s1_fall"):
        _measure(einvp_setup, runner)


DRIVE = 1e-6


@pytest.mark.spice
def test_hand_check_the_off_capacitance_by_a_constant_current(einvp_setup, runner):
    """A constant current into the disabled Z of one kit einvp_1 (TE=0, A=0), from a start at 0 V: C = I t / dV
    between 10% and 90% of the supply, against pins.measure's charge over swing of the same state on the way up.
    Both average the pin's voltage-dependent capacitance over a swing, so they differ by the span's ends alone."""
    setup = einvp_setup
    name = f"{setup.cell.name}_kit"
    nodes = cell_netlist.port_nodes(setup.cell, setup.netlist, {"A": "0", "TE": "0", "Z": "z"}, "h")
    low, high = 0.1 * VDD, 0.9 * VDD
    # at 1 uA a femtofarad moves about 1 V a ns, slow against the cell's internal nodes
    stop = 300e-12 + 1.3 * VDD * 2e-15 / DRIVE
    # A conductance holds Z at 0 V through the operating point and lets it go before the current starts, since
    # an open pin has no operating point of its own.
    deck = "\n".join([
        "* hand check: einvp_1 Z with the driver off, charged by a constant current", ".include models.spice",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9", f".temp {setup.temp}", f".param vdd={VDD:g}", "",
        cell_netlist.subcircuit(setup.netlist, name), "", "vdd vdd 0 {vdd}", f"x_h {nodes} {name}",
        "v_hold hold 0 pwl(0 1 100p 1 200p 0)", "b_hold z 0 i = v(hold) * v(z) * 1e-3",
        f"i_drive 0 z pwl(0 0 200p 0 210p {DRIVE:g})", "", ".control", f"tran 1p {stop:.4g}",
        f"meas tran t_low when v(z)={low:g} rise=1", f"meas tran t_high when v(z)={high:g} rise=1",
        "print t_low t_high", ".endc", ".end", ""])
    times = runner.run(deck, setup.models, ["t_low", "t_high"])
    by_current = DRIVE * (times["t_high"] - times["t_low"]) / (high - low)
    found = pins.measure(runner, setup.cell, setup.netlist, "Z", setup.models, VDD, setup.temp)
    state = found["states"][0]
    assert state["inputs"] == "A=0 TE=0"
    assert by_current == pytest.approx(state["rise_capacitance"], rel=0.1, abs=0)


# enable and disable copies in ngspice

@pytest.fixture(scope="module")
def three_state_points(einvp_setup, runner):
    """TE_Z_enable and TE_Z_disable at the grid point, in the window of their own nominal runs."""
    setup = dataclasses.replace(einvp_setup, cell=description.load(EINVP))
    cell = setup.cell
    arcs = [cell.arc("TE_Z_enable"), cell.arc("TE_Z_disable")]
    window = propagate.window(runner, setup, arcs)
    found = {arc.name: propagate.run_points(runner, setup, arc, window, [cell.points[0]])[cell.points[0]]
             for arc in arcs}
    return setup, window, found


@pytest.mark.spice
def test_the_window_measures_the_off_capacitance_first(three_state_points):
    setup, window, _ = three_state_points
    assert setup.cell.off_capacitance["Z"] > 0
    assert window.half > timing.ramp(setup.cell.slews[-1] * 1e-9)


@pytest.mark.spice
def test_enable_rise_at_the_grid_point(three_state_points):
    _, _, found = three_state_points
    enable = found["TE_Z_enable"]
    assert sorted(enable) == sorted(propagate.TABLES)
    assert enable["cell_rise"][0] > 0 and enable["rise_transition"][0] > 0


@pytest.mark.spice
def test_disable_record_holds_delays_alone(three_state_points, tmp_path):
    setup, window, found = three_state_points
    arc = setup.cell.arc("TE_Z_disable")
    assert sorted(found[arc.name]) == ["cell_fall", "cell_rise"]
    assert all(found[arc.name][table][0] > 0 for table in found[arc.name])
    slew, load = setup.cell.points[0]
    index = ([slew], [load])
    record = propagate.record(setup, arc, index, {(slew, load): found[arc.name]}, window, "test", "ngspice", 0.0, 2)
    assert list(record["tables"]) == ["cell_rise", "cell_fall"]
    path = tmp_path / "TE_Z_disable.json"
    propagate.save(path, record)
    assert list(propagate.load_record(path)["tables"]) == ["cell_rise", "cell_fall"]
    # an enable record lacking a transition table is refused
    enable = propagate.record(setup, setup.cell.arc("TE_Z_enable"), index, {(slew, load): found["TE_Z_enable"]},
                              window, "test", "ngspice", 0.0, 2)
    del enable["tables"]["rise_transition"]
    propagate.save(path, enable)
    with pytest.raises(CellError, match="lacks the rise_transition table"):
        propagate.load_record(path)


@pytest.mark.spice
def test_enable_rise_slopes_of_the_inverting_nmos_and_the_output_pmos_oppose(three_state_points):
    # A positive gate source speeds an NMOS and slows a PMOS, and both sit on the rise's path: X5 pulls the gate of
    # X4 down, and X4 pulls Z up.
    _, _, found = three_state_points
    _, per = found["TE_Z_enable"]["cell_rise"]
    assert per["X5"][0] < 0 < per["X4"][0]
