"""A new cell in one command: the switching set of a geometry that no card holds, fitted by swems cell, and a start
through ngspice's transient operating point."""

import json
import multiprocessing
import shutil

import pytest

from conftest import CASES, ROOT
from swems import cli, counted, signoff_config
from swems.cell import description, propagate, timing, truth
from swems.cell.description import CellError
from swems.mismatch import card, switching
from swems.spice import runner as spice
from swems.spice.runner import TRANSIENT_OP, RunError, Runner, Values, parse

NOR3 = ROOT / "cells" / "sky130_fd_sc_hd__nor3_2.toml"
O21AI = ROOT / "doc" / "examples" / "sky130_fd_sc_hd__o21ai_1.toml"
XOR2 = CASES / "cells" / "sky130_fd_sc_hd__xor2_1.toml"
PFET = "pfet_01v8_hvt"
# nor3_2's pfet_01v8_hvt X1, X2, X3, X5, X6 and X10
DROPPED = "w1_l0p15"

# stderr of ngspice 45 on the 21-copy deck of xor2_1 A to X with B high, output rise at 0.01 ns and 1.76 fF
SAID = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


# counts in words

@pytest.mark.parametrize("count, text", [(0, "0 transistors"), (1, "1 transistor"), (3, "3 transistors")])
def test_counted(count, text):
    assert counted(count, "transistor") == text


def test_counted_with_its_own_plural():
    assert counted(1, "geometry", "geometries") == "1 geometry"
    assert counted(2, "geometry", "geometries") == "2 geometries"


# the transient operating point in ngspice's words

def test_a_start_through_the_transient_operating_point_is_taken_by_a_caller_that_checks_starts():
    values = parse("c0_start = 1.8\n", ["c0_start"], SAID, transient_op=True)
    assert values == {"c0_start": 1.8} and values.notes == (TRANSIENT_OP,)


def test_a_start_through_the_transient_operating_point_is_refused_by_any_other_caller():
    with pytest.raises(RunError, match="ngspice: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping "
                                       "failed; Warning: source stepping failed"):
        parse("c0_start = 1.8\n", ["c0_start"], SAID)


def test_a_run_without_stepping_carries_no_note():
    values = parse("c0_start = 1.8\n", ["c0_start"], "Note: a note\n", transient_op=True)
    assert values.notes == ()


@pytest.mark.parametrize("change", [
    lambda said: said.replace("Warning: Dynamic gmin stepping failed\n", ""),
    lambda said: said.replace("Warning: True gmin stepping failed\n", ""),
    lambda said: said.replace("Warning: source stepping failed\n", ""),
    lambda said: said.replace("Note: Transient op finished successfully\n", ""),
    lambda said: "Note: Transient op finished successfully\n" + said.replace(
        "Note: Transient op finished successfully\n", ""),
    lambda said: said + "doAnalyses: TRAN:  Timestep too small\n",
    lambda said: said.replace("Note: Transient op started\n", "Warning: singular matrix:  check node x_c0.a\n"),
    lambda said: said + "Error: measure  c0_cell_rise  trig :  out of interval\n",
], ids=["no dynamic gmin", "no true gmin", "no source stepping", "no success", "success before the failures",
        "timestep too small after", "singular matrix", "a measure error after"])
def test_any_other_ngspice_warning_or_error_stays_an_error(change):
    with pytest.raises(RunError, match="ngspice: "):
        parse("c0_start = 1.8\n", ["c0_start"], change(SAID), transient_op=True)


# the start checks of such a run

@pytest.fixture(scope="module")
def nor3():
    cell = description.load(NOR3)
    return cell, propagate.setup(cell, ROOT / "cards")


def _fall(nor3, start):
    cell, setup = nor3
    copy = timing.Copy("a", cell.arc("A_Y"), 0.2e-9, 0.015e-12, ("fall",), "sky130_fd_sc_hd__nor3_2_a")
    values = Values({"a_start": start, "a_cell_fall": 3.1e-11, "a_fall_transition": 2.4e-11, "a_settle0": 0.0},
                    (TRANSIENT_OP,))
    # A rises from low in the first edge, and Y is high while A is low
    return [copy], {"a": 1.8}, values


def test_a_transient_op_start_whose_copies_start_at_their_rails_is_read(nor3, tmp_path):
    copies, starts, values = _fall(nor3, nor3[1].vdd)
    found = propagate.read(Runner(tmp_path, progress=False), nor3[1], copies, "deck", starts, values, "label")
    assert found == {"a": {"cell_fall": 3.1e-11, "fall_transition": 2.4e-11}}


