"""Cell report: bands, z-scores, shares, bounds, validation rows split at the stand-in, arc misses, the index section,
the entry point and the cells' signoff rows."""

import dataclasses
import json
import math
import tomllib

import pytest

from conftest import ROOT
from swems import SwemsError, signoff_config
from swems.cell import description, propagate, refine, report, timing, validation
from swems.cell.report import ReportError

CELL = "sky130_fd_sc_hd__nor3_2"
SHORT = "nor3_2"
CELLS = ROOT / "cells"
MEASURED = 2e-12
STAND_IN = 1.9e-12
NOMINAL = 30e-12
MEAN = 30.4e-12
# parts of the variance at the grid point p0: 50, 40, 5 and 4.9 of 99.9
PARTS = {"nfet_a": 50.0, "nfet_b": 40.0, "pfet_a": 5.0, "pfet_b": 4.9}
SIGMA_V = 0.01
# worst middle of each table on the final index: (reading, run) in ps of the nominal and of the sigma
WORST = {"cell_rise": ((30.6, 30.0), (2.1, 2.0)), "cell_fall": ((41.2, 40.0), (2.98, 3.0)),
         "rise_transition": ((50.5, 50.0), (4.4, 4.0)), "fall_transition": ((20.0, 20.2), (1.0, 1.02))}


@pytest.fixture(scope="module", params=["committed index", "named grid"])
def nor3(request, tmp_path_factory):
    """The committed description, and a copy without the block of arc indexes, whose arcs run on the named grid."""
    path = description.cell_path(CELL, CELLS)
    if request.param == "committed index":
        return description.load(path)
    copy = tmp_path_factory.mktemp("cells") / path.name
    copy.write_text(path.read_text().split(description.INDEX_START)[0])
    cell = description.load(copy)
    assert not cell.indexes
    return cell


def _grid(index, value):
    return [[value] * len(index[1]) for _ in index[0]]


def _record(cell, arc, index=None):
    """A made-up sensitivity record of one arc on its index, equal at every node."""
    index = index or cell.index(arc.name)
    slopes = {name: math.sqrt(part) * 1e-12 / SIGMA_V for name, part in PARTS.items()}
    sigma = math.sqrt(sum(PARTS.values())) * 1e-12
    tables = {table: {"nominal": _grid(index, NOMINAL), "sigma": _grid(index, sigma),
                      "slope_s_per_v": {name: _grid(index, slope) for name, slope in slopes.items()}}
              for table in propagate.TABLES}
    return {"schema": propagate.SCHEMA, "cell": cell.name, "arc": dataclasses.asdict(arc),
            "run": f"swems cell {cell.name} --arcs {arc.name}", "ngspice": "44.2", "runs_per_point": 1 + 2 * len(PARTS),
            "index_1_ns": list(index[0]), "index_2_pf": list(index[1]), "tables": tables,
            "transistors": [{"name": name, "sigma_v": SIGMA_V} for name in PARTS]}


def _gains(cell, arc):
    """(index_1 gains, index_2 gains) of the arc's index over the named grid."""
    return tuple([value for value in axis if value not in named]
                 for axis, named in zip(cell.index(arc.name), (cell.slews, cell.loads)))


def _refinement(cell, arc, changed=None, stand_in=None):
    """A made-up refinement record of one arc on its index. Its sigma reading at each validation point is the
    predicted sigma of _figures with the same changes, and its stand-in run there is STAND_IN unless stand_in names
    the figure."""
    changed, stand_in = changed or {}, stand_in or {}
    index = cell.index(arc.name)
    slews, loads = _gains(cell, arc)
    rounds = []
    if slews or loads:
        rounds = [{"round": 1, "checked": 16, "missed": 6, "index_1_gains": slews, "index_2_gains": loads}]
    where = list(refine.middle(refine.cells(index)[-1]))
    worst = {}
    for table, parts in WORST.items():
        for part, (reading, run) in zip(refine.PARTS, parts):
            limit = refine.trigger(part, run * 1e-12)
            worst.setdefault(table, {})[part] = {"point": where, "reading": reading * 1e-12, "run": run * 1e-12,
                                                 "trigger": limit, "of_trigger": abs(reading - run) * 1e-12 / limit}
    points = []
    for number, (kind, point) in enumerate(zip(description.POINT_KINDS, cell.points)):
        tables = {}
        for table in propagate.TABLES:
            name = f"{validation.point_name(arc, number)}_{table}"
            tables[table] = {"nominal": {"reading": NOMINAL, "run": NOMINAL},
                             "sigma": {"reading": changed.get(name, MEASURED), "run": stand_in.get(name, STAND_IN)}}
        points.append({"kind": kind, "point": list(point), "tables": tables})
    return {"schema": 1, "cell": cell.name, "arc": arc.name, "run": f"swems cell {cell.name} --cards cards --refine",
            "named_index": [cell.slews, cell.loads], "index_1_ns": list(index[0]), "index_2_pf": list(index[1]),
            "rounds": rounds, "middles": [], "worst": worst, "validation_points": points, "points_run": 81,
            "decks": 162, "cpu_seconds": 4100.0}


def _cost(arc):
    return {"cell": CELL, "arc": arc.name,
            "sensitivity": {"decks": 50, "copies": 650, "cpu_seconds": 120.0},
            "brute_force": {"decks": 200, "copies": 10000, "cpu_seconds": 2815.0},
            "cpu_ratio": 2815.0 / 120.0, "run": f"swems cell-cost {CELL} --arcs {arc.name} --samples 200"}


