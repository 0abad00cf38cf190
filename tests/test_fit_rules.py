import pytest

from swems.kit.library import LMIN_MARGIN_UM
from swems import cli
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


def test_stage_one_stops_just_inside_ten_percent():
    # made-up Av spread that crosses the 10% limit between the first two points
    spreads = {0.5: 0.8995, 1.0: 0.9005}
    stub = Stub(truth=None, spread=lambda sources, figure: spreads.get(sources.sigma_l, 1.0))
    stage = stub.stage_one()
    assert [sources.sigma_l for sources in stub.visited] == [0.5, 1.0]
    assert stage.errors[("open", "av")] == pytest.approx(-0.0995, abs=1e-4)


@pytest.mark.parametrize("error, misses", [(0.1001, 1), (-0.1001, 1), (0.0999, 0), (-0.0999, 0)])
def test_own_check_limit(error, misses):
    assert len(fit.accepted({("open", "gm"): error}, cli.CHECK_LIMIT)) == misses
