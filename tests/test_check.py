import math

import numpy as np
import pandas as pd
import pytest

from swems import cli
from swems.mismatch import reference


def _frame(spread_mv):
    # pairs (2i, 2i+1) differ by exactly +-spread, so the SD of the differences is spread by hand
    delvto = np.array([value for index in range(50) for value in (0.0, (1 if index % 2 else -1) * spread_mv * 1e-3)])
    return pd.DataFrame({"load": "open", "sample": range(100), "chunk": 0, "delvto": delvto,
                         "gm": 1.0, "rout": 1.0, "av": 1.0})


def test_pair_error_by_hand():
    entry = {"sigma_vgs_mv": 20.0, "w": 1.0, "l": 0.15}
    spread = 20.0 * math.sqrt(2) * 1.05
    # SD over the 50 differences of +-spread uses ddof 1
    measured = spread * math.sqrt(50 / 49)
    assert cli.pair_error(entry, _frame(spread)) == pytest.approx(20.0 * math.sqrt(2) / measured - 1, rel=1e-9)


def test_pair_error_catches_a_missing_root_two():
    entry = {"sigma_vgs_mv": 20.0, "w": 1.0, "l": 0.15}
    frame = _frame(20.0 * math.sqrt(2) / math.sqrt(50 / 49))
    assert abs(cli.pair_error(entry, frame)) < 1e-9
    assert cli.pair_error(dict(entry, sigma_vgs_mv=20.0 / math.sqrt(2)), frame) == pytest.approx(1 / math.sqrt(2) - 1)


def test_pair_error_needs_delvto():
    with pytest.raises(reference.ReferenceError, match="no delvto"):
        cli.pair_error({"sigma_vgs_mv": 20.0, "w": 1.0, "l": 0.15}, _frame(1.0).drop(columns="delvto"))


def test_check_without_reference_fails(tmp_path, capsys):
    card = tmp_path / "card.toml"
    card.write_text('flavour = "nfet_01v8"\nkit = "sky130A"\n\n[geometry.w1_l0p15]\nw = 1.0\nl = 0.15\nvgs = 0.834\n'
                    'sigma_l_nm = 0.0\nsigma_vgs_mv = 20.0\nsigma_id = 0.0\nsamples = 1000\nreference_seed = 1000\n'
                    'draw_seed = 2000\ndraws = "paired"\nrun = "x"\nngspice = "45"\n')
    status = cli.main(["--build", str(tmp_path / "build"), "--quiet", "check", "nfet_01v8", "1/0.15", "--card", str(card)])
    assert status == 2
    assert "no reference samples" in capsys.readouterr().err
