"""Playback of the kit's Monte Carlo through the signed sensitivities, and a hand check of one draw against its gate
source."""

import json
import math

import numpy as np
import pytest

from conftest import ROOT, after_control
from swems import cli
from swems.cell import description, netlist as cell_netlist, playback, propagate, timing
from swems.cell.description import CellError
from swems.spice.runner import RunError, parse

NOR3 = ROOT / "cells" / "sky130_fd_sc_hd__nor3_2.toml"
# half window of the hand check, long enough by the settle checks of timing.read
HALF = 1.5e-9


@pytest.fixture(scope="module")
def nor3():
    cell = description.load(NOR3)
    return cell, propagate.setup(cell, ROOT / "cards")


def relative(found, expected):
    return abs(found / expected - 1)


# draws to gate sources

def test_gate_sources_by_hand():
    nominals = {"X1": -0.014, "X2": -0.0103175, "X3": 0.0}
    draws = {"X1": -0.004, "X2": -0.0203175, "X3": 0.0125}
    found = playback.gate_sources(draws, nominals)
    expected = {"X1": -0.010, "X2": 0.010, "X3": -0.0125}
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert relative(found[name], value) < 1e-9


def test_gate_sources_refuse_a_draw_without_its_nominal():
    with pytest.raises(CellError, match="transistor X2 has no nominal delvto"):
        playback.gate_sources({"X1": 0.01, "X2": 0.01}, {"X1": 0.0})


@pytest.mark.parametrize("draw, nominal", [(math.nan, 0.0), (math.inf, 0.0), (0.01, math.nan)])
def test_gate_sources_refuse_a_value_that_is_not_finite(draw, nominal):
    with pytest.raises(CellError, match="transistor X1 has delvto"):
        playback.gate_sources({"X1": draw}, {"X1": nominal})


# regression

def test_regression_of_a_slope_of_two():
    predictions = np.array([-3.0, -1.0, 0.5, 2.0, 4.0]) * 1e-12
    slope, intercept, correlation = playback.regression(predictions, 2 * predictions + 0.3e-12)
    assert relative(slope, 2) < 1e-9
    assert relative(intercept, 0.3e-12) < 1e-6
    assert relative(correlation, 1) < 1e-9


def test_regression_against_a_least_squares_fit_of_scattered_delays():
    predictions = np.array([-3.0, -1.0, 0.5, 2.0, 4.0, 1.0]) * 1e-12
    delays = np.array([-2.5, -1.4, 0.9, 1.6, 4.6, 0.7]) * 1e-12
    slope, intercept, correlation = playback.regression(predictions, delays)
    expected_slope, expected_intercept = np.polyfit(predictions, delays, 1)
    assert relative(slope, expected_slope) < 1e-9
    assert relative(intercept, expected_intercept) < 1e-6
    assert relative(correlation, np.corrcoef(predictions, delays)[0, 1]) < 1e-9
    assert correlation < 1


def test_regression_refuses_a_prediction_without_spread():
    with pytest.raises(CellError, match="the predictions have no spread; all 4 are 1e-12 s"):
        playback.regression([1e-12] * 4, [1e-12, 2e-12, 3e-12, 4e-12])


def test_regression_refuses_delays_without_spread():
    with pytest.raises(CellError, match="the delays have no spread"):
        playback.regression([1e-12, 2e-12, 3e-12], [5e-12] * 3)


def test_regression_needs_three_samples():
    with pytest.raises(CellError, match="3 or more samples, not 2"):
        playback.regression([1e-12, 2e-12], [1e-12, 2e-12])


def test_regression_refuses_a_value_that_is_not_finite():
    with pytest.raises(CellError, match="not finite"):
        playback.regression([1e-12, 2e-12, math.nan], [1e-12, 2e-12, 3e-12])


# limits

@pytest.mark.parametrize("slope", [0.7999, 1.2001, math.nan])
def test_a_slope_just_past_a_limit_is_outside(slope):
    assert playback.outside({"a_y_cell_rise": 1.0, "a_y_cell_fall": slope}) == ["a_y_cell_fall"]


@pytest.mark.parametrize("slope", [0.8, 1.2, 0.8001, 1.1999])
def test_a_slope_at_or_inside_a_limit_passes(slope):
    assert playback.outside({"a_y_cell_rise": slope, "a_y_cell_fall": 1.0}) == []