def test_a_transient_op_start_with_one_copy_off_its_rail_is_refused_with_its_deck_kept(nor3, tmp_path):
    copies, starts, values = _fall(nor3, nor3[1].vdd * 0.97)
    with pytest.raises(CellError, match=r"label: copy a \(A_Y\): the output starts at 1.746 V, not at its rail 1.8 V, "
                                        "and the start came from ngspice's transient operating point; deck kept in"):
        propagate.read(Runner(tmp_path, progress=False), nor3[1], copies, "deck", starts, values, "label")
    assert [path.name for path in (tmp_path / "failed").iterdir()] and list((tmp_path / "failed").glob("*/deck.sp"))


def test_only_a_deck_whose_every_copy_checks_its_start_takes_the_transient_op(nor3):
    copies = _fall(nor3, 1.8)[0]
    assert propagate.takes_transient_op(copies)
    copies.append(timing.Copy("b", copies[0].arc, 0.2e-9, 0.015e-12, ("fall",), "x", checks=False))
    assert not propagate.takes_transient_op(copies)


@pytest.fixture(scope="module")
def xor2_point(tmp_path_factory):
    """The 21 copies of xor2_1 A to X with B high at the issue's point, run once into a build folder of their own."""
    cell = description.load(XOR2)
    setup = propagate.setup(cell, ROOT / "cards")
    build = tmp_path_factory.mktemp("xor2")
    first = Runner(build, workers=2, progress=False)
    copies, gates = propagate.point_copies(setup, cell.arc("A_X_B"), 0.01e-9, 0.00176e-12, "rise")
    window = timing.Window(2e-9)
    found = propagate.run_copies(first, setup, copies, window, "xor2_1 A_X_B", gates)
    return setup, copies, gates, window, build, first, found


@pytest.mark.spice
def test_xor2_starts_through_the_transient_operating_point_and_every_copy_settles(xor2_point):
    setup, copies, _, _, _, first, found = xor2_point
    assert first.runs == 1 and first.hits == 0
    assert [notes for _, notes in first.noted] == [(TRANSIENT_OP,)]
    assert first.noted[0][0] == "swems cell xor2_1 A_X_B"
    assert sorted(found) == sorted(copy.tag for copy in copies) and all(
        figures["cell_rise"] > 0 for figures in found.values())


@pytest.mark.spice
def test_a_cache_hit_keeps_the_transient_op_note(xor2_point):
    setup, copies, gates, window, build, first, found = xor2_point
    again = Runner(build, workers=2, progress=False)
    assert propagate.run_copies(again, setup, copies, window, "xor2_1 A_X_B", gates) == found
    assert again.hits == 1 and again.runs == 0 and [notes for _, notes in again.noted] == [(TRANSIENT_OP,)]
    cached = [json.loads(path.read_text()) for path in (build / "cache").glob("*/*.json")]
    assert [values[spice.NOTES] for values in cached] == [[TRANSIENT_OP]]


@pytest.mark.spice
def test_a_cached_transient_op_start_is_run_again_and_refused_for_a_caller_that_does_not_take_it(xor2_point):
    setup, copies, gates, window, build, *_ = xor2_point
    deck, _ = propagate.render(setup, copies, window, "xor2_1 A_X_B", gates)
    other = Runner(build, workers=1, progress=False)
    with pytest.raises(RunError, match="Dynamic gmin stepping failed.*deck kept in"):
        other.run(deck, setup.models, timing.wanted(copies))
    assert other.runs == 1 and other.hits == 0


def test_a_garbled_note_in_the_cache_runs_the_deck_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice_version", lambda: "45")
    chosen = Runner(tmp_path, progress=False)
    path, _ = chosen._cached(spice.cache_key("deck", "models"))
    path.parent.mkdir(parents=True)
    for text in (json.dumps({"vb": 1.0, spice.NOTES: "transient"}), json.dumps([1.0]), "{"):
        path.write_text(text)
        assert chosen._cached(spice.cache_key("deck", "models")) == (path, None)
    path.write_text(json.dumps({"vb": 1.0, spice.NOTES: [TRANSIENT_OP]}))
    assert chosen.run("deck", "models", ["vb"], transient_op=True).notes == (TRANSIENT_OP,)


