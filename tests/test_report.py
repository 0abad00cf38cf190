import importlib.util
import json
import re
import shutil

import pytest

from swems import report
from swems.mismatch.device import FLAVOURS, MIRROR_GEOMETRY
from conftest import CASES

CARDS = CASES / "report_cards"
RUNS = CASES / "report_runs"
SIGNOFF = CASES / "report_signoff.json"


def _write(tmp_path, *options, cards=CARDS, runs=RUNS):
    out = tmp_path / "devices.md"
    code = report.main(["--cards", str(cards), "--runs", str(runs), "--out", str(out), "--figures",
                        str(tmp_path / "figures"), *options])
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
    assert report.main(["--cards", str(CARDS), "--runs", str(RUNS), "--out", str(tmp_path / "out.md"), "--figures",
                        str(tmp_path / "figures"), "--deck-cpu", "nfet_01v8_w9_l0p15=420"]) == 2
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
    text = _write(tmp_path, runs=runs)
    assert "| nfet_01v8 | 1/0.15 | not in the run record | not in the run record | 12 | 80 |" in text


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
    assert "was not measured in this run (no perf record in the runs folder)" in _write(tmp_path, runs=runs)


# six flavours: a vth draw, an ideal mirror and flavours without a card

FLAVOURS_CASE = CASES / "report_flavours"
FLAVOUR_CARDS = FLAVOURS_CASE / "cards"
FLAVOUR_RUNS = FLAVOURS_CASE / "runs"
FLAVOUR_SIGNOFF = FLAVOURS_CASE / "signoff.json"


@pytest.fixture(scope="module")
def flavours(tmp_path_factory):
    """(report text, its folder) of the flavour case with its signoff report."""
    folder = tmp_path_factory.mktemp("flavours")
    return _write(folder, "--signoff", str(FLAVOUR_SIGNOFF), cards=FLAVOUR_CARDS, runs=FLAVOUR_RUNS), folder


