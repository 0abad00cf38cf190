"""Cell propagation: the perturbed netlist, its sensitivities and the checks around them."""

import dataclasses
import json
import math
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT
from swems import cli
from swems.cell import description, netlist as cell_netlist, propagate, timing, truth, validation
from swems.cell.description import CellError, Function
from swems.mismatch import card
from swems.spice.runner import RunError

NOR3 = ROOT / "cells" / "sky130_fd_sc_hd__nor3_2.toml"
POINT = (0.2e-9, 0.015e-12)


@pytest.fixture(scope="module")
def nor3():
    cell = description.load(NOR3)
    return cell, propagate.setup(cell, ROOT / "cards")


@pytest.fixture(scope="module")
def window(nor3, runner):
    cell, setup = nor3
    return propagate.window(runner, setup, cell.arcs)


def _run(runner, setup, copies, window, gates, texts=None, extra_models=""):
    for copy in copies:
        copy.subcircuit = f"cell_{copy.tag}"
    if texts is None:
        texts = [cell_netlist.subcircuit(setup.netlist, copy.subcircuit, setup.sets, gates.get(copy.tag))
                 for copy in copies]
    deck, starts = timing.render(setup.cell, setup.netlist, copies, texts, window, title="test",
                                 models_line=".include models.spice", vdd=setup.vdd, temp=setup.temp)
    values = runner.run(deck, setup.models + extra_models, timing.wanted(copies))
    return timing.read(copies, values, starts, setup.vdd)


# function check

@pytest.mark.spice
def test_truth_table_of_the_kit_netlist_passes(nor3, runner):
    cell, setup = nor3
    truth.check(runner, cell, setup.netlist, setup.models, setup.vdd, setup.temp)


@pytest.mark.spice
def test_truth_table_refuses_a_wrong_function(nor3, runner):
    cell, setup = nor3
    wrong = dataclasses.replace(cell, outputs={"Y": Function("!(A&B&C)")})
    with pytest.raises(CellError, match="at A=0 B=0 C=1"):
        truth.check(runner, wrong, setup.netlist, setup.models, setup.vdd, setup.temp)


# perturbed netlist

@pytest.mark.spice
def test_nominal_copy_equals_the_kit_netlist(nor3, runner, window):
    cell, setup = nor3
    arc = cell.arc("A_Y")
    for edge in timing.EDGES:
        copies, gates = propagate.point_copies(setup, arc, *POINT, edge)
        found = _run(runner, setup, copies, window, gates)
        plain = timing.Copy("k0", arc, *POINT, (edge,), "")
        kit = _run(runner, setup, [plain], window, {}, texts=[cell_netlist.subcircuit(setup.netlist, "cell_k0")])
        delay = timing.TABLES[edge][0]
        assert found["c0"][delay] == pytest.approx(kit["k0"][delay], rel=1e-3, abs=0)

        # the point's sigma against a root-sum-square of the printed half differences
        halves = [(found[f"p{index}"][delay] - found[f"m{index}"][delay]) / 2
                  for index in range(len(setup.netlist.transistors))]
        per = propagate.sensitivities(found, setup)[delay][1]
        assert propagate.sigma_of(per, setup.sets) == pytest.approx(math.sqrt(sum(half ** 2 for half in halves)),
                                                                    rel=1e-9, abs=0)
        assert max(abs(half) for half in halves) > 0.5e-12


@pytest.mark.spice
def test_delay_change_at_two_sigma_is_twice_that_at_one(nor3, runner, window):
    cell, setup = nor3
    arc = cell.arc("A_Y")
    for edge, transistor in (("fall", "X7"), ("rise", "X2")):
        copies, gates = propagate.point_copies(setup, arc, *POINT, edge, steps=(1.0, 2.0), only={transistor})
        found = _run(runner, setup, copies, window, gates)
        index = [t.name for t in setup.netlist.transistors].index(transistor)
        delay = timing.TABLES[edge][0]
        one = found[f"p{index}"][delay] - found["c0"][delay]
        two = found[f"p{index}s2"][delay] - found["c0"][delay]
        assert abs(one) > 0.1e-12
        assert two / one == pytest.approx(2, rel=0.10)