def _figures(cell, arcs, changed=None, measured=None):
    """Signoff figures where every predicted sigma equals the measured one, MEASURED, except those that changed
    predicts and those that measured measures."""
    changed, measured = changed or {}, measured or {}
    found = {}
    for name, _, _, _ in validation.figures(cell, arcs):
        row = f"spec.{SHORT}.{name}"
        found.update({f"{row}.sd": changed.get(name, MEASURED), f"{row}.mc_sd": measured.get(name, MEASURED),
                      f"{row}.nominal": NOMINAL, f"{row}.table_nominal": NOMINAL, f"{row}.mc_mean": MEAN})
    return found


# one delay just past its bound, one just inside, and a transition past it
PAST, INSIDE, TRANSITION = "a_y_p0_cell_rise", "a_y_p1_cell_fall", "a_y_p2_rise_transition"
CHANGED = {PAST: MEASURED + 0.302e-12, INSIDE: MEASURED - 0.298e-12, TRANSITION: MEASURED + 0.4e-12}


# band of a sample SD

def test_band_of_200_samples_matches_the_chi_square_quantiles():
    # hand calculation: chi-square quantiles of 199 degrees of freedom at 0.025 and 0.975
    low, high = math.sqrt(199 / 239.96), math.sqrt(199 / 161.83)
    found = report.sd_band(1.0, 200)
    assert found[0] == pytest.approx(low, rel=1e-3)
    assert found[1] == pytest.approx(high, rel=1e-3)
    assert found[0] < 1.0 < found[1]


def test_band_scales_with_the_sd():
    assert report.sd_band(3e-12, 200)[0] == pytest.approx(3e-12 * report.sd_band(1.0, 200)[0], rel=1e-12, abs=0)


def test_band_of_two_samples_and_a_tiny_sd_is_given():
    low, high = report.sd_band(1e-300, 2)
    assert 0 < low < high


@pytest.mark.parametrize("sd, samples", [(1.0, 1), (0.0, 200), (-1.0, 200), (math.nan, 200)])
def test_band_refusal(sd, samples):
    with pytest.raises(ReportError):
        report.sd_band(sd, samples)


# z-score

def test_z_score_of_a_hand_value():
    # hand calculation: standard error of the SD is 1 / sqrt(2 * 199)
    assert report.z_score(1.1, 1.0, 200) == pytest.approx(0.1 / (1 / math.sqrt(398)), rel=1e-9)


def test_z_score_sign_follows_the_prediction():
    above, below = report.z_score(1.1, 1.0, 200), report.z_score(0.9, 1.0, 200)
    assert above > 0 > below
    assert above == pytest.approx(-below, rel=1e-9)


def test_z_score_divides_by_the_error_of_the_measured_sd():
    assert report.z_score(1.0, 1.1, 200) == pytest.approx(-0.1 / (1.1 / math.sqrt(398)), rel=1e-9)


@pytest.mark.parametrize("measured, samples", [(1.0, 1), (0.0, 200), (-1.0, 200), (math.nan, 200)])
def test_z_score_refusal(measured, samples):
    with pytest.raises(ReportError):
        report.z_score(1.0, measured, samples)


# shares of the variance

def _shares_record(order, slopes_at_point):
    """Three transistors on a 2 by 3 grid; slopes_at_point sit at (1, 2), other points rank the other way."""
    sigmas = {"nfet_a": 0.01, "nfet_b": 0.01, "pfet_a": 0.03}
    elsewhere = {"nfet_a": 9e-12, "nfet_b": 1e-12, "pfet_a": 1e-12}
    slopes = {}
    for name in order:
        rows = [[elsewhere[name]] * 3 for _ in range(2)]
        rows[1][2] = slopes_at_point[name]
        slopes[name] = rows
    return {"arc": {"name": "A_Y"}, "transistors": [{"name": name, "sigma_v": sigmas[name]} for name in order],
            "tables": {"cell_rise": {"slope_s_per_v": slopes}}}


@pytest.mark.parametrize("order", [["nfet_a", "nfet_b", "pfet_a"], ["pfet_a", "nfet_b", "nfet_a"]])
def test_shares_largest_first_in_either_order(order):
    # hand calculation: slope times sigma is 2e-14, -4e-14 and 3e-14, so the parts are 4, 16 and 9 of 29
    record = _shares_record(order, {"nfet_a": 2e-12, "nfet_b": -4e-12, "pfet_a": 1e-12})
    found = report.shares(record, "cell_rise", 1, 2)
    assert list(found) == ["nfet_b", "pfet_a", "nfet_a"]
    assert found["nfet_b"] == pytest.approx(16 / 29, rel=1e-9)
    assert found["pfet_a"] == pytest.approx(9 / 29, rel=1e-9)
    assert found["nfet_a"] == pytest.approx(4 / 29, rel=1e-9)
    assert sum(found.values()) == pytest.approx(1.0, rel=1e-12)


def test_shares_with_one_slope_just_above_zero():
    record = _shares_record(["nfet_a", "nfet_b", "pfet_a"], {"nfet_a": 0.0, "nfet_b": 1e-30, "pfet_a": 0.0})
    assert report.shares(record, "cell_rise", 1, 2) == {"nfet_b": 1.0, "nfet_a": 0.0, "pfet_a": 0.0}


def test_shares_refuse_a_point_without_variance():
    record = _shares_record(["nfet_a", "nfet_b", "pfet_a"], {"nfet_a": 0.0, "nfet_b": 0.0, "pfet_a": 0.0})
    with pytest.raises(ReportError, match="no variance"):
        report.shares(record, "cell_rise", 1, 2)


# bound of a validated figure

@pytest.mark.parametrize("measured, bound", [(1e-12, 0.2e-12), (1.3e-12, 0.2e-12), (1.4e-12, 0.21e-12),
                                             (2e-12, 0.3e-12)])
def test_bound_is_the_larger_of_15_percent_and_the_floor(measured, bound):
    assert report.bound_of(measured) == pytest.approx(bound, rel=1e-12, abs=0)


