"""Cell report: bands, z-scores, shares, bounds, validation rows, the entry point and the cells' signoff rows."""

import dataclasses
import json
import math
import tomllib

import pytest

from conftest import ROOT
from swems import signoff_config
from swems.cell import description, propagate, report, validation
from swems.cell.report import ReportError

CELL = "sky130_fd_sc_hd__nor3_2"
SHORT = "nor3_2"
CELLS = ROOT / "cells"
MEASURED = 2e-12
NOMINAL = 30e-12
MEAN = 30.4e-12
# parts of the variance at the middle grid point: 50, 40, 5 and 4.9 of 99.9
PARTS = {"nfet_a": 50.0, "nfet_b": 40.0, "pfet_a": 5.0, "pfet_b": 4.9}
SIGMA_V = 0.01


@pytest.fixture(scope="module")
def nor3():
    return description.load(description.cell_path(CELL, CELLS))


def _grid(cell, value):
    return [[value] * len(cell.loads) for _ in cell.slews]


def _record(cell, arc):
    """A made-up sensitivity record of one arc, equal at every grid point."""
    slopes = {name: math.sqrt(part) * 1e-12 / SIGMA_V for name, part in PARTS.items()}
    sigma = math.sqrt(sum(PARTS.values())) * 1e-12
    tables = {table: {"nominal": _grid(cell, NOMINAL), "sigma": _grid(cell, sigma),
                      "slope_s_per_v": {name: _grid(cell, slope) for name, slope in slopes.items()}}
              for table in propagate.TABLES}
    return {"schema": propagate.SCHEMA, "cell": cell.name, "arc": dataclasses.asdict(arc),
            "run": f"swems cell {cell.name} --arcs {arc.name}", "ngspice": "44.2", "runs_per_point": 1 + 2 * len(PARTS),
            "index_1_ns": cell.slews, "index_2_pf": cell.loads, "tables": tables,
            "transistors": [{"name": name, "sigma_v": SIGMA_V} for name in PARTS]}


def _cost(arc):
    return {"cell": CELL, "arc": arc.name,
            "sensitivity": {"decks": 50, "copies": 650, "cpu_seconds": 120.0},
            "brute_force": {"decks": 200, "copies": 10000, "cpu_seconds": 2815.0},
            "cpu_ratio": 2815.0 / 120.0, "run": f"swems cell-cost {CELL} --arcs {arc.name} --samples 200"}


def _figures(cell, arcs, changed=None):
    """Signoff figures where every predicted sigma equals the measured one, except those in changed."""
    changed = changed or {}
    found = {}
    for name, _, _, _ in validation.figures(cell, arcs):
        row = f"spec.{SHORT}.{name}"
        found.update({f"{row}.sd": changed.get(name, MEASURED), f"{row}.mc_sd": MEASURED,
                      f"{row}.nominal": NOMINAL, f"{row}.table_nominal": NOMINAL, f"{row}.mc_mean": MEAN})
    return found


# one delay just past its bound, one just inside, and a transition past it that is not gated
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
    assert report.sd_band(3e-12, 200)[0] == pytest.approx(3e-12 * report.sd_band(1.0, 200)[0], rel=1e-12)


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
    assert report.bound_of(measured, "cell_rise")[0] == pytest.approx(bound, rel=1e-12)


def test_bound_rules_agree_at_the_crossover():
    crossover = 0.2e-12 / 0.15
    assert report.bound_of(crossover, "cell_fall")[0] == pytest.approx(0.15 * crossover, rel=1e-12)
    assert report.bound_of(crossover, "cell_fall")[0] == pytest.approx(0.2e-12, rel=1e-12)


@pytest.mark.parametrize("table, gated", [("cell_rise", True), ("cell_fall", True), ("rise_transition", False),
                                          ("fall_transition", False)])
def test_bound_gates_delays_only(table, gated):
    assert report.bound_of(2e-12, table)[1] is gated


# validation rows

def _rows(cell, changed):
    rows = report.validation_rows(cell, [cell.arc("A_Y")], _figures(cell, [cell.arc("A_Y")], changed), SHORT)
    return {f"a_y_p{row['point']}_{row['table']}": row for row in rows}