def test_every_slope_outside_is_listed_in_either_order():
    assert playback.outside({"a_y_cell_rise": 0.7999, "b_y_cell_rise": 1.0, "a_y_cell_fall": 1.2001}) == [
        "a_y_cell_rise", "a_y_cell_fall"]
    assert playback.outside({"a_y_cell_fall": 1.2001, "b_y_cell_rise": 1.0, "a_y_cell_rise": 0.7999}) == [
        "a_y_cell_fall", "a_y_cell_rise"]


# refused runs

def made_up_run(setup, chosen, keys, starts):
    """Values of one run whose copies start and settle at their rails, with a draw for every transistor."""
    values = {}
    for copy in chosen:
        edge = copy.edges[0]
        values[f"{copy.tag}_start"] = setup.vdd if starts[copy.tag] else 0.0
        values[f"{copy.tag}_settle0"] = setup.vdd if edge == "rise" else 0.0
        for table in timing.TABLES[edge]:
            values[f"{copy.tag}_{table}"] = 50e-12
    for number, key in enumerate(keys.values()):
        values[key] = 0.001 * number
    return values


@pytest.fixture(scope="module")
def deck(nor3):
    cell, setup = nor3
    chosen = playback.copies(cell.arcs[:1], cell.points[0])
    keys = playback.draw_keys(setup.netlist, chosen)
    text, starts = playback.deck(setup, chosen, timing.Window(HALF), "test")
    return chosen, keys, text, starts


def test_the_deck_shows_every_draw_after_the_measures(deck):
    chosen, keys, text, _ = deck
    assert [copy.tag for copy in chosen] == ["k0", "k1"]
    assert len(keys) == 2 * 12
    assert keys["k0", "X5"] == "delvto:m.x_k0.x5.msky130_fd_"
    assert keys["k1", "X10"] == "delvto:m.x_k1.x10.msky130_fd"
    control = text.split(".control\n")[1]
    assert control.index("meas tran") < control.index("print") < control.index(playback.SHOW) < control.index(".endc")


def test_a_run_reads_every_copy(nor3, deck):
    _, setup = nor3
    chosen, keys, _, starts = deck
    figures, draws = playback.read_run(setup, chosen, keys, made_up_run(setup, chosen, keys, starts), starts, "test")
    assert sorted(figures) == sorted(draws) == ["k0", "k1"]
    assert draws["k1"]["X0"] == 0.001 * 12


def test_a_sample_without_a_transistors_draw_is_refused(nor3, deck):
    _, setup = nor3
    chosen, keys, _, starts = deck
    values = made_up_run(setup, chosen, keys, starts)
    del values[keys["k1", "X7"]]
    with pytest.raises(CellError, match="seed 9301: transistor X7 of copy k1 \\(A_Y\\) has no delvto draw"):
        playback.read_run(setup, chosen, keys, values, starts, "seed 9301")


def test_a_draw_that_is_not_finite_is_refused(nor3, deck):
    _, setup = nor3
    chosen, keys, _, starts = deck
    values = made_up_run(setup, chosen, keys, starts)
    values[keys["k0", "X3"]] = math.nan
    with pytest.raises(CellError, match="transistor X3 of copy k0 \\(A_Y\\) has delvto nan"):
        playback.read_run(setup, chosen, keys, values, starts, "seed 9300")


def test_a_garbled_show_table_is_refused(deck):
    _, keys, _, _ = deck
    names = [key.split(":", 1)[1] for key in keys.values()][:3]
    table = f"     device {' '.join(names)}\n     delvto   0.0121   -0.0203\n\n"
    with pytest.raises(RunError, match="does not give one number for each of its 3 devices"):
        parse(table, list(keys.values()))


def test_names_that_would_show_alike_are_refused(nor3):
    cell, setup = nor3
    long = [timing.Copy("playback_copy0", cell.arcs[0], 0.1e-9, 1e-15, ("rise",), playback.SUBCIRCUIT)]
    with pytest.raises(CellError, match="both show as m.x_playback_copy0.x1,"):
        playback.draw_keys(setup.netlist, long)


# hand check