def _shifted_pfet(models, flavour="pfet_01v8_hvt"):
    """A copy of the kit's subcircuit named ..._shifted whose delvto takes an added instance parameter shift."""
    name = f"sky130_fd_pr__{flavour}"
    found = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", models)
    text = re.sub(rf"(?m)^(\.subckt\s+){name}(\s+d g s b\s+mult=1)", rf"\1{name}_shifted\2 shift=0", found[0])
    text = re.sub(rf"(?m)^(\.ends\s+){name}\b", rf"\1{name}_shifted", text)
    assert "_shifted" in text.splitlines()[0]
    assert text.count("delvto = {") == 1
    return "\n" + text.replace("delvto = {", "delvto = {shift+") + "\n"


@pytest.mark.spice
def test_pfet_draw_matches_a_delvto_step_of_the_kit_model(nor3, runner, window):
    # second simulation: +10 mV of delvto on X2 against a -10 mV draw of its switching set
    cell, setup = nor3
    arc = cell.arc("A_Y")
    kit = cell_netlist.subcircuit(setup.netlist, "cell_k0")
    stepped = re.sub(r"(?m)^(X2 .*)sky130_fd_pr__pfet_01v8_hvt (.*)$", r"\1sky130_fd_pr__pfet_01v8_hvt_shifted \2 shift=0.01",
                     cell_netlist.subcircuit(setup.netlist, "cell_k1"))
    assert "shift=0.01" in stepped
    copies = [timing.Copy(tag, arc, *POINT, ("rise",), "") for tag in ("k0", "k1", "s1")]
    texts = [kit, stepped, cell_netlist.subcircuit(setup.netlist, "cell_s1", setup.sets, {"X2": -0.01})]
    found = _run(runner, setup, copies, window, {}, texts=texts, extra_models=_shifted_pfet(setup.models))
    kit_change = found["k1"]["cell_rise"] - found["k0"]["cell_rise"]
    draw_change = found["s1"]["cell_rise"] - found["k0"]["cell_rise"]
    assert kit_change < -0.2e-12
    assert draw_change == pytest.approx(kit_change, rel=0.05, abs=0)


@pytest.mark.spice
def test_a_window_too_short_is_an_error_with_the_deck_kept(nor3, runner):
    cell, setup = nor3
    arc = cell.arc("A_Y")
    copies, gates = propagate.point_copies(setup, arc, 1.5e-9, 0.0924e-12, "rise", only=set())
    short = timing.Window(timing.ramp(1.5e-9) + 20e-12)
    with pytest.raises((CellError, RunError), match="deck kept in"):
        propagate.run_copies(runner, setup, copies, short, "short window", gates)


# sensitivities and sigma

class _Sets:
    def __init__(self, sigmas):
        self.netlist = type("Netlist", (), {"transistors": [type("T", (), {"name": name}) for name in sigmas]})
        self.sets = {name: {"sigma_vgs_mv": value} for name, value in sigmas.items()}


def test_sigma_is_the_root_sum_square_of_half_differences():
    setup = _Sets({"X0": 20.0, "X1": 10.0})
    found = {"c0": {"cell_fall": 100e-12}, "p0": {"cell_fall": 103e-12}, "m0": {"cell_fall": 97.4e-12},
             "p1": {"cell_fall": 99e-12}, "m1": {"cell_fall": 100.6e-12}}
    nominal, per = propagate.sensitivities(found, setup)["cell_fall"]
    assert per["X0"][0] == pytest.approx(5.6e-12 / 0.04, rel=1e-9, abs=0)
    assert per["X1"][0] == pytest.approx(-1.6e-12 / 0.02, rel=1e-9, abs=0)
    # second differences: 3 - 2.6 and -1 + 0.6
    assert per["X0"][1] == pytest.approx(0.4e-12, rel=1e-9, abs=0)
    assert per["X1"][1] == pytest.approx(-0.4e-12, rel=1e-9, abs=0)
    # by hand: half differences 2.8 ps and 0.8 ps
    assert propagate.sigma_of(per, setup.sets) == pytest.approx(math.hypot(2.8e-12, 0.8e-12), rel=1e-9, abs=0)


