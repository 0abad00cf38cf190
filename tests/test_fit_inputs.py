import numpy as np
import pytest

from swems import SwemsError, cli
from swems.mismatch import card, fit
from swems.mismatch.fit import Fitter
from swems.spice.runner import Runner
from test_card import ENTRY, write_card
from test_fit import BIAS, DEVICE, reference_for


@pytest.fixture
def no_runs(monkeypatch):
    def refuse(*args, **options):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(Runner, "run", refuse)
    monkeypatch.setattr(Runner, "map", refuse)


def test_fit_refuses_a_garbled_card_before_any_run(tmp_path, capsys, no_runs):
    path = tmp_path / "card.toml"
    path.write_text('flavour = "nfet_01v8\n')
    assert cli.main(["--build", str(tmp_path / "build"), "fit", "nfet_01v8", "1/0.15", "--card", str(path)]) == 2
    assert "card.toml is not a readable card" in capsys.readouterr().err


def test_fit_refuses_a_card_of_another_flavour_before_any_run(tmp_path, capsys, no_runs):
    path = write_card(tmp_path / "card.toml", flavour="special_nfet_01v8")
    assert cli.main(["--build", str(tmp_path / "build"), "fit", "nfet_01v8", "1/0.15", "--card", str(path)]) == 2
    assert "is the card of special_nfet_01v8 on sky130A, not nfet_01v8 on sky130A" in capsys.readouterr().err
    assert not (tmp_path / "build" / "run").exists()


def test_fit_refuses_a_binary_card_before_any_run(tmp_path, capsys, no_runs):
    path = tmp_path / "card.toml"
    path.write_bytes(bytes(range(256)))
    assert cli.main(["--build", str(tmp_path / "build"), "fit", "nfet_01v8", "1/0.15", "--card", str(path)]) == 2
    assert "not a readable card" in capsys.readouterr().err


def test_reference_refuses_a_sample_file_name_before_any_run(tmp_path, capsys, no_runs):
    assert cli.main(["--build", str(tmp_path / "build"), "reference", "nfet_01v8", "1/0.15", "--reference",
                     str(tmp_path / "samples.json")]) == 2
    assert "a reference sample file ends in .csv, not 'samples.json'" in capsys.readouterr().err


def test_fit_refuses_a_card_of_another_kit_before_any_run(tmp_path, capsys, no_runs):
    path = tmp_path / "card.toml"
    path.write_text(card.render("nfet_01v8", "nokit", {"w1_l0p15": ENTRY}))
    assert cli.main(["--build", str(tmp_path / "build"), "fit", "nfet_01v8", "1/0.15", "--card", str(path)]) == 2
    assert "is the card of nfet_01v8 on nokit, not nfet_01v8 on sky130A" in capsys.readouterr().err


def test_fit_refuses_a_card_whose_entry_lacks_a_key_before_any_run(tmp_path, capsys, no_runs):
    entry = {name: value for name, value in ENTRY.items() if name != "draw_seed"}
    path = write_card(tmp_path / "card.toml", entries={"w0p42_l0p15": entry | {"w": 0.42}})
    assert cli.main(["--build", str(tmp_path / "build"), "fit", "nfet_01v8", "1/0.15", "--card", str(path)]) == 2
    assert "geometry w0p42_l0p15 lacks draw_seed" in capsys.readouterr().err


def test_fitter_refuses_a_bench_of_one_sample():
    samples = reference_for(lambda name, figure: 1.0)
    samples = samples[(samples["bench"] != "cs_1meg") | (samples["sample"] == 0)]
    with pytest.raises(fit.FitError, match="the reference has no samples of cs_1meg"):
        Fitter(None, DEVICE, BIAS, samples, paired=False)


def test_fitter_refuses_paired_draws_with_a_gap_in_delvto():
    samples = reference_for(lambda name, figure: 1.0).assign(delvto0=0.001)
    samples.loc[samples.index[-1], "delvto0"] = float("nan")
    with pytest.raises(SwemsError, match="the reference lacks delvto of cs_1meg in delvto0"):
        Fitter(None, DEVICE, BIAS, samples, paired=True, nominal_delvto=0.0)


def test_fitter_takes_paired_draws_less_the_nominal():
    samples = reference_for(lambda name, figure: 1.0).assign(delvto0=0.0204 * 2 - 0.014)
    fitter = Fitter(None, DEVICE, BIAS, samples, paired=True, nominal_delvto=-0.014)
    # delvto of 2 sigma_vth over the nominal is a gate draw of -2
    assert np.all(fitter.draws["cs_open"]["sigma_vgs"] == pytest.approx(-2.0))
    assert fitter.draws["cs_open"]["sigma_vgs"].shape == (40, 1)
