"""Cell propagation: the perturbed netlist, its sensitivities and the checks around them."""

import dataclasses
import json
import math
import re
import shutil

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
        assert found["c0"][delay] == pytest.approx(kit["k0"][delay], rel=1e-3)

        # the point's sigma against a root-sum-square of the printed half differences
        halves = [(found[f"p{index}"][delay] - found[f"m{index}"][delay]) / 2
                  for index in range(len(setup.netlist.transistors))]
        per = propagate.sensitivities(found, setup)[delay][1]
        assert propagate.sigma_of(per, setup.sets) == pytest.approx(math.sqrt(sum(half ** 2 for half in halves)),
                                                                    rel=1e-9)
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
    assert draw_change == pytest.approx(kit_change, rel=0.05)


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
    assert per["X0"][0] == pytest.approx(5.6e-12 / 0.04)
    assert per["X1"][0] == pytest.approx(-1.6e-12 / 0.02)
    # second differences: 3 - 2.6 and -1 + 0.6
    assert per["X0"][1] == pytest.approx(0.4e-12)
    assert per["X1"][1] == pytest.approx(-0.4e-12)
    # by hand: half differences 2.8 ps and 0.8 ps
    assert propagate.sigma_of(per, setup.sets) == pytest.approx(math.hypot(2.8e-12, 0.8e-12))


def test_a_source_of_zero_sigma_has_zero_sensitivity():
    setup = _Sets({"X0": 20.0, "X1": 0.0})
    found = {"c0": {"cell_rise": 50e-12}, "p0": {"cell_rise": 51e-12}, "m0": {"cell_rise": 49e-12}}
    per = propagate.sensitivities(found, setup)["cell_rise"][1]
    assert per["X1"] == (0.0, 0.0)
    assert propagate.sigma_of(per, setup.sets) == pytest.approx(1e-12)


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

def _record(tmp_path, nor3, scale=1.0):
    cell, setup = nor3
    size = (len(cell.slews), len(cell.loads))
    tables = {}
    for number, table in enumerate(propagate.TABLES):
        grid = [[(1 + i + 10 * j + number) * 1e-12 * scale for j in range(size[1])] for i in range(size[0])]
        tables[table] = {"nominal": grid, "sigma": grid, "slope_s_per_v": {"X0": grid}}
    data = {"schema": propagate.SCHEMA, "cell": cell.name, "arc": {}, "index_1_ns": cell.slews,
            "index_2_pf": cell.loads, "tables": tables, "transistors": [{"name": "X0", "sigma_v": 0.02}],
            "vdd": 1.8, "temp": 25.0, "run": "swems cell", "ngspice": "45", "runs_per_point": 3}
    path = propagate.record_path(tmp_path / "build", cell.name, "A_Y")
    propagate.save(path, data)
    return path


def test_cell_sigma_prints_the_interpolated_sigma(nor3, tmp_path, capsys):
    cell, _ = nor3
    _record(tmp_path, nor3)
    assert cli.main(["--build", str(tmp_path / "build"), "cell-sigma", cell.name, "--arcs", "A_Y",
                     "--cells", str(ROOT / "cells")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the first validation point is the middle grid point: row 2, column 2
    assert float(printed["a_y_p0_cell_rise_sd"]) == pytest.approx((1 + 2 + 20) * 1e-12)
    assert len(printed) == 2 * len(validation.figures(cell, [cell.arc("A_Y")]))


def test_cell_sigma_refuses_a_missing_or_garbled_record(nor3, tmp_path, capsys):
    cell, _ = nor3
    build = tmp_path / "build"
    arguments = ["--build", str(build), "cell-sigma", cell.name, "--arcs", "A_Y", "--cells", str(ROOT / "cells")]
    assert cli.main(arguments) == 2
    assert "no sensitivity record" in capsys.readouterr().err
    path = _record(tmp_path, nor3)
    data = json.loads(path.read_text())
    data["tables"]["cell_fall"]["sigma"][0][0] = "fast"
    path.write_text(json.dumps(data))
    assert cli.main(arguments) == 2
    assert "not a table of numbers" in capsys.readouterr().err
    path.write_text("{")
    assert cli.main(arguments) == 2
    assert "not a readable sensitivity record" in capsys.readouterr().err


def test_cell_sigma_refuses_another_corner(nor3, tmp_path, capsys, monkeypatch):
    cell, _ = nor3
    _record(tmp_path, nor3)
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert cli.main(["--build", str(tmp_path / "build"), "cell-sigma", cell.name, "--arcs", "A_Y",
                     "--cells", str(ROOT / "cells")]) == 2
    assert "this corner asks for 1.6" in capsys.readouterr().err


def test_an_unknown_arc_is_refused(nor3, tmp_path, capsys):
    cell, _ = nor3
    assert cli.main(["--build", str(tmp_path / "build"), "cell-sigma", cell.name, "--arcs", "A_X",
                     "--cells", str(ROOT / "cells")]) == 2
    assert "has no arc 'A_X'" in capsys.readouterr().err


# brute force

@pytest.mark.spice
def test_brute_force_draws_a_fresh_sample_each_deck(nor3, runner, window):
    from swems.cell import brute

    cell, setup = nor3
    small = dataclasses.replace(cell, slews=cell.slews[:2], loads=cell.loads[:2])
    grid, cpu, decks, _ = brute.run(runner, dataclasses.replace(setup, cell=small), small.arc("A_Y"), window, samples=3)
    assert decks == 3 and cpu > 0
    assert sorted(grid) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for tables in grid.values():
        assert sorted(tables) == sorted(propagate.TABLES)
        # a seed reused for every sample would give no spread
        assert all(value > 0 for value in tables.values())


def test_brute_force_needs_two_samples(nor3, window):
    from swems.cell import brute

    cell, setup = nor3
    with pytest.raises(CellError, match="2 or more samples"):
        brute.run(None, setup, cell.arc("A_Y"), window, samples=1)