# a geometry without a switching set

def _cards(tmp_path, drop=None):
    """A copy of the committed cards with the switching set drop (flavour, key) taken out."""
    folder = tmp_path / "cards"
    shutil.copytree(ROOT / "cards", folder)
    if drop:
        flavour, key = drop
        path = folder / f"{flavour}.toml"
        known = card.read(path)
        del known["switching"][key]
        path.write_text(card.render(flavour, known["kit"], known["geometry"], known.get("law"), known.get("no_law"),
                                    known["switching"], known.get("switching_misses")))
        assert key not in card.read(path)["switching"]
    return folder


def _committed(flavour=PFET, key=DROPPED):
    return card.read(ROOT / "cards" / f"{flavour}.toml")["switching"][key]


class Fit:
    """swems cell's switching reference and fit, stood in by the committed set of the geometry (or by errors), so
    the test runs no ngspice; meanwhile writes another set into the card while the fit runs, as a second command
    would."""

    def __init__(self, monkeypatch, errors=None, meanwhile=None):
        self.calls, self.errors, self.meanwhile = [], errors, meanwhile
        monkeypatch.setattr(cli, "_switching_reference", lambda args, device, runner: self.calls.append(
            ("reference", device.flavour, device.w, device.l, args.seed, args.samples)))
        monkeypatch.setattr(switching, "load", lambda path, device: ("frame", 5000))
        monkeypatch.setattr(switching, "fit", self.fit)
        monkeypatch.setattr(truth, "check", lambda *args: None)
        monkeypatch.setattr(propagate, "window", lambda runner, setup, arcs: timing.Window(1e-9))
        self.arcs = []
        monkeypatch.setattr(propagate, "run_arc", self.run_arc)

    def fit(self, runner, device, frame, seed, bench_entry=None):
        self.calls.append(("fit", device.flavour, device.w, device.l, seed))
        if self.meanwhile:
            self.meanwhile()
        entry = _committed(device.flavour, card.geometry_key(device.w, device.l))
        errors = self.errors or {name: value / 100 for name, value in entry["errors_pct"].items()}
        return switching.Result(device, entry["sigma_vgs_mv"], entry["sigma_from"], entry["nominal_draw_mv"],
                                dict(entry["share"]), errors,
                                {name: value / 100 for name, value in entry["gate_only_pct"].items()},
                                dict(entry["kit_sd_pct"]), entry["samples"], entry["reference_seed"])

    def run_arc(self, runner, setup, arc, window, index=None):
        self.arcs.append((arc.name, dict(setup.sets)))
        names = [transistor.name for transistor in setup.netlist.transistors]
        return {node: {table: (1e-11 * (1 + node[0]), {name: (1e-10, 0.0) for name in names})
                       for table in propagate.TABLES} for node in propagate.nodes(index or setup.cell.index(arc.name))}


def _cell(tmp_path, cards, *options):
    return cli.main(["--quiet", "--build", str(tmp_path / "build"), "cell", "nor3_2", "--arcs", "A_Y", "--cards",
                     str(cards), "--validation-nodes", *options])


def test_a_geometry_without_a_set_is_fitted_and_the_arc_built(tmp_path, monkeypatch, capsys):
    cards = _cards(tmp_path, (PFET, DROPPED))
    fit = Fit(monkeypatch)
    assert _cell(tmp_path, cards) == 0
    said = capsys.readouterr().err
    assert (f"sky130_fd_sc_hd__nor3_2: pfet_01v8_hvt W/L = 1/0.15 (X1, X2, X3, X5, X6, X10) has no switching set in "
            f"{cards / 'pfet_01v8_hvt.toml'}; running its switching reference and fit as swems switch-fit "
            "would") in said
    assert fit.calls == [("reference", PFET, 1.0, 0.15, switching.BASE_SEED, switching.SAMPLES),
                         ("fit", PFET, 1.0, 0.15, 5000)]
    written = card.read(cards / f"{PFET}.toml")["switching"][DROPPED]
    assert written.pop("run") == "swems cell sky130_fd_sc_hd__nor3_2, as swems switch-fit pfet_01v8_hvt 1/0.15"
    committed = _committed()
    kept = {name: value for name, value in committed.items() if name not in ("run", "ngspice", "bench_set_pct")}
    assert written == kept | {"ngspice": written["ngspice"]}
    # the arc took the set just written
    assert [name for name, _ in fit.arcs] == ["A_Y"] and fit.arcs[0][1]["X1"]["share"] == committed["share"]
    record = propagate.load_record(propagate.record_path(tmp_path / "build", "sky130_fd_sc_hd__nor3_2", "A_Y"))
    assert record["transient_op_starts"] == []