def test_bound_rules_agree_at_the_crossover():
    crossover = 0.2e-12 / 0.15
    assert report.bound_of(crossover) == pytest.approx(0.15 * crossover, rel=1e-12, abs=0)
    assert report.bound_of(crossover) == pytest.approx(0.2e-12, rel=1e-12, abs=0)


# hand calculation: the bound of a 2 ps SD is 0.3 ps (15%), that of a 1 ps SD the 0.2 ps floor
@pytest.mark.parametrize("measured, predicted, expected", [
    (2e-12, 2.302e-12, 0.302 / 0.3), (2e-12, 2.298e-12, 0.298 / 0.3), (2e-12, 1.698e-12, 0.302 / 0.3),
    (1e-12, 1.202e-12, 0.202 / 0.2), (1e-12, 1.198e-12, 0.198 / 0.2), (1e-12, 0.798e-12, 0.202 / 0.2)])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_delay_and_transition_share_the_bound(nor3, table, measured, predicted, expected):
    name = f"a_y_p1_{table}"
    rows = _rows(nor3, {name: predicted}, {name: measured})
    assert rows[name]["of_bound"] == pytest.approx(expected, rel=1e-9)
    assert (name in {f"a_y_p{row['point']}_{row['table']}" for row in report.arc_misses(rows.values()).values()}) \
        == (expected > 1)


# validation rows

def _rows(cell, changed=None, measured=None, stand_in=None, arcs=("A_Y",)):
    chosen = [cell.arc(name) for name in arcs]
    refinements = {arc.name: _refinement(cell, arc, changed, stand_in) for arc in chosen}
    rows = report.validation_rows(cell, chosen, _figures(cell, chosen, changed, measured), SHORT, refinements)
    return {f"{row['arc'].lower()}_p{row['point']}_{row['table']}": row for row in rows}


def test_validation_rows_on_each_side_of_the_bound(nor3):
    rows = _rows(nor3, CHANGED)
    assert len(rows) == len(validation.figures(nor3, [nor3.arc("A_Y")]))

    # hand calculation: the bound of a 2 ps SD is 0.3 ps
    assert rows[PAST]["of_bound"] == pytest.approx(0.302 / 0.3, rel=1e-9)
    assert rows[INSIDE]["of_bound"] == pytest.approx(0.298 / 0.3, rel=1e-9)
    assert rows[TRANSITION]["of_bound"] == pytest.approx(0.4 / 0.3, rel=1e-9)
    assert not [row for row in rows.values() if "gated" in row]

    assert rows[PAST]["error"] == pytest.approx(0.151, rel=1e-9)
    assert rows[INSIDE]["error"] == pytest.approx(-0.149, rel=1e-9)
    assert rows["a_y_p2_cell_fall"]["of_bound"] == 0
    assert rows[PAST]["mean_shift"] == pytest.approx(MEAN - NOMINAL, rel=1e-9, abs=0)
    assert rows[PAST]["band"] == pytest.approx(report.sd_band(MEASURED, 200), rel=1e-12, abs=0)
    assert rows[PAST]["z"] == pytest.approx(report.z_score(MEASURED + 0.302e-12, MEASURED, 200), rel=1e-12)


def test_validation_rows_split_the_error_at_the_stand_in(nor3):
    name = "a_y_p1_cell_fall"
    row = _rows(nor3, {name: 2.2e-12}, {name: 2.5e-12}, {name: 2.0e-12})[name]
    # hand calculation: 2.2 / 2.0 - 1 = +10%, 2.0 / 2.5 - 1 = -20%, and 2.2 / 2.5 - 1 = 1.1 * 0.8 - 1 = -12%
    assert row["stand_in"] == 2.0e-12
    assert row["interpolation"] == pytest.approx(0.10, rel=1e-9)
    assert row["rest"] == pytest.approx(-0.20, rel=1e-9)
    assert row["error"] == pytest.approx(-0.12, rel=1e-9)


def _one_reading(cell, factor):
    """Validation rows of A_Y whose refinement record reads p1 cell_fall at factor times signoff's printed sigma."""
    arc = cell.arc("A_Y")
    found = _refinement(cell, arc)
    found["validation_points"][1]["tables"]["cell_fall"]["sigma"]["reading"] = MEASURED * factor
    return report.validation_rows(cell, [arc], _figures(cell, [arc]), SHORT, {"A_Y": found})


@pytest.mark.parametrize("share", [0.99, -0.99])
def test_validation_rows_take_a_reading_within_the_printed_digits(nor3, share):
    rows = _one_reading(nor3, 1 + share * report.SAME_READING)
    chosen = [row for row in rows if row["point"] == 1 and row["table"] == "cell_fall"][0]
    assert chosen["predicted"] == MEASURED
    assert chosen["interpolation"] == pytest.approx(MEASURED / STAND_IN - 1, rel=1e-9)


@pytest.mark.parametrize("share", [1.01, -1.01])
def test_validation_rows_refuse_a_reading_of_other_tables(nor3, share):
    with pytest.raises(ReportError, match="a_y_p1_cell_fall: the refinement record reads .* tables of different runs"):
        _one_reading(nor3, 1 + share * report.SAME_READING)


def test_validation_rows_refuse_a_validation_point_elsewhere(nor3):
    arc = nor3.arc("A_Y")
    found = _refinement(nor3, arc)
    # the last-interval point before it moved to five sixths of the interval
    found["validation_points"][2]["point"] = [0.802, 0.0484]
    with pytest.raises(ReportError, match=r"ran its validation point 2 at \[0.802, 0.0484\]"):
        report.validation_rows(nor3, [arc], _figures(nor3, [arc]), SHORT, {"A_Y": found})


def test_validation_rows_refuse_an_arc_without_a_refinement_record(nor3):
    arcs = [nor3.arc("A_Y"), nor3.arc("B_Y")]
    with pytest.raises(ReportError, match="B_Y has no refinement record"):
        report.validation_rows(nor3, arcs, _figures(nor3, arcs), SHORT, {"A_Y": _refinement(nor3, arcs[0])})


