import math

import numpy as np
import pandas as pd
import pytest

from swems import cli
from swems.mismatch import reference

ENTRY = {"sigma_vgs_mv": 20.0, "w": 1.0, "l": 0.15}


def _bench(name, spread_mv, size=100):
    # pairs (2i, 2i+1) differ by exactly +-spread, so the SD of the differences is spread by hand
    delvto = np.array([value for index in range(size // 2)
                       for value in (0.0, (1 if index % 2 else -1) * spread_mv * 1e-3)])
    return pd.DataFrame({"bench": name, "sample": range(size), "chunk": 0, "delvto0": delvto,
                         "gm": 1.0, "rout": 1.0, "av": 1.0})


def _frame(spread_mv, names=("cs_open",)):
    return pd.concat([_bench(name, spread_mv) for name in names], ignore_index=True)


def test_pair_error_by_hand():
    spread = 20.0 * math.sqrt(2) * 1.05
    # SD over the 50 differences of +-spread uses ddof 1
    measured = spread * math.sqrt(50 / 49)
    assert cli.pair_error(ENTRY, _frame(spread)) == pytest.approx(20.0 * math.sqrt(2) / measured - 1, rel=1e-9)


def test_pair_error_catches_a_missing_root_two():
    frame = _frame(20.0 * math.sqrt(2) / math.sqrt(50 / 49))
    assert abs(cli.pair_error(ENTRY, frame)) < 1e-9
    assert cli.pair_error(dict(ENTRY, sigma_vgs_mv=20.0 / math.sqrt(2)), frame) == pytest.approx(1 / math.sqrt(2) - 1)


def test_pair_error_pools_the_single_device_benches():
    # 200 differences of +-spread over cs_open, sf, cg and par1
    names = ("cs_open", "sf", "cg", "par1")
    spread = 20.0 * math.sqrt(2) / math.sqrt(200 / 199)
    assert abs(cli.pair_error(ENTRY, _frame(spread, names))) < 1e-9


def test_pair_error_leaves_out_benches_of_several_devices():
    spread = 20.0 * math.sqrt(2) / math.sqrt(50 / 49)
    # delvto0 of the first device of a parallel bench or of the OTA is no pair draw of one device, so a wild one
    # there must not move the row
    several = [_bench(name, 500.0).assign(delvto1=0.0, delvto2=0.0, delvto3=0.0) for name in ("par2", "par8", "ota5")]
    frame = pd.concat([_frame(spread), *several], ignore_index=True)
    assert abs(cli.pair_error(ENTRY, frame)) < 1e-9


def test_pair_error_takes_the_samples_in_order():
    spread = 20.0 * math.sqrt(2) / math.sqrt(50 / 49)
    frame = _frame(spread)
    shuffled = frame.sample(frac=1.0, random_state=3)
    assert cli.pair_error(ENTRY, shuffled) == pytest.approx(cli.pair_error(ENTRY, frame), abs=1e-12)


def test_pair_error_needs_delvto():
    with pytest.raises(reference.ReferenceError, match="holds threshold draws as neither of delvto, vth"):
        cli.pair_error(ENTRY, _frame(1.0).drop(columns="delvto0"))


def test_pair_error_reads_op_vth_draws():
    frame = _frame(20.0 * math.sqrt(2) / math.sqrt(50 / 49))
    assert cli.pair_error(ENTRY, frame.rename(columns={"delvto0": "vth0"})) == pytest.approx(
        cli.pair_error(ENTRY, frame), abs=1e-12)


def test_pair_error_refuses_delvto_of_the_old_name():
    with pytest.raises(reference.ReferenceError, match="holds threshold draws as neither of delvto, vth"):
        cli.pair_error(ENTRY, _frame(1.0).rename(columns={"delvto0": "delvto"}))


def test_check_without_reference_fails(tmp_path, capsys):
    card = tmp_path / "card.toml"
    card.write_text('flavour = "nfet_01v8"\nkit = "sky130A"\n\n[geometry.w1_l0p15]\nw = 1.0\nl = 0.15\nvgs = 0.834\n'
                    'sigma_l_nm = 0.0\nsigma_vgs_mv = 20.0\nsigma_id = 0.0\nsamples = 1000\nreference_seed = 1000\n'
                    'draw_seed = 2000\ndraws = "paired"\nrun = "x"\nngspice = "45"\n')
    status = cli.main(["--build", str(tmp_path / "build"), "--quiet", "check", "nfet_01v8", "1/0.15", "--card",
                       str(card)])
    assert status == 2
    assert "no reference samples" in capsys.readouterr().err


CARD = ('flavour = "nfet_01v8"\nkit = "sky130A"\n\n[geometry.w1_l0p15]\nw = 1.0\nl = 0.15\nvgs = 0.834\n'
        'sigma_l_nm = 0.0\nsigma_vgs_mv = 20.0\nsigma_id = 0.0\nsamples = 100\nreference_seed = 1000\n'
        'draw_seed = 2000\ndraws = "paired"\nrun = "x"\nngspice = "45"\nbenches = "cs_open"\n')


@pytest.mark.parametrize("words, status", [([], 2), (["--no-pair"], 0)])
def test_check_refuses_a_reference_without_delvto_for_its_pair_row(monkeypatch, tmp_path, capsys, words, status):
    spread = np.linspace(1, 2, 100)
    frame = _frame(1.0).drop(columns="delvto0").assign(gm=spread, rout=spread, av=spread)
    # the predictions are the reference's own spreads, so only the pair row is at stake
    monkeypatch.setattr(cli.reference, "load_for", lambda path, device, vgs: (frame, 1000))
    monkeypatch.setattr(cli, "_predicted", lambda device, runner, entry, samples, seed, names, mirror_sources:
                        cli.fit.reference_spreads(frame, names))
    path = tmp_path / "card.toml"
    path.write_text(CARD)
    assert cli.main(["--build", str(tmp_path / "build"), "check", "nfet_01v8", "1/0.15", "--card", str(path),
                     *words]) == status
    captured = capsys.readouterr()
    if status:
        assert captured.err == ("swems: error: the reference holds threshold draws as neither of delvto, vth; it needs "
                                "one\n")
    else:
        assert "pair" not in captured.out and "all 3 figures within 10%" in captured.out
