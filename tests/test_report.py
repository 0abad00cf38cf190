import json
import shutil

import pytest

from swems import report
from conftest import CASES

CARDS = CASES / "report_cards"
RUNS = CASES / "report_runs"
SIGNOFF = CASES / "report_signoff.json"


def _write(tmp_path, *options):
    out = tmp_path / "devices.md"
    code = report.main(["--cards", str(CARDS), "--runs", str(RUNS), "--out", str(out), *options])
    assert code == 0
    return out.read_text()


def _record():
    return json.loads((RUNS / "nfet_01v8_w1_l0p15.json").read_text())["fit"]["1000"]


# variance shares

def test_shares_match_a_hand_calculation():
    # cs_open_gm: sigma_l 5 nm at a 10 nm scale adds 4.0 x 0.25 = 1, sigma_vgs 40 mV at 20 mV adds 9.0 x 4 = 36
    fit = _record()
    shares = report.source_shares(fit["variance_shares"], fit["scales"],
                                  {"sigma_l": 5.0, "sigma_vgs": 40.0, "sigma_id": 0.0}, "case")
    assert shares["cs_open_gm"]["sigma_l"] == pytest.approx(1 / 37)
    assert shares["cs_open_gm"]["sigma_vgs"] == pytest.approx(36 / 37)
    assert shares["cs_open_gm"]["sigma_id"] == 0.0
    assert "cs_100_gm" not in shares


@pytest.mark.parametrize("coupling, gate", [(0.35, 64), (0.1, 36), (-0.3, 36)])
def test_gate_shares_from_the_nearest_coupling(coupling, gate):
    # the gate run at coupling 0.4 has 16.0 on cs_open_gm, so 40 mV adds 16 x 4 = 64; the run at 0 adds 36
    fit = _record()
    shares = report.source_shares(fit["variance_shares"], fit["scales"], {"sigma_l": 5.0, "sigma_vgs": 40.0}, "case",
                                  coupling)
    assert shares["cs_open_gm"]["sigma_vgs"] == pytest.approx(gate / (gate + 1))


def test_shares_in_the_report(tmp_path):
    # the case card has no id_per_vgs, so the gate run at coupling 0 serves
    text = _write(tmp_path)
    assert "| cs_open_gm | fit | 7 | -4.0 / +4.5 | -50.00 | +1.00 | +0.100 | 2.7 / 97.3 / 0.0 |" in text
    assert "The gate shares come from its run at a drain coupling of 0 /V, and the card's is 0 /V." in text


def test_a_used_source_without_shares_is_refused():
    fit = _record()
    with pytest.raises(report.ReportError, match="sigma_id"):
        report.source_shares(fit["variance_shares"], fit["scales"],
                             {"sigma_l": 5.0, "sigma_vgs": 40.0, "sigma_id": 0.02}, "case")


def test_a_figure_without_the_run_of_a_used_source_has_no_shares():
    # the coupled gate run covers the cs benches only, so sf has no shares at that coupling
    fit = _record()
    shares = report.source_shares(fit["variance_shares"], fit["scales"], {"sigma_l": 5.0, "sigma_vgs": 40.0}, "case",
                                  0.4)
    assert "sf_gm" not in shares and "cs_open_av" in shares


def test_a_garbled_coupling_is_refused():
    fit = _record()
    fit["variance_shares"]["sigma_vgs coupled high"] = {}
    with pytest.raises(report.ReportError, match="'sigma_vgs coupled high' names no drain coupling"):
        report.source_shares(fit["variance_shares"], fit["scales"], {"sigma_vgs": 40.0}, "case")


# worst figure and counts

@pytest.mark.parametrize("errors", [{"cs_open_gm": 0.02, "cs_10k_av": -0.05}, {"cs_10k_av": -0.05, "cs_open_gm": 0.02}])
def test_worst_figure_in_both_orders(errors):
    assert report.worst(errors) == ("cs_10k_av", -0.05)


def test_count_within_a_bound_just_past_it():
    assert report.within([5.0, 5.01, -4.99, -5.01], 5.0) == 2