def test_a_source_of_zero_sigma_has_zero_sensitivity():
    setup = _Sets({"X0": 20.0, "X1": 0.0})
    found = {"c0": {"cell_rise": 50e-12}, "p0": {"cell_rise": 51e-12}, "m0": {"cell_rise": 49e-12}}
    per = propagate.sensitivities(found, setup)["cell_rise"][1]
    assert per["X1"] == (0.0, 0.0)
    assert propagate.sigma_of(per, setup.sets) == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_a_zero_sigma_source_gets_no_copies(nor3):
    cell, setup = nor3
    sets = {name: dict(entry) for name, entry in setup.sets.items()}
    sets["X3"]["sigma_vgs_mv"] = 0.0
    copies, gates = propagate.point_copies(dataclasses.replace(setup, sets=sets), cell.arc("A_Y"), *POINT, "rise")
    assert len(copies) == 1 + 2 * (len(sets) - 1)
    assert not any("X3" in draws for draws in gates.values())


def test_a_draw_on_one_transistor_places_its_drain_share_alone(nor3):
    cell, setup = nor3
    text = cell_netlist.subcircuit(setup.netlist, "cell", setup.sets, {"X7": 0.03})
    assert re.findall(r"(?m)^b_(\w+) ", text) == ["x7"]
    assert "vgs_x7 gate_x7 A dc 0.03" in text
    assert "i = 0.03 * (" in text
    nominal = cell_netlist.subcircuit(setup.netlist, "cell", setup.sets, {})
    assert not re.findall(r"(?m)^b", nominal)
    assert len(re.findall(r"(?m)^vgs_", nominal)) == len(setup.netlist.transistors)


# cards

def _cards(tmp_path, drop=None):
    folder = tmp_path / "cards"
    folder.mkdir()
    for flavour in ("nfet_01v8", "pfet_01v8_hvt"):
        shutil.copy(ROOT / "cards" / f"{flavour}.toml", folder)
    if drop:
        flavour, key = drop
        path = folder / f"{flavour}.toml"
        chosen = card.read(path)
        sets = {name: entry for name, entry in chosen["switching"].items() if name != key}
        text = path.read_text()
        head = text.split(f"[switching.{key}]")[0]
        rest = re.split(r"(?m)^\[switching\.", text.split(f"[switching.{key}]")[1], maxsplit=1)
        kept = head + ("[switching." + rest[1] if len(rest) > 1 else "")
        kept = re.sub(rf"(?ms)^\[switching\.{key}\.[^\n]*\n.*?(?=^\[|\Z)", "", kept)
        path.write_text(kept)
        assert key not in card.read(path)["switching"] and len(sets) == len(card.read(path)["switching"])
    return folder


def test_a_transistor_without_a_switching_set_is_refused_by_name(nor3, tmp_path):
    cell, setup = nor3
    folder = _cards(tmp_path, drop=("pfet_01v8_hvt", "w1_l0p15"))
    with pytest.raises(CellError, match=r"X1 \(pfet_01v8_hvt W/L = 1/0.15\)"):
        propagate.switching_sets(setup.netlist, folder)


def test_a_missing_card_is_refused(nor3, tmp_path):
    cell, setup = nor3
    with pytest.raises(CellError, match="nfet_01v8.toml does not exist"):
        propagate.switching_sets(setup.netlist, tmp_path)