def test_validation_rows_refuse_a_missing_figure(nor3):
    arc = nor3.arc("A_Y")
    found = _figures(nor3, [arc])
    del found[f"spec.{SHORT}.{INSIDE}.mc_sd"]
    with pytest.raises(ReportError, match=f"no figure spec.{SHORT}.{INSIDE}.mc_sd"):
        report.validation_rows(nor3, [arc], found, SHORT, {"A_Y": _refinement(nor3, arc)})


@pytest.mark.parametrize("value", [
    "2e-12", math.nan, math.inf, None, True])
def test_validation_rows_refuse_a_figure_that_is_no_number(nor3, value):
    arc = nor3.arc("A_Y")
    found = _figures(nor3, [arc])
    found[f"spec.{SHORT}.{PAST}.sd"] = value
    with pytest.raises(ReportError, match="not a number"):
        report.validation_rows(nor3, [arc], found, SHORT, {"A_Y": _refinement(nor3, arc)})


def test_validation_rows_take_the_mean_shift_from_signoff_nominal_run(nor3):
    arc = nor3.arc("A_Y")
    found = _figures(nor3, [arc])
    row = f"spec.{SHORT}.a_y_p2_cell_fall"
    found[f"{row}.nominal"], found[f"{row}.mc_mean"], found[f"{row}.table_nominal"] = 400e-12, 403e-12, 370e-12
    chosen = [item for item in report.validation_rows(nor3, [arc], found, SHORT, {"A_Y": _refinement(nor3, arc)})
              if item["point"] == 2 and item["table"] == "cell_fall"][0]
    # hand calculation: 403 - 400 ps, and 370 / 400 - 1
    assert chosen["mean_shift"] == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert chosen["table_error"] == pytest.approx(-0.075)


# arcs that miss

def test_a_transition_alone_past_its_bound_takes_its_arc_out(nor3):
    missed = "a_y_p2_fall_transition"
    rows = _rows(nor3, {missed: MEASURED + 0.302e-12, "a_y_p0_cell_rise": MEASURED + 0.298e-12,
                        "a_y_p1_cell_fall": MEASURED - 0.298e-12})
    assert max(row["of_bound"] for row in rows.values() if row["table"].startswith("cell_")) < 1
    assert report.arc_misses(list(rows.values())) == {"A_Y": rows[missed]}


@pytest.mark.parametrize("reverse", [False, True])
def test_arc_misses_pick_the_row_furthest_past(nor3, reverse):
    # hand calculation: 0.33 / 0.3 = 1.1 on the delay, 0.36 / 0.3 = 1.2 on the transition
    rows = _rows(nor3, {"a_y_p0_cell_rise": MEASURED + 0.33e-12, "a_y_p2_fall_transition": MEASURED - 0.36e-12})
    found = report.arc_misses(list(reversed(rows.values())) if reverse else list(rows.values()))
    assert found["A_Y"] is rows["a_y_p2_fall_transition"]
    assert found["A_Y"]["of_bound"] == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_arc_misses_pick_the_delay_when_it_is_further_past(nor3, reverse):
    rows = _rows(nor3, {"a_y_p0_cell_rise": MEASURED + 0.36e-12, "a_y_p2_fall_transition": MEASURED - 0.33e-12})
    found = report.arc_misses(list(reversed(rows.values())) if reverse else list(rows.values()))
    assert found["A_Y"] is rows["a_y_p0_cell_rise"]


def test_an_arc_with_every_figure_inside_is_not_a_miss(nor3):
    rows = _rows(nor3, {"a_y_p1_cell_rise": MEASURED + 0.302e-12, "b_y_p1_rise_transition": MEASURED + 0.298e-12,
                        "b_y_p2_cell_fall": MEASURED - 0.298e-12}, arcs=("A_Y", "B_Y"))
    assert list(report.arc_misses(list(rows.values()))) == ["A_Y"]
    assert report.arc_misses(list(_rows(nor3, arcs=("A_Y", "B_Y")).values())) == {}


# rendered report

@pytest.fixture
def records(nor3, tmp_path):
    """The made-up record of A_Y, saved and read back as the report reads it."""
    path = propagate.record_path(tmp_path, CELL, "A_Y")
    propagate.save(path, _record(nor3, nor3.arc("A_Y")))
    return {"A_Y": propagate.load_record(path)}


def _render(cell, records, changed, measured=None, stand_in=None, refinements=None):
    arc = cell.arc("A_Y")
    if refinements is None:
        refinements = {"A_Y": _refinement(cell, arc, changed, stand_in)}
    return report.render(cell, records, {"A_Y": _cost(arc)}, _figures(cell, [arc], changed, measured),
                         "signoff run 7f3c2e1", SHORT, refinements)


def _line(text, point, table):
    found = [line for line in text.splitlines() if line.startswith(f"| A_Y | p{point} (") and f") | {table} | " in line]
    assert len(found) == 1
    return found[0]


def test_render_marks_delay_and_transition_past_their_bound(nor3, records):
    text = _render(nor3, records, CHANGED)
    marked = [line for line in text.splitlines() if "(miss)" in line]
    assert marked == [_line(text, 0, "cell_rise"), _line(text, 2, "rise_transition")]
    assert marked[0].startswith("| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | ")
    assert "| 1.01 (miss) |" in marked[0]
    assert marked[1].startswith("| A_Y | p2 (1.217 ns, 0.0744 pF) | rise_transition | ")
    assert "| 1.33 (miss) |" in marked[1]
    assert "| 0.99 |" in _line(text, 1, "cell_fall")