@pytest.mark.spice
def test_a_kit_draw_plays_back_as_its_gate_source(nor3, runner):
    # Raise one pfet's delvto 10 mV over its nominal in a kit copy by alter, and give a stand-in copy the gate source
    # that the conversion makes of that draw. The nominal delvto is read from the playback deck under tt.
    cell, setup = nor3
    arc, window = cell.arc("A_Y"), timing.Window(HALF)
    slew, load = cell.points[0]
    transistor = "X6"
    _, nominal_models = playback.model_files(setup)
    kit = [timing.Copy("k0", arc, slew * 1e-9, load * 1e-12, ("rise",), playback.SUBCIRCUIT)]
    keys = playback.draw_keys(setup.netlist, kit)
    text, starts = playback.deck(setup, kit, window, "hand check nominal")
    values = runner.run(text, nominal_models, timing.wanted(kit) + list(keys.values()))
    _, draws = playback.read_run(setup, kit, keys, values, starts, "hand check nominal")
    nominal = draws["k0"][transistor]
    assert relative(nominal, -0.014) < 1e-6
    raised = nominal + 0.010
    gate = playback.gate_sources({transistor: raised}, {transistor: nominal})[transistor]
    assert relative(gate, -0.010) < 1e-9

    copies = [timing.Copy(tag, arc, slew * 1e-9, load * 1e-12, ("rise",), f"cell_{tag}")
              for tag in ("k0", "k1", "s0", "s1")]
    texts = [cell_netlist.subcircuit(setup.netlist, "cell_k0"), cell_netlist.subcircuit(setup.netlist, "cell_k1"),
             cell_netlist.subcircuit(setup.netlist, "cell_s0", setup.sets, {}),
             cell_netlist.subcircuit(setup.netlist, "cell_s1", setup.sets, {transistor: gate})]
    text, starts = timing.render(cell, setup.netlist, copies, texts, window, title="playback hand check",
                                 models_line=".include models.spice", vdd=setup.vdd, temp=setup.temp)
    device = f"m.x_k1.{transistor.lower()}.msky130_fd_pr__pfet_01v8_hvt"
    text = after_control(text, f"alter @{device}[delvto] = {raised:.9g}\n")
    text = text.replace(".endc\n", f"show {device} : delvto\n.endc\n")
    values = runner.run(text, nominal_models, timing.wanted(copies) + [f"delvto:{device[:playback.NAME_WIDTH]}"])
    assert relative(values[f"delvto:{device[:playback.NAME_WIDTH]}"], raised) < 1e-6
    found = timing.read(copies, values, starts, setup.vdd)

    kit_change = found["k1"]["cell_rise"] - found["k0"]["cell_rise"]
    standin_change = found["s1"]["cell_rise"] - found["s0"]["cell_rise"]
    # a stronger pfet: the lower threshold speeds the rise
    assert kit_change < -0.2e-12
    assert relative(standin_change, kit_change) < 0.05


# command

@pytest.fixture(scope="module")
def played(tmp_path_factory):
    build = tmp_path_factory.mktemp("playback")
    return build, ["--build", str(build), "--jobs", "2", "--quiet", "cell-playback", "sky130_fd_sc_hd__nor3_2",
                   "--arcs", "A_Y", "--samples", "4", "--cells", str(ROOT / "cells"), "--cards", str(ROOT / "cards")]


@pytest.mark.spice
def test_the_command_prints_slopes_and_writes_a_record_that_recomputes(played, capsys):
    build, argv = played
    assert cli.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["a_y_cell_rise_slope", "a_y_cell_rise_correlation",
                                                        "a_y_cell_fall_slope", "a_y_cell_fall_correlation"]
    data = json.loads(playback.record_path(build, "sky130_fd_sc_hd__nor3_2").read_text())
    assert data["monte_carlo"]["runs"] == 4 and data["point"] == [0.122, 0.00684]
    for table, entry in data["arcs"]["A_Y"]["tables"].items():
        assert entry["seeds"] == [9300, 9301, 9302, 9303]
        slope, intercept, correlation = playback.regression(entry["predictions_s"], entry["delay_changes_s"])
        assert slope == entry["slope"] and correlation == entry["correlation"]
        assert f"a_y_{table}_slope = {slope:.6g}" in lines


@pytest.mark.spice
def test_the_command_fails_on_a_failed_run(played, capsys, monkeypatch):
    _, argv = played
    real = playback.model_files
    monkeypatch.setattr(playback, "model_files", lambda setup: ("* no models\n", real(setup)[1]))
    assert cli.main(argv) == 2
    assert "swems: error: ngspice" in capsys.readouterr().err