# records and cell-sigma

@pytest.fixture(params=["committed index", "named grid"])
def described(request, tmp_path):
    """(cell, folder of its description): the committed one, and a copy without the block of arc indexes."""
    if request.param == "committed index":
        return description.load(NOR3), NOR3.parent
    folder = tmp_path / "cells"
    folder.mkdir()
    (folder / NOR3.name).write_text(NOR3.read_text().split(description.INDEX_START)[0])
    cell = description.load(folder / NOR3.name)
    assert not cell.indexes
    return cell, folder


def _other_index(index):
    """The index with one more slew node, in the middle of its last interval."""
    slews, loads = index
    return sorted(slews + [math.sqrt(slews[-2] * slews[-1])]), loads


def _record(tmp_path, cell, index, scale=1.0):
    """A made-up record of A_Y on index whose tables rise by 1 ps a slew node and 10 ps a load node."""
    slews, loads = index
    tables = {}
    for number, table in enumerate(propagate.TABLES):
        grid = [[(1 + i + 10 * j + number) * 1e-12 * scale for j in range(len(loads))] for i in range(len(slews))]
        tables[table] = {"nominal": grid, "sigma": grid, "slope_s_per_v": {"X0": grid}}
    data = {"schema": propagate.SCHEMA, "cell": cell.name, "arc": {"timing_type": "combinational"}, "index_1_ns": list(slews),
            "index_2_pf": list(loads), "tables": tables, "transistors": [{"name": "X0", "sigma_v": 0.02}],
            "vdd": 1.8, "temp": 25.0, "run": "swems cell", "ngspice": "45", "runs_per_point": 3}
    path = propagate.record_path(tmp_path / "build", cell.name, "A_Y")
    propagate.save(path, data)
    return path


def _cell_sigma(tmp_path, folder, arcs="A_Y"):
    return cli.main(["--build", str(tmp_path / "build"), "cell-sigma", "sky130_fd_sc_hd__nor3_2", "--arcs", arcs,
                     "--cells", str(folder)])


def test_cell_sigma_prints_the_interpolated_sigma(described, tmp_path, capsys):
    cell, folder = described
    slews, loads = cell.index("A_Y")
    _record(tmp_path, cell, (slews, loads))
    assert _cell_sigma(tmp_path, folder) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 2 * len(validation.figures(cell, [cell.arc("A_Y")]))

    # the grid point sits on a node
    i, j = slews.index(cell.points[0][0]), loads.index(cell.points[0][1])
    assert float(printed["a_y_p0_cell_rise_sd"]) == pytest.approx((1 + i + 10 * j) * 1e-12, rel=1e-5, abs=0)
    # the tables are 1 + i + 10 j + table number in node numbers, so a bilinear reading is that of the point's
    # fractional node numbers on each axis
    for number, (slew, load) in enumerate(cell.points):
        place = np.interp(slew, slews, range(len(slews))) + 10 * np.interp(load, loads, range(len(loads)))
        reading = pytest.approx((4 + place) * 1e-12, rel=1e-5, abs=0)
        assert float(printed[f"a_y_p{number}_fall_transition_sd"]) == reading
        assert float(printed[f"a_y_p{number}_cell_fall_nominal"]) == pytest.approx((2 + place) * 1e-12, rel=1e-5, abs=0)


def test_cell_sigma_refuses_a_record_of_another_index(described, tmp_path, capsys):
    cell, folder = described
    path = _record(tmp_path, cell, _other_index(cell.index("A_Y")))
    assert _cell_sigma(tmp_path, folder) == 2
    error = capsys.readouterr().err
    assert f"{path} is not on the index of A_Y in {folder / NOR3.name}" in error