def test_render_names_the_arc_left_out_with_its_worst_row(nor3, records):
    text = _render(nor3, records, CHANGED)
    # hand calculation: 0.4 / 0.3 past the bound on the transition against 0.302 / 0.3 on the delay; 0.4 / 2 = +20%
    assert ("Arcs with a sigma past its bound in this run, each with the figure furthest past it: "
            "A_Y (p2 rise_transition +20.0%).") in text
    assert "Every validated sigma" not in text


def test_render_lists_the_arcs_that_the_release_left_out(nor3, records, monkeypatch):
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {(CELL, "b_y_p2_fall_transition"): MISS})
    text = _render(nor3, records, {})
    assert "Arcs that the release left out of a Liberty's tables" in text
    assert f"| B_Y | b_y_p2_fall_transition {MISS} |" in text and "| A_Y | a_y_" not in text
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {})
    assert "Arcs that the release left out" not in _render(nor3, records, {})


def test_render_with_every_sigma_inside(nor3, records):
    text = _render(nor3, records, {INSIDE: CHANGED[INSIDE], TRANSITION: MEASURED - 0.298e-12})
    assert "(miss)" not in text
    assert "Arcs left out" not in text
    assert "Every validated sigma, delay and transition, is inside its bound in this run." in text


def test_render_splits_each_error_at_the_stand_in(nor3, records):
    name = "a_y_p1_cell_fall"
    line = _line(_render(nor3, records, {name: 2.2e-12}, {name: 2.5e-12}, {name: 2.0e-12}), 1, "cell_fall")
    assert line.startswith("| A_Y | p1 (0.0531 ns, 0.00286 pF) | cell_fall | 2.2 | 2 | 2.5 | ")
    # hand calculation: the bound of 2.5 ps is 0.375 ps, and 0.3 / 0.375 = 0.8
    assert "| -12.0% | +10.0% | -20.0% | 0.80 |" in line


def test_render_index_section_names_each_index_and_its_worst_middles(nor3, records):
    arc = nor3.arc("A_Y")
    found = _refinement(nor3, arc)
    text = _render(nor3, records, {}, refinements={"A_Y": found})
    section = text.split("## Index")[1].split("## Validation")[0]
    slews, loads = nor3.index("A_Y")
    gained = _gains(nor3, arc)
    rounds = f"1: {len(gained[0])} slews, {len(gained[1])} loads (6 of 16 middles past)" if any(gained) else "none"
    assert (f"| A_Y | {', '.join(f'{value:g}' for value in slews)} | {', '.join(f'{value:g}' for value in loads)} | "
            f"{rounds} | 81 | 162 | 4100 |") in section.splitlines()

    slew, load = found["worst"]["cell_rise"]["nominal"]["point"]
    at = f"({slew:g} ns, {load:g} pF)"
    # hand calculation: triggers are 2.5% or 1 ps on nominal and 2% or 0.05 ps on sigma, the larger
    # cell_rise 0.6 of 1 ps and 0.1 of 0.05 ps; cell_fall 1.2 of 1 ps and 0.02 of 0.06 ps
    # rise_transition 0.5 of 1.25 ps and 0.4 of 0.08 ps; fall_transition 0.2 of 1 ps and 0.02 of 0.05 ps
    # the validation bound of sigma runs of 2, 3, 4 and 1 ps is 0.3, 0.45, 0.6 and 0.2 ps
    for table, figures in (("cell_rise", "+2.0% | 0.60 | {at} | +5.0% | 2.00 | 0.33"),
                           ("cell_fall", "+3.0% | 1.20 | {at} | -0.7% | 0.33 | 0.04"),
                           ("rise_transition", "+1.0% | 0.40 | {at} | +10.0% | 5.00 | 0.67"),
                           ("fall_transition", "-1.0% | 0.20 | {at} | -2.0% | 0.40 | 0.10")):
        assert f"| A_Y | {table} | {at} | {figures.format(at=at)} |" in section.splitlines()


def test_render_refuses_a_record_off_its_refinement_index(nor3):
    arc = nor3.arc("A_Y")
    slews, loads = nor3.index("A_Y")
    other = (sorted(slews + [math.sqrt(slews[-2] * slews[-1])]), loads)
    records = {"A_Y": _record(nor3, arc, other)}
    with pytest.raises(ReportError, match="A_Y's sensitivity record is not on the index that its refinement record"):
        _render(nor3, records, {})


def test_render_refuses_an_arc_without_a_refinement_record(nor3, records):
    with pytest.raises(ReportError, match=f"A_Y has no refinement record; run swems cell {CELL} --refine first"):
        _render(nor3, records, {}, refinements={})


def test_render_shares_cost_and_runs(nor3, records):
    text = _render(nor3, records, CHANGED)

    # hand calculation: 50, 40 and 5 of 99.9 are shown, 4.9 of 99.9 is under 5%
    assert "| A_Y | cell_rise | nfet_a 50%, nfet_b 40%, pfet_a 5% |" in text
    assert "pfet_b" not in text.split("## Transistors that drive the spread")[1].split("## Cost")[0]

    cost = [line for line in text.splitlines() if line.startswith("| A_Y | 50 |")]
    assert cost == [f"| A_Y | 50 | 650 | 120 | 200 | 10000 | 2815 | 23.5 | `swems cell-cost {CELL} --arcs A_Y "
                    "--samples 200` |"]
    assert f"Sensitivity records: swems cell {CELL} --arcs A_Y (ngspice 44.2). Validation: signoff run 7f3c2e1." in text


# swems cell-report

def _project(tmp_path, nor3, costs=True):
    build = tmp_path / "build"
    for arc in nor3.arcs:
        propagate.save(propagate.record_path(build, CELL, arc.name), _record(nor3, arc))
        propagate.save(refine.record_path(build, CELL, arc.name), _refinement(nor3, arc, CHANGED))
    if costs:
        propagate.save(propagate.record_path(build, CELL, "A_Y_cost"), _cost(nor3.arc("A_Y")))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": _figures(nor3, nor3.arcs, CHANGED)}))
    return build, signoff