def test_signoff_gate_just_past_ten_percent(tmp_path):
    text = _write(tmp_path, "--signoff", str(SIGNOFF))
    assert "| cs_100_gm | +10.01 | prediction against signoff |" in text
    assert "| cs_100_rout | +9.99 |" not in text
    assert "| cs_open_rout | +12.00 | law against signoff |" in text
    assert ("| nfet_01v8 | 1/0.15 | 9 of 9 | -3.00 (cs_100_av) | 8 of 9 | -1.200 (cs_10k_rout) | 6 of 9 | "
            "10.01 (cs_100_gm) |") in text


# A_vt

def test_kit_a_vt_at_one_geometry():
    # sqrt(2 x 0.42 x 0.15) = 0.354965, times 33.0 mV is 11.714 mV um
    entry = {"w": 0.42, "l": 0.15, "sigma_vth_kit_mv": 33.0}
    assert report.kit_a_vt(entry) == pytest.approx(11.7138, abs=1e-3)


# runs named

def test_the_report_names_its_runs(tmp_path):
    text = _write(tmp_path, "--signoff", str(SIGNOFF), "--commit", "abc1234", "--date", "2026-12-20")
    assert "Commit abc1234, date 2026-12-20." in text
    assert "`swems fit nfet_01v8 1/0.15` | reference 1000 (chunk k at 1000 + k), draws 2000" in text
    assert "`signoff run signoff/release.toml`, verdict FAIL" in text
    assert "| nfet_01v8 | 1/0.15 | 1000 | 40 | 50 | 1000 | 6000 | 120.0 |" in text
    assert "One signoff deck at 1000 samples: not measured yet." in text
    assert "| nfet_01v8 | 0.42/0.15 | 1000 | cs_open_av +5.20% (fitted), sf_gm +30.00% (left out) |" in text


def test_deck_cpu_in_budget_terms(tmp_path):
    text = _write(tmp_path, "--deck-cpu", "nfet_01v8_w1_l0p15=420")
    assert "| nfet_01v8_w1_l0p15 | 420 | 0.42 | 9 |" in text


def test_deck_cpu_of_an_unknown_geometry_is_refused(tmp_path):
    assert report.main(["--cards", str(CARDS), "--runs", str(RUNS), "--out", str(tmp_path / "out.md"),
                        "--deck-cpu", "nfet_01v8_w9_l0p15=420"]) == 2
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("date", ["2026-13-01", "20261220", "yesterday"])
def test_a_garbled_date_is_refused(date):
    with pytest.raises(SystemExit):
        report.main(["--date", date])


# missing and garbled inputs