def test_cell_sigma_reads_the_validation_nodes_as_the_whole_index(described, tmp_path, capsys):
    cell, folder = described
    _record(tmp_path, cell, cell.index("A_Y"))
    assert _cell_sigma(tmp_path, folder) == 0
    whole = capsys.readouterr().out

    # the validation nodes of the same tables, each value at its node of the whole index
    slews, loads = cell.index("A_Y")
    part = cell.validation_index("A_Y")
    assert len(part[0]) < len(slews) or len(part[1]) < len(loads) or not cell.indexes
    path = _record(tmp_path, cell, part)
    data = json.loads(path.read_text())
    for number, table in enumerate(propagate.TABLES):
        grid = [[(1 + slews.index(slew) + 10 * loads.index(load) + number) * 1e-12 for load in part[1]]
                for slew in part[0]]
        data["tables"][table].update({"nominal": grid, "sigma": grid, "slope_s_per_v": {"X0": grid}})
    path.write_text(json.dumps(data))
    assert _cell_sigma(tmp_path, folder) == 0
    assert capsys.readouterr().out == whole


def test_cell_sigma_refuses_validation_nodes_without_a_node_around_a_point(tmp_path, capsys):
    cell = description.load(NOR3)
    slews, loads = cell.validation_index("A_Y")
    # the off-grid point's upper slew node left out
    dropped = [slew for slew in slews if slew > cell.points[1][0]][0]
    path = _record(tmp_path, cell, ([slew for slew in slews if slew != dropped], loads))
    assert _cell_sigma(tmp_path, NOR3.parent) == 2
    assert f"{path} is not on the index of A_Y in {NOR3}, nor on its validation nodes" in capsys.readouterr().err


def test_refine_and_validation_nodes_are_refused_together(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path / "build"), "cell", "sky130_fd_sc_hd__nor3_2", "--refine",
                     "--validation-nodes", "--cells", str(NOR3.parent)]) == 2
    assert "give one of them" in capsys.readouterr().err


def test_cell_sigma_refuses_a_record_of_the_named_grid_once_an_index_is_committed(tmp_path, capsys):
    folder = tmp_path / "cells"
    folder.mkdir()
    # the named grid with the middles of both first intervals, far from every validation point
    (folder / NOR3.name).write_text(NOR3.read_text().split(description.INDEX_START)[0].rstrip("\n") + "\n\n"
                                    + description.INDEX_START + "\n\n[index.A_Y]\n"
                                    "index_1 = [0.01, 0.01871, 0.035, 0.122, 0.429, 1.5]\n"
                                    "index_2 = [0.0005, 0.0009618, 0.00185, 0.00684, 0.0253, 0.0924]\n")
    cell = description.load(folder / NOR3.name)
    assert cell.index("A_Y")[0] == [0.01, 0.01871, 0.035, 0.122, 0.429, 1.5]
    _record(tmp_path, cell, (cell.slews, cell.loads))
    assert _cell_sigma(tmp_path, folder) == 2
    assert "not on the index of A_Y" in capsys.readouterr().err
    _record(tmp_path, cell, cell.index("A_Y"))
    assert _cell_sigma(tmp_path, folder) == 0


def test_cell_sigma_refuses_a_missing_or_garbled_record(nor3, tmp_path, capsys):
    cell, _ = nor3
    assert _cell_sigma(tmp_path, NOR3.parent) == 2
    assert "no sensitivity record" in capsys.readouterr().err
    path = _record(tmp_path, cell, cell.index("A_Y"))
    data = json.loads(path.read_text())
    data["tables"]["cell_fall"]["sigma"][0][0] = "fast"
    path.write_text(json.dumps(data))
    assert _cell_sigma(tmp_path, NOR3.parent) == 2
    assert "not a table of numbers" in capsys.readouterr().err
    path.write_text("{")
    assert _cell_sigma(tmp_path, NOR3.parent) == 2
    assert "not a readable sensitivity record" in capsys.readouterr().err