def _main(tmp_path, nor3, build, signoff):
    return report.main([CELL, "--signoff", str(signoff), "--run", "signoff run 7f3c2e1", "--build", str(build),
                        "--cells", str(nor3.path.parent), "--out", str(tmp_path / "cells.md")])


def _one_line_error(capsys, tmp_path, expected):
    error = capsys.readouterr().err
    assert error.startswith("python -m swems.cell.report: error: ") and error.count("\n") == 1
    assert expected in error
    assert not (tmp_path / "cells.md").exists()


def test_main_writes_the_report(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    assert _main(tmp_path, nor3, build, signoff) == 0
    text = (tmp_path / "cells.md").read_text()
    assert text.startswith(f"{report.TITLE}\n\n{report.INTRO}\n\n## {CELL}\n")
    assert "each with the figure furthest past it: A_Y (p2 rise_transition +20.0%)." in text
    for arc in nor3.arcs:
        assert f"| {arc.name} | {', '.join(f'{value:g}' for value in nor3.index(arc.name)[0])} | " in text
    assert capsys.readouterr().err == f"wrote {tmp_path / 'cells.md'}\n"


def test_main_without_a_signoff_report(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    signoff.unlink()
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no signoff report at")


@pytest.mark.parametrize("text", ["{\"figures\": {", "[]", "{\"verdict\": \"PASS\"}"])
def test_main_with_a_signoff_report_without_figures(nor3, tmp_path, capsys, text):
    build, signoff = _project(tmp_path, nor3)
    signoff.write_text(text)
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "is not a signoff report with figures")


def test_main_with_a_signoff_report_of_the_ci_arcs_only(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    signoff.write_text(json.dumps({"figures": _figures(nor3, [nor3.arc("A_Y")], CHANGED)}))
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, f"no figure spec.{SHORT}.b_y_p0_cell_rise.sd")


def test_main_without_cost_records(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3, costs=False)
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no cost record of any arc")


def test_main_without_the_record_of_one_arc(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    propagate.record_path(build, CELL, "C_Y").unlink()
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no sensitivity record at")


def test_main_without_the_refinement_record_of_one_arc(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    refine.record_path(build, CELL, "B_Y").unlink()
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no refinement record at")


def _cut_points(data):
    data["validation_points"] = data["validation_points"][:2]


def _drop_points_run(data):
    del data["points_run"]


def _drop_worst(data):
    del data["worst"]


def _garble_reading(data):
    data["validation_points"][1]["tables"]["cell_fall"]["sigma"]["reading"] = "fast"


@pytest.mark.parametrize("garble", [
    "{\"index_1_ns\": ", _drop_worst, _garble_reading,
    _drop_points_run, _cut_points],
    ids=["not json", "no worst", "reading not a number", "no points_run", "two validation points"])
def test_main_with_a_garbled_refinement_record(nor3, tmp_path, capsys, garble):
    build, signoff = _project(tmp_path, nor3)
    path = refine.record_path(build, CELL, "B_Y")
    if isinstance(garble, str):
        path.write_text(garble)
    else:
        data = json.loads(path.read_text())
        garble(data)
        propagate.save(path, data)
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, f"{path} is not a refinement record")


def test_main_with_a_cost_record_that_is_not_json(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    propagate.record_path(build, CELL, "A_Y_cost").write_text("{\"cell\": ")
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "A_Y_cost")


def test_main_with_a_record_without_slopes(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    path = propagate.record_path(build, CELL, "A_Y")
    data = json.loads(path.read_text())
    for table in data["tables"].values():
        del table["slope_s_per_v"]
    propagate.save(path, data)
    assert _main(tmp_path, nor3, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "slope")


# signoff configuration of the cells

def _configuration(text):
    config = tomllib.loads(text)
    return ({row["name"]: row for row in config.get("spec", [])}, {goal["figure"]: goal for goal in config.get("goal", [])},
            {bench["name"]: bench for bench in config.get("bench", [])})


@pytest.fixture(scope="module", params=["committed", "generated"])
def configurations(request):
    """The committed configurations, which the generator rewrites after each change, and those it renders now."""
    if request.param == "committed":
        return {name: _configuration((ROOT / "signoff" / name).read_text()) for name in ("swems.toml", "release.toml")}
    return {"swems.toml": _configuration(signoff_config.render(ROOT)),
            "release.toml": _configuration(signoff_config.render_release(ROOT))}


def _bound_formula(row):
    return f"abs(spec.{row}.sd - spec.{row}.mc_sd) / max(0.15 * spec.{row}.mc_sd, 2e-13)"


def _cell_figures(name, ci):
    cell = description.load(description.cell_path(name, CELLS))
    arcs = [arc for arc in cell.arcs if not ci or arc.name in signoff_config.CI_CELL_ARCS[name]]
    return [(f"{name.split('__')[-1]}.{figure}", table) for figure, table, _, _ in validation.figures(cell, arcs)]


@pytest.mark.parametrize("name, ci", [("swems.toml", True), ("release.toml", False)])
def test_every_validated_figure_has_its_rows_and_goals(configurations, name, ci):
    specs, goals, _ = configurations[name]
    tables = set()
    for cell in signoff_config.CELLS:
        for row, table in _cell_figures(cell, ci):
            assert specs[f"{row}.mc_sd"]["samples"] == 200 and specs[f"{row}.mc_sd"]["statistic"] == "sigma"
            assert specs[f"{row}.mc_mean"]["samples"] == 200 and specs[f"{row}.mc_mean"]["statistic"] == "mean"
            assert f"{row}.sd" in specs and f"{row}.table_nominal" in specs
            # signoff's own nominal run of the deck, with no samples
            assert specs[f"{row}.nominal"]["figure"] == row and "samples" not in specs[f"{row}.nominal"]
            goal = goals[f"{row}.sd_error_of_bound"]
            assert goal["value"] == _bound_formula(row)
            if (cell, row.split(".")[1]) in signoff_config.CELL_MISSES:
                assert "max" not in goal, f"{row} {table}"
            else:
                assert goal.get("max") == 1, f"{row} {table}"
            tables.add(table)
    assert tables == set(propagate.TABLES)


@pytest.mark.parametrize("name, ci", [("swems.toml", True), ("release.toml", False)])
def test_ci_holds_its_arcs_and_the_release_every_arc(configurations, name, ci):
    specs, _, benches = configurations[name]
    for cell in signoff_config.CELLS:
        short = cell.split("__")[-1]
        wanted = {f"{row}.{part}" for row, _ in _cell_figures(cell, ci) for part in ("mc_sd", "mc_mean", "sd", "nominal",
                                                                                    "table_nominal")}
        assert {spec for spec in specs if spec.startswith(f"{short}.")} == wanted
        assert benches[short]["deck"] == signoff_config.cell_deck_path(cell, ci)
    assert _sigma_arcs(benches) == (list(signoff_config.CI_CELL_ARCS[CELL]) if ci else ["A_Y", "B_Y", "C_Y"])


def _sigma_arcs(benches):
    command = benches.get(f"{SHORT}_sigma", {}).get("command", "")
    return command.split("--arcs ")[1].split(",") if "--arcs " in command else []


MISS = "p2 fall_transition +38.0% of 2.3 ps"


@pytest.mark.parametrize("ci", [True, False])
def test_a_figure_that_misses_is_reported_without_a_bound_and_takes_its_arc_out(monkeypatch, ci):
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {(CELL, "b_y_p2_fall_transition"): MISS})
    monkeypatch.setitem(signoff_config.CI_CELL_ARCS, CELL, ("A_Y", "B_Y"))
    specs, goals, benches = _configuration(signoff_config.render(ROOT) if ci else signoff_config.render_release(ROOT))
    assert _sigma_arcs(benches) == (["A_Y", "B_Y"] if ci else ["A_Y", "B_Y", "C_Y"])
    cell = description.load(description.cell_path(CELL, CELLS))
    for arc in _sigma_arcs(benches):
        for figure, _, _, _ in validation.figures(cell, [cell.arc(arc)]):
            row = f"{SHORT}.{figure}"
            assert specs[f"{row}.mc_sd"]["samples"] == 200
            goal = goals[f"{row}.sd_error_of_bound"]
            assert goal["value"] == _bound_formula(row)
            if figure == "b_y_p2_fall_transition":
                assert "max" not in goal
            else:
                assert goal["max"] == 1, figure
    assert (f"cell:{SHORT}:B_Y", "left out of a Liberty's tables after the release run: "
                                 f"b_y_p2_fall_transition {MISS}") in signoff_config.pending_rows(ROOT)
    assert [arc.name for arc in signoff_config.served_arcs(cell)] == ["A_Y", "C_Y"]


def test_a_delay_that_misses_takes_its_arc_out_as_a_transition_does(monkeypatch):
    cell = description.load(description.cell_path(CELL, CELLS))
    for figure in ("c_y_p0_cell_rise", "c_y_p1_rise_transition"):
        monkeypatch.setattr(signoff_config, "CELL_MISSES", {(CELL, figure): MISS})
        assert [arc.name for arc in signoff_config.served_arcs(cell)] == ["A_Y", "B_Y"]


@pytest.mark.parametrize("key, message", [
    ((CELL, "d_y_p2_fall_transition"), "names figures that no arc validates: d_y_p2_fall_transition"),
    (("sky130_fd_sc_hd__nor3_4", "a_y_p2_fall_transition"), "names sky130_fd_sc_hd__nor3_4, which is not among")])
def test_a_miss_of_no_validated_figure_is_refused(monkeypatch, key, message):
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {key: MISS})
    with pytest.raises(SwemsError, match=message):
        signoff_config.pending_rows(ROOT)


def test_no_cell_stands_in_pending_without_a_miss(monkeypatch):
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {})
    assert not [key for key, _ in signoff_config.pending_rows(ROOT) if key.startswith("cell:")]


