import pytest

from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import fit, standin
from swems.mismatch.standin import Sources
from test_fit import Stub, made_up


def test_length_bound_leaves_five_point_six_sigma():
    assert fit.length_bound_nm() == pytest.approx(1e3 * LMIN_MARGIN_UM / 5.6)


def test_draw_below_the_widened_bin_is_refused():
    draws = {"sigma_l": [0.0, -5.7], "sigma_vgs": [0.0, 0.0], "sigma_id": [0.0, 0.0]}
    bound = fit.length_bound_nm()
    assert standin.copies_for("open", Sources(sigma_l=bound), draws, 0.15, 0, 1, 0.12)[0].l == 0.15
    with pytest.raises(fit.SwemsError, match="sample 1 draws L"):
        standin.copies_for("open", Sources(sigma_l=bound), draws, 0.15, 0, 2, 0.12)


def test_drain_source_enters_for_a_fitted_miss_under_the_aim():
    # two sources leave rout at about 4.2%, between the 3.5% acceptance and the 5% aim
    truth = Sources(sigma_l=2.5, sigma_vgs=24.48, sigma_id=0.011)
    fitter = Stub(truth=truth, spread=made_up)
    result = fitter.run()
    assert result.used_sigma_id
    assert "fitted figure over the 3.5% acceptance" in result.drain_reason
    assert not result.misses


def test_drain_source_stays_out_when_two_sources_hold():
    result = Stub().run()
    assert not result.used_sigma_id and result.drain_reason == ""