def _generator():
    spec = importlib.util.spec_from_file_location("report_flavours", CASES / "report_flavours.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_flavour_case_is_what_its_generator_writes():
    for name, text in _generator().cases().items():
        path = FLAVOURS_CASE / name
        assert path.read_text() == text, f"{path} is stale; run python tests/cases/report_flavours.py"
        assert "tests/cases/report_flavours.py" in text.splitlines()[0]


def test_a_vth_draw_entry_is_shown(flavours):
    text = flavours[0]
    assert "| cs_open, cs_10k, sf | cg (cg_gm +6.20%) | toxe, vth0, voff | op vth, SD 9.512 mV |" in text
    assert ("The kit draws toxe, vth0, voff inside the model card, so the paired gate draws are each device's shift of "
            "operating-point vth over its SD of 9.512 mV.") in text
    assert "| none | delvto | delvto, nominal 0 mV |" in text


def test_older_entries_without_a_draw_are_not_recorded(tmp_path):
    assert "| cs_open, cs_10k | sf (sf_rout +40.00%) | not recorded | not recorded |" in _write(tmp_path)


def test_the_ota_mirror_of_every_flavour(flavours):
    text = flavours[0]
    assert "complement flavour at 1/0.15" not in text
    for flavour, (_, vdd, complement) in FLAVOURS.items():
        if complement is None:
            mirror = "ideal current mirror"
        else:
            w, l = MIRROR_GEOMETRY[flavour]
            mirror = f"{complement} at {w:g}/{l:g}"
        assert f"| {flavour} | {vdd:g} | {mirror} |" in text
    assert "| nfet_g5v0d10v5 | 5 | ideal current mirror |" in text
    assert "This flavour's OTA has an ideal current mirror, so its prediction needs no other card." in text
    assert "needs the card entry of the mirror (pfet_01v8_hvt at 1/0.15)" in text


def test_flavours_without_a_card_are_named(tmp_path, flavours):
    text = _write(tmp_path)
    assert ("No card entry, because no card was given to the writer: pfet_01v8_hvt, nfet_01v8_lvt, pfet_01v8, "
            "nfet_g5v0d10v5, special_nfet_01v8.") in text
    assert ("## nfet_01v8_lvt\n\nNo card of nfet_01v8_lvt was given to the writer, so this flavour has no card entry: it "
            "is not fitted yet, or each of its fits missed.\n") in text
    text = flavours[0]
    assert "no card was given to the writer: nfet_01v8, pfet_01v8_hvt, nfet_01v8_lvt, pfet_01v8." in text
    # a reference of pfet_01v8_hvt without a card, beside its cell geometries without a record
    assert "| 1/0.5 | no card entry, reference without a fit | - | - |" in text
    assert "| 0.75/0.15 | cell geometry without a run record | - | - |" in text


# histograms

def _png(path):
    data = path.read_bytes()
    return len(data) > 1000 and data.startswith(b"\x89PNG\r\n\x1a\n")


def test_one_histogram_a_flavour_with_a_card(flavours):
    text, folder = flavours
    written = sorted(path.name for path in (folder / "figures").iterdir())
    assert written == ["nfet_g5v0d10v5_sd_error.png", "special_nfet_01v8_sd_error.png"]
    for name in written:
        assert _png(folder / "figures" / name)
        assert f"Histogram of the SD errors: `{folder / 'figures' / name}`." in text


def test_a_histogram_without_signoff(tmp_path):
    text = _write(tmp_path)
    assert [path.name for path in (tmp_path / "figures").iterdir()] == ["nfet_01v8_sd_error.png"]
    assert _png(tmp_path / "figures" / "nfet_01v8_sd_error.png")
    assert "prediction against signoff's Monte Carlo |" not in text


def test_histogram_of_far_errors_and_no_signoff_figure(tmp_path):
    path = report.write_histogram(tmp_path / "deep" / "nokit_nfet_sd_error.png", "nokit_nfet", [166.5, -0.2, 3.0], [])
    assert _png(path)


def test_an_unwritable_figures_folder_fails(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where the folder should be\n")
    out = tmp_path / "devices.md"
    assert report.main(["--cards", str(CARDS), "--runs", str(RUNS), "--out", str(out), "--figures",
                        str(blocker / "figures")]) == 2
    assert not out.exists()


# summary counts

def test_sd_summary_by_hand():
    errors = {"a": 5.01, "b": -4.99, "c": 10.01, "d": -9.99, "e": 0.5}
    bands = {"a": (-4.0, 4.4), "b": (-4.2, 4.6), "c": (-5.0, 5.5), "d": (-3.0, 3.0), "e": (-4.1, 4.5)}
    found = report.sd_summary(errors, bands)
    assert (found["figures"], found["paper"], found["gate"]) == (5, 2, 4)
    assert found["median"] == pytest.approx(5.01)
    assert found["worst"] == ("c", 10.01)
    assert found["band"] == (pytest.approx(-4.1), pytest.approx(4.5))


@pytest.mark.parametrize("errors", [{"x": -10.02, "y": 10.01}, {"y": 10.01, "x": -10.02}])
def test_sd_summary_worst_in_both_orders(errors):
    assert report.sd_summary(errors, {})["worst"] == ("x", -10.02)
    assert report.sd_summary(errors, {})["band"] is None


@pytest.mark.parametrize("errors", [{"x": 1.02, "y": -1.01}, {"y": -1.01, "x": 1.02}])
def test_mean_summary_by_hand_in_both_orders(errors):
    # 1.96 x 1 / 10 / sqrt(1000) is 0.6198%, and 1.96 x 1 / 20 / sqrt(1000) is 0.3099%
    bands = {"x": report.mean_band(1.0, 10.0, 1000), "y": report.mean_band(1.0, -20.0, 1000)}
    found = report.mean_summary({**errors, "z": 0.99}, bands)
    assert (found["figures"], found["paper"]) == (3, 1)
    assert found["worst"] == ("x", 1.02)
    assert found["band"] == pytest.approx((0.61981 + 0.30990) / 2, abs=1e-4)


def test_no_errors_no_summary():
    assert report.sd_summary({}, {}) is None and report.mean_summary({}, {}) is None


def test_flavour_summary_in_the_report(flavours):
    # special_nfet_01v8 serves 12 checked figures: 5.01 and 10.01 just past the bounds, -10.02 the worst, the
    # median of the sizes (2.0 + 2.5) / 2; the bands widen 0.1% a figure from -4.0 / +4.4
    text = flavours[0]
    assert ("| stage two against the own reference | 12 | 9 | 10 | 2.25 | -10.02 (0.36/0.15 cs_open_gm) | "
            "-4.55 / +4.95 |") in text
    # signoff: +10.01 and -10.50 past the gate, -9.99 within it
    assert ("| prediction against signoff's Monte Carlo | 12 | 9 | 10 | 2.00 | -10.50 (0.36/0.15 cs_open_av) | "
            "-4.55 / +4.95 |") in text
    # means: 1.01 and -1.02 past 1%, -0.99 within; six figures of mean band 0.62% and six of 0.31%
    assert "| stage two against the own reference | 12 | 10 | -1.020 (0.36/0.15 sf_av) | +-0.46 |" in text
    # the OTA offset is left out of the signoff means
    assert "| prediction against signoff's Monte Carlo | 18 | 18 | +0.500 (1/0.5 cs_100_gm) | +-0.62 |" in text
    assert "| prediction against signoff's Monte Carlo | 19 | 17 | 18 | 2.00 | -10.20 (1/0.5 ota5_gm) |" in text


def test_misses_by_name(tmp_path, flavours):
    text = flavours[0]
    assert "| 0.36/0.15 | cg left out of the card entry | cg_gm | +6.20 |" in text
    assert "| 0.36/0.15 | signoff SD error over 10% | cs_100_gm | +10.01 |" in text
    assert "| 0.36/0.15 | signoff SD error over 10% | cs_open_av | -10.50 |" in text
    assert "| sf_rout | -9.99 |" not in text
    assert "| 1/0.5 | signoff SD error over 10% | ota5_gm | -10.20 |" in text
    text = _write(tmp_path, "--signoff", str(SIGNOFF))
    assert "| 0.42/0.15 | no card entry, fit of seed 1000 (fitted) | cs_open_av | +5.20 |" in text
    assert "| 0.42/0.15 | no card entry, fit of seed 1000 (left out) | sf_gm | +30.00 |" in text
    assert "| 0.64/0.15 | cell geometry without a run record | - | - |" in text
    assert "| 1/0.15 | sf left out of the card entry | sf_rout | +40.00 |" in text
    assert "| 1/0.15 | signoff SD error over 10% | cs_100_gm | +10.01 |" in text
    section = text.split("### Misses of nfet_01v8\n")[1].split("###")[0]
    assert "| 0.65/0.15 | cell geometry without a run record | - | - |" in section
    assert "| 1/0.15 | cell geometry without a run record |" not in section


def test_no_misses_says_so(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(FLAVOUR_RUNS, runs)
    cards = tmp_path / "cards"
    cards.mkdir()
    shutil.copy(FLAVOUR_CARDS / "nfet_g5v0d10v5.toml", cards)
    text = _write(tmp_path, cards=cards, runs=runs)
    assert ("### Misses of nfet_g5v0d10v5\n\nEvery geometry with a run record has a card entry and no bench is left "
            "out. No signoff report was given, so the signoff errors are not checked.") in text


# garbled cards and run records

def _special_card(tmp_path, old, new):
    cards = tmp_path / "cards"
    shutil.copytree(FLAVOUR_CARDS, cards)
    path = cards / "special_nfet_01v8.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return cards


@pytest.mark.parametrize("old, new, message", [
    ('draw = "vth"', 'draw = "vht"', "draw is 'vht', not one of delvto, vth"),
    ("draw_sigma_mv = 9.512", "", "draws vth and lacks draw_sigma_mv"),
    ("draw_sigma_mv = 9.512", "draw_sigma_mv = -9.512", "draw_sigma_mv is -9.512, not above zero"),
    ("draw_sigma_mv = 9.512", 'draw_sigma_mv = "9.5"', "draw_sigma_mv is '9.5', not a finite number"),
    ("draw_sigma_mv = 9.512", "draw_sigma_mv = 9.512\nnominal_delvto_mv = 0.0", "has a nominal_delvto_mv"),
    ('draw = "vth"', "", "has draw_sigma_mv but no draw"),
    ('kit_varies = "toxe,vth0,voff"', "kit_varies = 3", "kit_varies is 3, not a list of kit parameters"),
    ('kit_varies = "toxe,vth0,voff"', 'kit_varies = "toxe, vth0"', "kit_varies is 'toxe, vth0'"),
    ('cg = "cg_gm +6.20%"', 'cg = "cg_gm high"', "left_out cg is 'cg_gm high', not a figure and its SD error"),
])
def test_a_garbled_card_field_is_refused(tmp_path, old, new, message):
    cards = _special_card(tmp_path, old, new)
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.collect(cards, FLAVOUR_RUNS)
    out = tmp_path / "devices.md"
    assert report.main(["--cards", str(cards), "--runs", str(FLAVOUR_RUNS), "--out", str(out), "--figures",
                        str(tmp_path / "figures")]) == 2
    assert not out.exists()


def test_a_delvto_draw_with_a_draw_sigma_is_refused(tmp_path):
    cards = tmp_path / "cards"
    shutil.copytree(FLAVOUR_CARDS, cards)
    path = cards / "nfet_g5v0d10v5.toml"
    path.write_text(path.read_text().replace('draw = "delvto"', 'draw = "delvto"\ndraw_sigma_mv = 9.0'))
    with pytest.raises(report.ReportError, match="draws delvto and has a draw_sigma_mv"):
        report.collect(cards, FLAVOUR_RUNS)


def test_a_card_of_an_unknown_flavour_is_refused(tmp_path):
    cards = tmp_path / "cards"
    cards.mkdir()
    text = (FLAVOUR_CARDS / "nfet_g5v0d10v5.toml").read_text()
    (cards / "nokit_nfet.toml").write_text(text.replace('flavour = "nfet_g5v0d10v5"', 'flavour = "nokit_nfet"'))
    with pytest.raises(report.ReportError, match="card of 'nokit_nfet', which has no benches"):
        report.collect(cards, FLAVOUR_RUNS)


def test_two_cards_of_one_flavour_are_refused(tmp_path):
    cards = tmp_path / "cards"
    shutil.copytree(FLAVOUR_CARDS, cards)
    shutil.copy(cards / "nfet_g5v0d10v5.toml", cards / "second.toml")
    with pytest.raises(report.ReportError, match="are both cards of nfet_g5v0d10v5"):
        report.collect(cards, FLAVOUR_RUNS)


def _special_record(tmp_path, change):
    runs = tmp_path / "runs"
    shutil.copytree(FLAVOUR_RUNS, runs)
    path = runs / "special_nfet_01v8_w0p36_l0p15.json"
    record = json.loads(path.read_text())
    change(record["fit"]["1000"])
    path.write_text(json.dumps(record))
    return runs


@pytest.mark.parametrize("change, message", [
    (lambda fit: fit["checked"]["two"].update(sf_gm="n/a"), "stage two error of sf_gm is 'n/a', not a finite number"),
    (lambda fit: fit["checked"].pop("two"), "checked has no table of stage-two errors"),
    (lambda fit: fit["means"].update(sf_gm=None), "mean error of sf_gm is None, not a finite number"),
    (lambda fit: fit["bands"]["cs_100_gm"].update(low=float("nan")), "band low of cs_100_gm is nan"),
    (lambda fit: fit["bands"]["cs_100_gm"].pop("high"), "band of cs_100_gm lacks high"),
    (lambda fit: fit.update(draw="vht"), "the fit record's draw is 'vht', not one of delvto, vth"),
    (lambda fit: fit.update(draw="delvto"), "come from different runs (draw differs)"),
    (lambda fit: fit.update(draw_sigma_mv=9.52), "come from different runs (draw_sigma_mv differs)"),
    (lambda fit: fit.update(draw_sigma_mv=None), "come from different runs (draw_sigma_mv differs)"),
    (lambda fit: fit.update(draw_sigma_mv="9.5"), "the fit record's draw_sigma_mv is '9.5', not a finite number"),
    (lambda fit: fit.update(kit_varies=["toxe", "vth0"]), "come from different runs (kit_varies differs)"),
    (lambda fit: fit.update(kit_varies=7), "the fit record: kit_varies is 7, not a list of kit parameters"),
])
def test_a_garbled_run_record_is_refused(tmp_path, change, message):
    runs = _special_record(tmp_path, change)
    with pytest.raises(report.ReportError, match=re.escape(message)):
        report.collect(FLAVOUR_CARDS, runs)


def test_a_draw_sigma_within_the_cards_digits_is_the_same_run(tmp_path):
    # the card keeps 9.512 mV, four digits of the record's 9.5123
    runs = _special_record(tmp_path, lambda fit: fit.update(draw_sigma_mv=9.5149))
    report.collect(FLAVOUR_CARDS, runs)


def test_a_record_without_the_new_fields_is_read(tmp_path):
    runs = _special_record(tmp_path, lambda fit: [fit.pop(name) for name in ("draw", "draw_sigma_mv", "kit_varies")])
    report.collect(FLAVOUR_CARDS, runs)


def test_a_garbled_miss_of_a_record_without_an_entry_is_refused(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    path = runs / "nfet_01v8_w0p42_l0p15.json"
    record = json.loads(path.read_text())
    record["fit"]["1000"]["misses"][0][1] = "large"
    path.write_text(json.dumps(record))
    out = tmp_path / "devices.md"
    assert report.main(["--cards", str(CARDS), "--runs", str(runs), "--out", str(out), "--figures",
                        str(tmp_path / "figures")]) == 2
    with pytest.raises(report.ReportError, match="miss cs_open_av of seed 1000 is 'large', not a finite number"):
        report.render(*report.collect(CARDS, runs)[:3])


def test_a_prediction_without_its_monte_carlo_is_refused(tmp_path):
    data = json.loads(FLAVOUR_SIGNOFF.read_text())
    for field in ("mc_sd", "mc_mean"):
        data["figures"].pop(f"spec.special_nfet_01v8_w0p36_l0p15.cs_100_gm.{field}")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    card_table, geometries, records, found = report.collect(FLAVOUR_CARDS, FLAVOUR_RUNS, path)
    with pytest.raises(report.ReportError, match="has sd_error_pct of cs_100_gm without its Monte Carlo rows"):
        report.render(card_table, geometries, records, found)