def test_every_release_miss_stands_in_pending_by_its_arc():
    rows = dict(signoff_config.pending_rows(ROOT))
    for (cell, figure), text in signoff_config.CELL_MISSES.items():
        arc = figure.split("_p")[0].upper()
        assert f"{figure} {text}" in rows[f"cell:{cell.split('__')[-1]}:{arc}"]


def test_the_validation_decks_hold_every_arc_that_misses_as_well(monkeypatch, tmp_path):
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {(CELL, "a_y_p2_fall_transition"): MISS})
    # the window is the product of a nominal run, and any fixed one serves for the copies a deck holds; einvp_1's
    # decks need its pin capacitance, which that run measures, so nor3_2 stands alone here
    monkeypatch.setattr(propagate, "window", lambda runner, setup, arcs: timing.Window(20e-9))
    monkeypatch.setattr(signoff_config, "CELLS", (CELL,))
    decks = signoff_config.cell_decks(ROOT, build=tmp_path / "build")
    release = decks[signoff_config.cell_deck_path(CELL, False)]
    assert all(f"{arc}_p0" in release for arc in ("a_y", "b_y", "c_y"))
    ci = decks[signoff_config.cell_deck_path(CELL, True)]
    assert all((f"{arc.lower()}_p0" in ci) == (arc in signoff_config.CI_CELL_ARCS[CELL]) for arc in ("A_Y", "B_Y", "C_Y"))