def test_no_fit_refuses_the_missing_geometry_by_name_and_leaves_the_card(tmp_path, monkeypatch, capsys):
    cards = _cards(tmp_path, (PFET, DROPPED))
    before = (cards / f"{PFET}.toml").read_text()
    fit = Fit(monkeypatch)
    assert _cell(tmp_path, cards, "--no-fit") == 2
    assert capsys.readouterr().err == (
        "swems: error: sky130_fd_sc_hd__nor3_2: 1 geometry has no switching set, and --no-fit leaves it so: "
        f"pfet_01v8_hvt W/L = 1/0.15 (X1, X2, X3, X5, X6, X10), which swems switch-fit pfet_01v8_hvt 1/0.15 --card "
        f"{cards / 'pfet_01v8_hvt.toml'} fits; or run swems cell without --no-fit\n")
    assert fit.calls == [] and fit.arcs == [] and (cards / f"{PFET}.toml").read_text() == before


def test_no_fit_names_every_missing_geometry(tmp_path, monkeypatch, capsys):
    cards = _cards(tmp_path, (PFET, DROPPED))
    second = cards / "nfet_01v8.toml"
    known = card.read(second)
    del known["switching"]["w0p65_l0p15"]
    second.write_text(card.render("nfet_01v8", known["kit"], known["geometry"], known.get("law"), known.get("no_law"),
                                  known["switching"], known.get("switching_misses")))
    Fit(monkeypatch)
    assert _cell(tmp_path, cards, "--no-fit") == 2
    said = capsys.readouterr().err
    assert "2 geometries have no switching set, and --no-fit leaves them so: nfet_01v8 W/L = 0.65/0.15 (" in said
    assert "swems switch-fit nfet_01v8 0.65/0.15" in said and "swems switch-fit pfet_01v8_hvt 1/0.15" in said


def test_the_worked_example_needs_a_set_that_no_committed_card_holds(tmp_path, capsys):
    assert cli.main(["--quiet", "--build", str(tmp_path), "cell", "o21ai_1", "--cells", str(O21AI.parent),
                     "--no-fit"]) == 2
    assert ("1 geometry has no switching set, and --no-fit leaves it so: pfet_01v8_hvt W/L = 0.7/0.15 (X1), which "
            "swems switch-fit pfet_01v8_hvt 0.7/0.15 --card cards/pfet_01v8_hvt.toml fits") in capsys.readouterr().err


def test_a_set_written_meanwhile_by_another_command_stays(tmp_path, monkeypatch):
    cards = _cards(tmp_path, (PFET, DROPPED))
    other = _committed(PFET, "w0p75_l0p15") | {"w": 0.5, "run": "swems switch-fit pfet_01v8_hvt 0.5/0.15"}
    Fit(monkeypatch, meanwhile=lambda: card.write_switching(cards / f"{PFET}.toml", PFET, "sky130A", "w0p5_l0p15",
                                                            other))
    assert _cell(tmp_path, cards) == 0
    sets = card.read(cards / f"{PFET}.toml")["switching"]
    assert sets["w0p5_l0p15"] == other and DROPPED in sets
    assert sorted(sets) == sorted([*card.read(ROOT / "cards" / f"{PFET}.toml")["switching"], "w0p5_l0p15"])


def test_a_set_that_misses_its_acceptance_stops_the_cell_and_is_listed(tmp_path, monkeypatch, capsys):
    cards = _cards(tmp_path, (PFET, DROPPED))
    errors = dict.fromkeys((bias.name for bias in switching.BIASES), 0.01) | {"g9d9s0": -0.0351}
    fit = Fit(monkeypatch, errors=errors)
    assert _cell(tmp_path, cards) == 2
    assert capsys.readouterr().err.splitlines(keepends=True)[-1] == (
        "swems: error: sky130_fd_sc_hd__nor3_2 stops: pfet_01v8_hvt W/L = 1/0.15: switching set missed the 3.5% "
        "acceptance at 1 of 20 biases against the own reference: g9d9s0 -3.51%; the miss is written to "
        f"{cards / 'pfet_01v8_hvt.toml'}, and cells that use this geometry are refused\n")
    assert fit.arcs == []
    known = card.read(cards / f"{PFET}.toml")
    assert DROPPED not in known["switching"] and known["switching_misses"][DROPPED].endswith("g9d9s0 -3.51%")
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    rows = dict(signoff_config.pending_rows(tmp_path))
    assert rows[f"switch:{PFET}:{DROPPED}"].endswith("g9d9s0 -3.51%")
    # the next run stops on the listed miss without fitting again
    fit.calls.clear()
    assert _cell(tmp_path, cards) == 2
    assert "has no switching set: switching set missed the 3.5% acceptance" in capsys.readouterr().err
    assert fit.calls == []