def test_validation_rows_on_each_side_of_the_bound(nor3):
    rows = _rows(nor3, CHANGED)
    assert len(rows) == len(validation.figures(nor3, [nor3.arc("A_Y")]))

    # hand calculation: the bound of a 2 ps SD is 0.3 ps
    assert rows[PAST]["of_bound"] == pytest.approx(0.302 / 0.3, rel=1e-9)
    assert rows[INSIDE]["of_bound"] == pytest.approx(0.298 / 0.3, rel=1e-9)
    assert rows[TRANSITION]["of_bound"] == pytest.approx(0.4 / 0.3, rel=1e-9)
    assert rows[PAST]["gated"] and rows[INSIDE]["gated"] and not rows[TRANSITION]["gated"]

    assert rows[PAST]["error"] == pytest.approx(0.151, rel=1e-9)
    assert rows[INSIDE]["error"] == pytest.approx(-0.149, rel=1e-9)
    assert rows["a_y_p2_cell_fall"]["of_bound"] == 0
    assert rows[PAST]["mean_shift"] == pytest.approx(MEAN - NOMINAL, rel=1e-9)
    assert rows[PAST]["band"] == pytest.approx(report.sd_band(MEASURED, 200), rel=1e-12)
    assert rows[PAST]["z"] == pytest.approx(report.z_score(MEASURED + 0.302e-12, MEASURED, 200), rel=1e-12)


def test_validation_rows_refuse_a_missing_figure(nor3):
    found = _figures(nor3, [nor3.arc("A_Y")])
    del found[f"spec.{SHORT}.{INSIDE}.mc_sd"]
    with pytest.raises(ReportError, match=f"no figure spec.{SHORT}.{INSIDE}.mc_sd"):
        report.validation_rows(nor3, [nor3.arc("A_Y")], found, SHORT)


@pytest.mark.parametrize("value", [
    "2e-12", math.nan, math.inf, None, True])
def test_validation_rows_refuse_a_figure_that_is_no_number(nor3, value):
    found = _figures(nor3, [nor3.arc("A_Y")])
    found[f"spec.{SHORT}.{PAST}.sd"] = value
    with pytest.raises(ReportError, match="not a number"):
        report.validation_rows(nor3, [nor3.arc("A_Y")], found, SHORT)


# rendered report

@pytest.fixture
def records(nor3, tmp_path):
    """The made-up record of A_Y, saved and read back as the report reads it."""
    path = propagate.record_path(tmp_path, CELL, "A_Y")
    propagate.save(path, _record(nor3, nor3.arc("A_Y")))
    return {"A_Y": propagate.load_record(path)}


def _render(cell, records, changed):
    return report.render(cell, records, {"A_Y": _cost(cell.arc("A_Y"))}, _figures(cell, [cell.arc("A_Y")], changed),
                         "signoff run 7f3c2e1", SHORT)


def test_render_marks_only_the_delay_past_its_bound(nor3, records):
    text = _render(nor3, records, CHANGED)
    marked = [line for line in text.splitlines() if "(miss)" in line]
    assert len(marked) == 1
    assert marked[0].startswith("| A_Y | p0 (0.122 ns, 0.00684 pF) | cell_rise | ")
    assert "| 1.01 (miss) |" in marked[0]
    assert "Delay sigmas outside the bound: A_Y p0 cell_rise (+15.1%)." in text
    assert "Every validated delay sigma is inside its bound." not in text


def test_render_with_every_delay_inside(nor3, records):
    text = _render(nor3, records, {INSIDE: CHANGED[INSIDE], TRANSITION: CHANGED[TRANSITION]})
    assert "(miss)" not in text
    assert "Delay sigmas outside the bound" not in text
    assert "Every validated delay sigma is inside its bound." in text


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
    if costs:
        propagate.save(propagate.record_path(build, CELL, "A_Y_cost"), _cost(nor3.arc("A_Y")))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": _figures(nor3, nor3.arcs, CHANGED)}))
    return build, signoff


def _main(tmp_path, build, signoff):
    return report.main([CELL, "--signoff", str(signoff), "--run", "signoff run 7f3c2e1", "--build", str(build),
                        "--cells", str(CELLS), "--out", str(tmp_path / "cells.md")])