def _evaluate(formula, row, predicted, measured):
    text = formula.replace(f"spec.{row}.mc_sd", repr(measured)).replace(f"spec.{row}.sd", repr(predicted))
    return eval(text, {"__builtins__": {}, "abs": abs, "max": max})


# hand calculation: the bound of 2 ps is 0.3 ps (15%), that of 1 ps the 0.2 ps floor
@pytest.mark.parametrize("predicted, measured, expected", [
    (2.31e-12, 2e-12, 0.31 / 0.3), (2.29e-12, 2e-12, 0.29 / 0.3), (1.69e-12, 2e-12, 0.31 / 0.3),
    (1.21e-12, 1e-12, 0.21 / 0.2), (0.81e-12, 1e-12, 0.19 / 0.2), (0.79e-12, 1e-12, 0.21 / 0.2)])
@pytest.mark.parametrize("table", ["cell_rise", "rise_transition"])
def test_goal_formula_by_hand(configurations, monkeypatch, table, predicted, measured, expected):
    row = f"{SHORT}.{signoff_config.CI_CELL_ARCS[CELL][0].lower()}_p1_{table}"
    reported = configurations["swems.toml"][1][f"{row}.sd_error_of_bound"]

    # the bound of a served arc
    monkeypatch.setattr(signoff_config, "CELL_MISSES", {})
    goal = _configuration(signoff_config.render(ROOT))[1][f"{row}.sd_error_of_bound"]
    assert goal["value"] == reported["value"]
    value = _evaluate(goal["value"], row, predicted, measured)
    assert value == pytest.approx(expected, rel=1e-9)
    assert goal.get("max") == 1
    assert (value > goal["max"]) == (expected > 1)
    assert value == pytest.approx(abs(predicted - measured) / report.bound_of(measured), rel=1e-9)


# the document of every cell

def _section(name, body="text"):
    return f"## {name}\n\n{body}\n"


def test_place_keeps_the_cells_in_the_order_of_the_configurations():
    einvp, nor3 = signoff_config.CELLS[1], signoff_config.CELLS[0]
    text = report.place("", report.PLAYBACK, _section(report.PLAYBACK))
    text = report.place(text, einvp, _section(einvp))
    text = report.place(text, nor3, _section(nor3, "first"))
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        f"## {nor3}", f"## {einvp}", f"## {report.PLAYBACK}"]
    again = report.place(text, nor3, _section(nor3, "second"))
    assert "second" in again and "first" not in again and again.count(f"## {nor3}\n") == 1
    assert report.place(again, nor3, _section(nor3, "second")) == again


def test_sections_keep_the_subsections_of_a_cell():
    name = signoff_config.CELLS[0]
    text = report.place("", name, _section(name, "### Index\n\nrows"))
    assert report.sections(text) == {name: f"## {name}\n\n### Index\n\nrows\n"}


@pytest.mark.parametrize("text, expected", [
    ("# Other\n\nwords\n", "does not begin with"),
    (f"{report.TITLE}\n\n{report.INTRO}\n\nstray\n## {CELL}\n", "before its first section"),
    (f"{report.TITLE}\n\n{report.INTRO}\n\n## {CELL}\n\n## {CELL}\n", "two sections"),
])
def test_sections_refuse_a_garbled_report(text, expected):
    with pytest.raises(report.ReportError, match=expected):
        report.sections(text)


def test_place_refuses_a_section_that_is_no_cell():
    with pytest.raises(report.ReportError, match="neither cells of the configurations nor the playback"):
        report.place("", "sky130_fd_sc_hd__nokit", _section("sky130_fd_sc_hd__nokit"))


def _playback_record(slopes):
    tables = {table: {"slope": slope, "intercept_s": 1e-14, "correlation": 0.99, "samples": 200}
              for table, slope in slopes.items()}
    return {"run": "swems cell-playback", "ngspice": "45",
            "monte_carlo": {"samples": 200, "base_seed": 9300, "runs": 200, "cpu_seconds": 57.0, "cache_hits": 0},
            "arcs": {"A_Y": {"sensitivity": {"runs": 0, "cpu_seconds": 0.0, "cache_hits": 2}, "tables": tables}}}


@pytest.mark.parametrize("slopes, marked", [
    ({"cell_rise": 0.8, "cell_fall": 1.2}, []),
    ({"cell_rise": 0.7999, "cell_fall": 1.2}, ["cell_rise"]),
    ({"cell_rise": 0.8, "cell_fall": 1.2001}, ["cell_fall"]),
    ({"cell_rise": 1.2001, "cell_fall": 0.7999}, ["cell_rise", "cell_fall"]),
])
def test_playback_section_marks_a_slope_just_outside_each_limit(slopes, marked):
    text = report.playback_section({CELL: _playback_record(slopes)})
    found = [line.split(" | ")[2] for line in text.splitlines() if "(outside)" in line]
    assert found == marked
    assert "| 0 and 2 from the cache | 0 |" in text
    assert "| 9300 to 9499 | 200 | 57 |" in text


def test_playback_section_refuses_a_garbled_record():
    record = _playback_record({"cell_rise": 1.0})
    del record["monte_carlo"]["base_seed"]
    with pytest.raises(report.ReportError, match="playback record of .* is not readable"):
        report.playback_section({CELL: record})


def test_main_playback_without_a_record(tmp_path, capsys):
    assert report.main(["--playback", "--build", str(tmp_path / "build"), "--out", str(tmp_path / "cells.md")]) == 2
    assert "no playback record of" in capsys.readouterr().err
    assert not (tmp_path / "cells.md").exists()


@pytest.mark.parametrize("argv", [[], [CELL, "--playback"], [CELL, "--signoff", "report.json"]])
def test_main_takes_a_cell_with_its_signoff_report_or_the_playback_alone(argv):
    with pytest.raises(SystemExit) as raised:
        report.main(argv)
    assert raised.value.code == 2