def test_cell_sigma_refuses_another_corner(nor3, tmp_path, capsys, monkeypatch):
    cell, _ = nor3
    _record(tmp_path, cell, cell.index("A_Y"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert _cell_sigma(tmp_path, NOR3.parent) == 2
    assert "this corner asks for 1.6" in capsys.readouterr().err


def test_an_unknown_arc_is_refused(nor3, tmp_path, capsys):
    assert _cell_sigma(tmp_path, NOR3.parent, arcs="A_X") == 2
    assert "has no arc 'A_X'" in capsys.readouterr().err


# an uneven made-up index: four slews and three loads, unevenly spaced
UNEVEN = ([0.01, 0.02, 0.122, 1.5], [0.0005, 0.004, 0.0924])


def _found(setup, i, j):
    """Made-up sensitivities of node (i, j), every value its own: {table: (nominal, {transistor: (slope, second)})}."""
    return {table: ((1 + i + 10 * j + 100 * number) * 1e-12,
                    {t.name: ((1 + i + 10 * j + 100 * number + 1000 * k) * 1e-11,
                              (2 + i + 10 * j + 100 * number + 1000 * k) * 1e-15)
                     for k, t in enumerate(setup.netlist.transistors)})
            for number, table in enumerate(propagate.TABLES)}


def test_record_places_each_point_at_its_node_of_an_uneven_index(nor3, tmp_path):
    cell, setup = nor3
    slews, loads = UNEVEN
    nodes = {(slew, load): (i, j) for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    # points in reverse order, with a middle and a validation point that are no node and stay out
    points = {point: _found(setup, *where) for point, where in reversed(nodes.items())}
    points[(0.0447, 0.001414)] = points[(1.217, 0.0744)] = _found(setup, 7, 7)
    data = propagate.record(setup, cell.arc("A_Y"), UNEVEN, points, timing.Window(5e-9), "swems cell", "45", 10.0, 24)
    assert data["index_1_ns"] == slews and data["index_2_pf"] == loads
    sigmas = {entry["name"]: entry["sigma_v"] for entry in data["transistors"]}
    for number, table in enumerate(propagate.TABLES):
        found = data["tables"][table]
        assert [len(row) for row in found["nominal"]] == [len(loads)] * len(slews)
        for (slew, load), (i, j) in nodes.items():
            base = 1 + i + 10 * j + 100 * number
            assert found["nominal"][i][j] == pytest.approx(base * 1e-12, rel=1e-9, abs=0)
            for k, name in enumerate(sigmas):
                assert found["slope_s_per_v"][name][i][j] == pytest.approx((base + 1000 * k) * 1e-11, rel=1e-9, abs=0)
                second = pytest.approx((base + 1 + 1000 * k) * 1e-15, rel=1e-9, abs=0)
                assert found["second_difference_s"][name][i][j] == second
            assert found["sigma"][i][j] == pytest.approx(math.sqrt(sum(
                ((base + 1000 * k) * 1e-11 * sigmas[name]) ** 2 for k, name in enumerate(sigmas))), rel=1e-9, abs=0)
            assert found["mean_shift"][i][j] == pytest.approx(sum(
                (base + 1 + 1000 * k) * 1e-15 for k in range(len(sigmas))) / 2, rel=1e-9, abs=0)
    path = propagate.record_path(tmp_path, cell.name, "A_Y")
    propagate.save(path, data)
    assert propagate.load_record(path)["index_1_ns"] == slews


class _Runner:
    """Takes the decks of a run without running them."""

    def __init__(self):
        self.jobs = []

    def map(self, jobs, label):
        self.jobs += jobs
        return [None] * len(jobs)


def _read_place(runner, setup, copies, deck, starts, values, label):
    """Each copy reads its own slew and load, 1 ps a ns of slew and 1 ns a pF of load, 0.1 ps more at a plus step and
    0.1 ps less at a minus step."""
    found = {}
    for copy in copies:
        step = {"p": 0.1e-12, "m": -0.1e-12}.get(copy.tag[0], 0.0)
        value = copy.slew * 1e-3 + copy.load * 1e3 + step
        found[copy.tag] = {table: value for table in timing.TABLES[copy.edges[0]]}
    return found


def test_run_arc_keys_each_node_by_its_slew_and_load(nor3, monkeypatch):
    cell, setup = nor3
    monkeypatch.setattr(propagate, "read", _read_place)
    runner = _Runner()
    found = propagate.run_arc(runner, setup, cell.arc("A_Y"), timing.Window(5e-9), UNEVEN)
    assert list(found) == propagate.nodes(UNEVEN)
    assert len(runner.jobs) == len(timing.EDGES) * len(found)
    for (slew, load), tables in found.items():
        assert sorted(tables) == sorted(propagate.TABLES)
        # hand calculation: slew in ns gives ps, load in pF gives ns
        assert tables["cell_rise"][0] == pytest.approx(slew * 1e-12 + load * 1e-9, rel=1e-9, abs=0)
        assert tables["fall_transition"][0] == pytest.approx(slew * 1e-12 + load * 1e-9, rel=1e-9, abs=0)


def test_run_arc_takes_the_committed_index(described, monkeypatch):
    cell, _ = described
    setup = propagate.Setup(cell, None, {}, "", 1.8, 25.0)
    asked = []
    monkeypatch.setattr(propagate, "run_points", lambda runner, setup, arc, window, points: asked.append(points))
    propagate.run_arc(None, setup, cell.arc("A_Y"), timing.Window(5e-9))
    slews, loads = cell.index("A_Y")
    assert asked == [[(slew, load) for slew in slews for load in loads]]


def test_run_points_runs_a_repeated_point_once(nor3, monkeypatch):
    cell, setup = nor3
    monkeypatch.setattr(propagate, "read", _read_place)
    runner = _Runner()
    found = propagate.run_points(runner, setup, cell.arc("A_Y"), timing.Window(5e-9),
                                 [(0.122, 0.00684), (1.217, 0.0744), (0.122, 0.00684)])
    assert list(found) == [(0.122, 0.00684), (1.217, 0.0744)]
    assert len(runner.jobs) == 2 * len(timing.EDGES)


# brute force

@pytest.mark.spice
def test_brute_force_draws_a_fresh_sample_each_deck(nor3, runner, window):
    from swems.cell import brute

    cell, setup = nor3
    small = dataclasses.replace(cell, slews=cell.slews[:2], loads=cell.loads[:2], indexes={})
    assert small.index("A_Y") == (cell.slews[:2], cell.loads[:2])
    grid, cpu, decks, _ = brute.run(runner, dataclasses.replace(setup, cell=small), small.arc("A_Y"), window, samples=3)
    assert decks == 3 and cpu > 0
    assert sorted(grid) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for tables in grid.values():
        assert sorted(tables) == sorted(propagate.TABLES)
        # a seed reused for every sample would give no spread
        assert all(value > 0 for value in tables.values())


def test_brute_force_needs_two_samples(nor3):
    from swems.cell import brute

    cell, setup = nor3
    with pytest.raises(CellError, match="2 or more samples"):
        brute.run(None, setup, cell.arc("A_Y"), timing.Window(5e-9), samples=1)


def test_brute_force_copies_cover_the_arcs_index(nor3):
    from swems.cell import brute

    cell, _ = nor3
    uneven = dataclasses.replace(cell, indexes={"A_Y": UNEVEN})
    found = brute.copies(uneven, uneven.arc("A_Y"))
    slews, loads = UNEVEN
    assert sorted({where for _, where in found}) == [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    assert len(found) == len(timing.EDGES) * len(slews) * len(loads)
    for copy, (i, j) in found:
        assert copy.slew == pytest.approx(slews[i] * 1e-9, rel=1e-12, abs=0)
        assert copy.load == pytest.approx(loads[j] * 1e-12, rel=1e-12, abs=0)