def _one_line_error(capsys, tmp_path, expected):
    error = capsys.readouterr().err
    assert error.startswith("python -m swems.cell.report: error: ") and error.count("\n") == 1
    assert expected in error
    assert not (tmp_path / "cells.md").exists()


def test_main_writes_the_report(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    assert _main(tmp_path, build, signoff) == 0
    text = (tmp_path / "cells.md").read_text()
    assert text.startswith(f"# Cell sigma: {CELL}\n")
    assert "Delay sigmas outside the bound: A_Y p0 cell_rise (+15.1%)." in text
    assert capsys.readouterr().err == f"wrote {tmp_path / 'cells.md'}\n"


def test_main_without_a_signoff_report(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    signoff.unlink()
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no signoff report at")


@pytest.mark.parametrize("text", ["{\"figures\": {", "[]", "{\"verdict\": \"PASS\"}"])
def test_main_with_a_signoff_report_without_figures(nor3, tmp_path, capsys, text):
    build, signoff = _project(tmp_path, nor3)
    signoff.write_text(text)
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "is not a signoff report with figures")


def test_main_with_a_signoff_report_of_the_ci_arcs_only(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    signoff.write_text(json.dumps({"figures": _figures(nor3, [nor3.arc("A_Y")])}))
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, f"no figure spec.{SHORT}.b_y_p0_cell_rise.sd")


def test_main_without_cost_records(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3, costs=False)
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no cost record of any arc")


def test_main_without_the_record_of_one_arc(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    propagate.record_path(build, CELL, "C_Y").unlink()
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "no sensitivity record at")


def test_main_with_a_cost_record_that_is_not_json(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    propagate.record_path(build, CELL, "A_Y_cost").write_text("{\"cell\": ")
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "A_Y_cost")


def test_main_with_a_record_without_slopes(nor3, tmp_path, capsys):
    build, signoff = _project(tmp_path, nor3)
    path = propagate.record_path(build, CELL, "A_Y")
    data = json.loads(path.read_text())
    for table in data["tables"].values():
        del table["slope_s_per_v"]
    propagate.save(path, data)
    assert _main(tmp_path, build, signoff) == 2
    _one_line_error(capsys, tmp_path, "slope")


# signoff configuration of the cells

def _configuration(text):
    config = tomllib.loads(text)
    return ({row["name"]: row for row in config.get("spec", [])}, {goal["figure"]: goal for goal in config.get("goal", [])},
            {bench["name"]: bench for bench in config.get("bench", [])})


@pytest.fixture(scope="module")
def committed():
    return {name: _configuration((ROOT / "signoff" / name).read_text()) for name in ("swems.toml", "release.toml")}


def _bound_formula(row):
    return f"abs(spec.{row}.sd - spec.{row}.mc_sd) / max(0.15 * spec.{row}.mc_sd, 2e-13)"


def _cell_figures(name, ci):
    cell = description.load(description.cell_path(name, CELLS))
    arcs = [cell.arc(arc) for arc in signoff_config.CI_CELL_ARCS[name]] if ci else cell.arcs
    return [(f"{name.split('__')[-1]}.{figure}", table) for figure, table, _, _ in validation.figures(cell, arcs)]


@pytest.mark.parametrize("name, ci", [("swems.toml", True), ("release.toml", False)])
def test_every_validated_figure_has_its_rows_and_goals(committed, name, ci):
    specs, goals, _ = committed[name]
    for cell in signoff_config.CELLS:
        for row, table in _cell_figures(cell, ci):
            assert specs[f"{row}.mc_sd"]["samples"] == 200 and specs[f"{row}.mc_sd"]["statistic"] == "sigma"
            assert specs[f"{row}.mc_mean"]["samples"] == 200 and specs[f"{row}.mc_mean"]["statistic"] == "mean"
            assert f"{row}.sd" in specs and f"{row}.table_nominal" in specs
            # signoff's own nominal run of the deck, with no samples
            assert specs[f"{row}.nominal"]["figure"] == row and "samples" not in specs[f"{row}.nominal"]
            goal = goals[f"{row}.sd_error_of_bound"]
            assert goal["value"] == _bound_formula(row)
            if table in ("cell_rise", "cell_fall"):
                assert goal["max"] == 1
            else:
                assert "max" not in goal


@pytest.mark.parametrize("name, ci", [("swems.toml", True), ("release.toml", False)])
def test_ci_holds_its_arcs_and_the_release_every_arc(committed, name, ci):
    specs, _, benches = committed[name]
    for cell in signoff_config.CELLS:
        short = cell.split("__")[-1]
        wanted = {f"{row}.{part}" for row, _ in _cell_figures(cell, ci) for part in ("mc_sd", "mc_mean", "sd", "nominal",
                                                                                    "table_nominal")}
        assert {spec for spec in specs if spec.startswith(f"{short}.")} == wanted
        assert benches[short]["deck"] == signoff_config.cell_deck_path(cell, ci)
    assert benches[f"{SHORT}_sigma"]["command"].endswith("--arcs A_Y" if ci else "--arcs A_Y,B_Y,C_Y")


def test_release_miss_leaves_both_configurations_and_stands_in_pending(monkeypatch):
    figure = "a_y_p1_cell_rise"
    monkeypatch.setitem(signoff_config.CELL_MISSES, (CELL, figure), "error +20.0%")
    specs, goals, _ = _configuration(signoff_config.render(ROOT))
    assert not [name for name in [*specs, *goals] if name.startswith(f"{SHORT}.{figure}.")]
    assert f"{SHORT}.a_y_p1_cell_fall.sd" in specs and f"{SHORT}.a_y_p0_cell_rise.sd_error_of_bound" in goals
    assert (f"cell:{SHORT}:{figure}", "left out after the release run: error +20.0%") in signoff_config.pending_rows(ROOT)


def test_no_cell_stands_in_pending_without_a_miss():
    assert not [key for key, _ in signoff_config.pending_rows(ROOT) if key.startswith("cell:")]


def _evaluate(formula, row, predicted, measured):
    text = formula.replace(f"spec.{row}.mc_sd", repr(measured)).replace(f"spec.{row}.sd", repr(predicted))
    return eval(text, {"__builtins__": {}, "abs": abs, "max": max})


# hand calculation: the bound of 2 ps is 0.3 ps (15%), that of 1 ps the 0.2 ps floor
@pytest.mark.parametrize("predicted, measured, expected", [
    (2.31e-12, 2e-12, 0.31 / 0.3), (2.29e-12, 2e-12, 0.29 / 0.3), (1.69e-12, 2e-12, 0.31 / 0.3),
    (1.21e-12, 1e-12, 0.21 / 0.2), (0.81e-12, 1e-12, 0.19 / 0.2), (0.79e-12, 1e-12, 0.21 / 0.2)])
def test_delay_goal_formula_by_hand(committed, predicted, measured, expected):
    row = f"{SHORT}.a_y_p1_cell_rise"
    goal = committed["swems.toml"][1][f"{row}.sd_error_of_bound"]
    value = _evaluate(goal["value"], row, predicted, measured)
    assert value == pytest.approx(expected, rel=1e-9)
    assert (value > goal["max"]) == (expected > 1)
    assert value == pytest.approx(abs(predicted - measured) / report.bound_of(measured, "cell_rise")[0], rel=1e-9)


def test_validation_rows_take_the_mean_shift_from_signoff_nominal_run(nor3):
    found = _figures(nor3, [nor3.arc("A_Y")])
    row = f"spec.{SHORT}.a_y_p2_cell_fall"
    found[f"{row}.nominal"], found[f"{row}.mc_mean"], found[f"{row}.table_nominal"] = 400e-12, 403e-12, 370e-12
    chosen = [item for item in report.validation_rows(nor3, [nor3.arc("A_Y")], found, SHORT)
              if item["point"] == 2 and item["table"] == "cell_fall"][0]
    # hand calculation: 403 - 400 ps, and 370 / 400 - 1
    assert chosen["mean_shift"] == pytest.approx(3e-12)
    assert chosen["table_error"] == pytest.approx(-0.075)