@pytest.mark.parametrize("text, message", [("", "is empty, and a card holds its flavour, its kit and its tables"),
                                           ("   \n", "is empty"),
                                           ('flavour = "pfet_01v8_hvt"\n[switching\n', "is not a readable card")])
def test_an_empty_or_garbled_card_is_refused_and_left_as_it_is(tmp_path, monkeypatch, capsys, text, message):
    cards = _cards(tmp_path)
    (cards / f"{PFET}.toml").write_text(text)
    fit = Fit(monkeypatch)
    assert _cell(tmp_path, cards) == 2
    assert message in capsys.readouterr().err
    assert fit.calls == [] and (cards / f"{PFET}.toml").read_text() == text
    with pytest.raises(card.CardError, match=message):
        card.write_switching(cards / f"{PFET}.toml", PFET, "sky130A", DROPPED, _committed())
    assert (cards / f"{PFET}.toml").read_text() == text


def _writer(path, widths):
    for width in widths:
        key = card.geometry_key(width, 0.15)
        card.write_switching(path, PFET, "sky130A", key, _committed() | {"w": width})


def test_two_writers_adding_different_geometries_to_one_card_keep_both(tmp_path):
    cards = _cards(tmp_path)
    path = cards / f"{PFET}.toml"
    widths = ([0.5 + 0.01 * number for number in range(8)], [0.9 + 0.01 * number for number in range(8)])
    context = multiprocessing.get_context("fork")
    writers = [context.Process(target=_writer, args=(path, chosen)) for chosen in widths]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join(120)
    assert [writer.exitcode for writer in writers] == [0, 0]
    sets = card.read(path)["switching"]
    added = {card.geometry_key(width, 0.15) for chosen in widths for width in chosen}
    assert set(sets) == added | set(card.read(ROOT / "cards" / f"{PFET}.toml")["switching"])


# hand check

@pytest.mark.spice
def test_hand_check_the_cell_step_fits_the_set_that_switch_fit_writes(tmp_path):
    """swems switch-fit writes the set of pfet_01v8_hvt 0.7/0.15 into a card of its own; then the cell step of
    o21ai_1 finds the geometry missing from a copy of the committed cards and fits it there. Both share one build
    folder, so the second takes the first's reference file and runs from the cache where its decks are the same;
    another seed, sample count or bias would give decks and numbers of its own."""
    build = tmp_path / "build"
    own = tmp_path / "own.toml"
    shutil.copy(ROOT / "cards" / f"{PFET}.toml", own)
    assert cli.main(["--quiet", "--build", str(build), "-j", "2", "switch-fit", PFET, "0.7/0.15", "--card",
                     str(own)]) == 0
    cards = _cards(tmp_path)
    args = cli.build_parser().parse_args(["--quiet", "--build", str(build), "-j", "2", "cell", "o21ai_1", "--cells",
                                          str(O21AI.parent), "--cards", str(cards)])
    runner = Runner(build, workers=2, progress=False)
    cli._missing_sets(args, description.load(O21AI), runner)
    assert runner.hits > 0 and runner.runs == 0
    by_switch_fit = card.switching_set(card.read(own), 0.7, 0.15)[1]
    by_cell = card.switching_set(card.read(cards / f"{PFET}.toml"), 0.7, 0.15)[1]
    assert by_switch_fit.pop("run") == "swems switch-fit pfet_01v8_hvt 0.7/0.15"
    assert by_cell.pop("run") == "swems cell sky130_fd_sc_hd__o21ai_1, as swems switch-fit pfet_01v8_hvt 0.7/0.15"
    assert by_cell["share"] == by_switch_fit["share"] and by_cell == by_switch_fit
