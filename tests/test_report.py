import pytest

from swems import report
from swems.benches import CS_LOADS, FIGURES

NAMES = [f"cs_{load}_{figure}" for load in CS_LOADS for figure in FIGURES]


def _runs():
    band = {"low": -0.04, "high": 0.045, "sd": 1.0, "mean": 2.0}
    fitted = {"checked": {"one": dict.fromkeys(NAMES, -0.4), "two": dict.fromkeys(NAMES, 0.01)},
              "bands": dict.fromkeys(NAMES, band), "means": dict.fromkeys(NAMES, 0.001),
              "stage_one": {"sources": {"sigma_l": 6.7, "sigma_vgs": 0, "sigma_id": 0}, "note": "bound"},
              "stage_two": {"sources": {"sigma_l": 0.1, "sigma_vgs": 20.5, "sigma_id": 0.02}, "note": ""},
              "evaluations": 30, "cpu_seconds": 100.0, "wall_seconds": 20.0, "sigma_vth_kit_mv": 20.4}
    return {"reference": {"cpu_seconds": 40.0, "wall_seconds": 6.0, "samples": 1000, "seed": 1000, "vgs": 0.834, "decks": 60},
            "fit": fitted}


def _signoff(error=3.0):
    figures = {}
    for name in NAMES:
        key = f"nfet_01v8_w1_l0p15.{name}"
        figures |= {f"spec.{key}.mc_sd": 1.0, f"spec.{key}.mc_mean": 2.0, f"spec.{key}.sd": 1.03, f"spec.{key}.mean": 2.0,
                    f"{key}.sd_error_pct": error, f"{key}.mean_error_pct": 0.1}
    return {"figures": figures}


def test_report_names_the_worst_figure():
    signoff = report.signoff_figures(_signoff(), "nfet_01v8_w1_l0p15")
    signoff["cs_1meg_av"]["sd_error_pct"] = 7.5
    text = report.render("nfet_01v8", "w1_l0p15", _runs(), signoff)
    assert "7.50% (cs_1meg_av)" in text
    assert "make test" in text


def test_report_without_signoff_says_so():
    assert "signoff was not run" in report.render("nfet_01v8", "w1_l0p15", _runs())


@pytest.mark.parametrize("section", ["reference", "fit"])
def test_missing_record_fails(section):
    runs = _runs()
    del runs[section]
    with pytest.raises(report.ReportError, match=section):
        report.render("nfet_01v8", "w1_l0p15", runs)


def test_missing_signoff_figure_fails():
    figures = _signoff()
    del figures["figures"]["nfet_01v8_w1_l0p15.cs_open_av.sd_error_pct"]
    with pytest.raises(report.ReportError, match="cs_open_av.sd_error_pct"):
        report.signoff_figures(figures, "nfet_01v8_w1_l0p15")


def test_garbled_signoff_figure_fails():
    figures = _signoff()
    figures["figures"]["nfet_01v8_w1_l0p15.cs_open_av.sd_error_pct"] = "n/a"
    with pytest.raises(report.ReportError, match="not a number"):
        report.signoff_figures(figures, "nfet_01v8_w1_l0p15")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text("{not json")
    with pytest.raises(report.ReportError, match="not readable"):
        report._read(path, "run record")


def test_geometry_key_reads_back():
    assert report.key_geometry("w0p42_l0p15") == "0.42/0.15"


def test_runs_of_seed_picks_the_seed():
    record = {"reference": {"1000": {"seed": 1000}, "7000": {"seed": 7000}}, "fit": {"7000": {"n": 1}, "1000": {"n": 2}}}
    assert report.runs_of_seed(record, 7000) == {"reference": {"seed": 7000}, "fit": {"n": 1}}
    assert report.runs_of_seed(record, 1000) == {"reference": {"seed": 1000}, "fit": {"n": 2}}


def test_runs_of_a_missing_seed_fail():
    with pytest.raises(report.ReportError, match="no fit of seed 1000; it has 7000"):
        report.runs_of_seed({"reference": {"1000": {}}, "fit": {"7000": {}}}, 1000)