def test_a_missing_run_record_is_refused(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    with pytest.raises(report.ReportError, match="no run record of nfet_01v8 w1_l0p15 at .*nfet_01v8_w1_l0p15.json"):
        report.collect(CARDS, runs)


def test_a_run_record_without_the_entrys_seed_is_refused(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "nfet_01v8_w1_l0p15.json"
    record = json.loads(path.read_text())
    record["fit"] = {"7000": record["fit"]["1000"]}
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="holds no fit of reference seed 1000; it has 7000"):
        report.collect(CARDS, runs)


def test_a_run_record_without_a_reference_step_says_so(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "nfet_01v8_w1_l0p15.json"
    record = json.loads(path.read_text())
    del record["reference"]
    path.write_text(json.dumps(record))
    out = tmp_path / "devices.md"
    assert report.main(["--cards", str(CARDS), "--runs", str(runs), "--out", str(out)]) == 0
    assert "| nfet_01v8 | 1/0.15 | not in the run record | not in the run record | 12 | 80 |" in out.read_text()


def test_a_fit_record_without_variance_shares_is_refused(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "nfet_01v8_w1_l0p15.json"
    record = json.loads(path.read_text())
    del record["fit"]["1000"]["variance_shares"]
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="nfet_01v8_w1_l0p15.json: fit of seed 1000 lacks variance_shares"):
        report.collect(CARDS, runs)


@pytest.mark.parametrize("error, refused", [(0.01005, False), (0.01007, True), (0.00993, True),
                                            (0.4002, False), (0.4003, True)])
def test_a_card_entry_from_another_run_is_refused(tmp_path, error, refused):
    # the card keeps sf_rout at 40.0% and cs_open_av at 1.0%
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "nfet_01v8_w1_l0p15.json"
    record = json.loads(path.read_text())
    name = "sf_rout" if error > 0.1 else "cs_open_av"
    record["fit"]["1000"]["checked"]["two"][name] = error
    path.write_text(json.dumps(record))
    if refused:
        with pytest.raises(report.ReportError, match=f"come from different runs \\({name} differs\\)"):
            report.collect(CARDS, runs)
    else:
        report.collect(CARDS, runs)


def test_a_garbled_signoff_report_is_refused(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"name": "release", "figures": {')
    with pytest.raises(report.ReportError, match=f"{path} is not readable JSON"):
        report.collect(CARDS, RUNS, path)


def test_a_missing_signoff_report_is_refused(tmp_path):
    with pytest.raises(report.ReportError, match="no signoff report at .*absent.json"):
        report.collect(CARDS, RUNS, tmp_path / "absent.json")


def _signoff(tmp_path, change):
    data = json.loads(SIGNOFF.read_text())
    change(data)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def test_a_signoff_report_without_the_geometry_is_refused(tmp_path):
    path = _signoff(tmp_path, lambda data: data.update(figures={}))
    with pytest.raises(report.ReportError, match="has no rows of nfet_01v8_w1_l0p15"):
        report.collect(CARDS, RUNS, path)


def test_a_signoff_report_without_figures_is_refused(tmp_path):
    path = _signoff(tmp_path, lambda data: data.pop("figures"))
    with pytest.raises(report.ReportError, match="lacks figures"):
        report.collect(CARDS, RUNS, path)


def test_a_prediction_missing_one_row_is_refused(tmp_path):
    path = _signoff(tmp_path, lambda data: data["figures"].pop("nfet_01v8_w1_l0p15.cs_100_av.sd_error_pct"))
    with pytest.raises(report.ReportError, match="prediction rows of nfet_01v8_w1_l0p15.cs_100_av without "
                                                 "nfet_01v8_w1_l0p15.cs_100_av.sd_error_pct"):
        report.collect(CARDS, RUNS, path)


def test_a_row_that_is_not_a_number_is_refused(tmp_path):
    path = _signoff(tmp_path, lambda data: data["figures"].update({"spec.nfet_01v8_w1_l0p15.cs_open_gm.mc_sd": "n/a"}))
    with pytest.raises(report.ReportError, match="cs_open_gm.mc_sd is 'n/a', not a finite number"):
        report.collect(CARDS, RUNS, path)


def test_a_missing_spec_time_is_refused(tmp_path):
    path = _signoff(tmp_path, lambda data: data["checks"].pop("spec"))
    with pytest.raises(report.ReportError, match="has no spec check with its seconds"):
        report.collect(CARDS, RUNS, path)


def test_a_garbled_card_is_refused(tmp_path):
    cards = tmp_path / "cards"
    cards.mkdir()
    (cards / "nfet_01v8.toml").write_text("flavour = \n")
    with pytest.raises(report.SwemsError, match="nfet_01v8.toml is not a readable card"):
        report.collect(cards, RUNS)


def test_a_garbled_perf_record_is_refused(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "perf_nfet_01v8_w1_l0p15.json").write_text("{")
    with pytest.raises(report.ReportError, match="perf_nfet_01v8_w1_l0p15.json is not readable JSON"):
        report.read_perf(runs)


def test_without_a_perf_record_it_says_not_measured(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    (runs / "perf_nfet_01v8_w1_l0p15.json").unlink()
    out = tmp_path / "devices.md"
    assert report.main(["--cards", str(CARDS), "--runs", str(runs), "--out", str(out)]) == 0
    assert "not measured yet (no perf record in the runs folder)" in out.read_text()
