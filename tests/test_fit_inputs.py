import pytest

from swems import cli
from swems.spice.runner import Runner
from test_card import write_card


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
