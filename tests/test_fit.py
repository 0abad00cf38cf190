import math
import types

import numpy as np
import pandas as pd
import pytest

from swems import SwemsError
from swems.benches import FIGURES
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import fit
from swems.mismatch.fit import CapReached, Fitter, Stage
from swems.mismatch.standin import Sources

DEVICE = types.SimpleNamespace(sigma_vth=0.0204, label="stub device")
# SD weights of (sigma_vgs, sigma_l, sigma_id) per figure; only rout feels sigma_id
WEIGHTS = {"gm": (1.0, 2.0, 0.0), "rout": (0.2, 5.0, 600.0), "av": (0.5, 5.0, 0.0)}
TRUTH = Sources(sigma_l=2.5, sigma_vgs=24.48)


def made_up(sources, figure):
    a, b, c = WEIGHTS[figure]
    return math.sqrt((a * sources.sigma_vgs) ** 2 + (b * sources.sigma_l) ** 2 + (c * sources.sigma_id) ** 2)


def reference_for(spread_of, size=40):
    unit = np.random.default_rng(5).standard_normal(size)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    rows = [{"load": load, "sample": index, "chunk": chunk, **{figure: 1 + spread_of(figure) * unit[index] for figure in FIGURES}}
            for chunk, load in enumerate(("open", "10k")) for index in range(size)]
    return pd.DataFrame(rows)


class Stub(Fitter):
    """Fitter whose stand-in SDs come from a formula, rounded to 5 digits as if read from printed output."""

    def __init__(self, truth=TRUTH, spread=made_up, **options):
        self.spread, self.visited = spread, []
        target = (lambda figure: made_up(truth, figure)) if truth else (lambda figure: 1.0)
        super().__init__(None, DEVICE, 0.8, reference_for(target), paired=False, **options)

    def spreads(self, sources, loads, label):
        self.visited.append(sources)
        return {(load, figure): (float(f"{self.spread(sources, figure):.5g}"), 1.0) for load in loads for figure in FIGURES}


def test_stage_one_doubles_then_bisects():
    fitter = Stub()
    stage = fitter.stage_one()
    assert [sources.sigma_l for sources in fitter.visited] == [0.5, 1, 2, 4, 3, 3.5]
    assert abs(stage.errors[("open", "av")]) < fit.STAGE_ONE_TARGET
    assert stage.note == "" and stage.evaluations == 6


def test_stage_one_stops_at_the_length_bound():
    fitter = Stub(truth=Sources(sigma_l=2.5, sigma_vgs=100))
    stage = fitter.stage_one()
    assert stage.sources.sigma_l == pytest.approx(fit.length_bound_nm())
    assert 4.5 * fit.length_bound_nm() <= 1e3 * LMIN_MARGIN_UM
    assert "sigma_l bound" in stage.note


def test_accepted_limit():
    assert fit.ACCEPT == 0.035
    errors = {("open", "gm"): 0.0351, ("open", "rout"): -0.0351, ("10k", "gm"): 0.0349, ("10k", "rout"): -0.0349}
    assert fit.accepted(errors) == [(("open", "gm"), 0.0351), (("open", "rout"), -0.0351)]


@pytest.mark.parametrize("errors, first", [({"a": 0.04, "b": -0.06}, "b"), ({"a": -0.06, "b": 0.04}, "a")])
def test_accepted_worst_first(errors, first):
    assert fit.accepted(errors)[0][0] == first


def test_stage_two_moves_from_its_start():
    stage = Stub().stage_two(Sources(sigma_l=3.5), with_drain=False)
    assert stage.sources.sigma_vgs == pytest.approx(TRUTH.sigma_vgs, rel=0.05)
    assert stage.sources.sigma_l == pytest.approx(TRUTH.sigma_l, rel=0.05)
    assert stage.note == ""


def test_default_step_is_lost_in_printed_digits(monkeypatch):
    monkeypatch.setattr(fit, "DIFF_STEP", None)
    stage = Stub().stage_two(Sources(sigma_l=3.5), with_drain=False)
    assert stage.sources.sigma_vgs == pytest.approx(DEVICE.sigma_vth * 1e3)


def test_run_without_drain_source():
    result = Stub().run()
    assert not result.used_sigma_id and result.misses == []
    assert set(result.checked) == {"one", "two"}


def test_drain_source_enters_when_two_sources_miss():
    truth = Sources(sigma_l=2.5, sigma_vgs=24.48, sigma_id=0.02)
    result = Stub(truth=truth).run()
    assert result.used_sigma_id and result.misses == []
    assert result.stage_two.sources.sigma_id == pytest.approx(0.02, rel=0.1)


# two sources must bring every fitted figure inside the acceptance and the 5% aim, and every predicted one inside
# the acceptance, before sigma_id is left out
FITTED_LIMIT = min(fit.ACCEPT, fit.STAGE_TWO_TARGET)


@pytest.mark.parametrize("fitted, predicted, drain", [
    (FITTED_LIMIT + 0.001, 0.01, True), (FITTED_LIMIT - 0.001, 0.01, False), (-FITTED_LIMIT - 0.001, 0.01, True),
    (0.01, fit.ACCEPT + 0.001, True), (0.01, fit.ACCEPT - 0.001, False), (0.01, -fit.ACCEPT - 0.001, True),
])
def test_drain_source_limit(monkeypatch, fitted, predicted, drain):
    calls = []
    errors = {(load, figure): 0.01 for load in ("open", "10k") for figure in FIGURES} | {("10k", "rout"): fitted}

    def stage_two(self, start, with_drain):
        calls.append(with_drain)
        return Stage(start, errors, 10)

    monkeypatch.setattr(Stub, "stage_one", lambda self: Stage(Sources(sigma_l=1), errors, 5))
    monkeypatch.setattr(Stub, "stage_two", stage_two)
    monkeypatch.setattr(Stub, "predicted", lambda self, sources, label: {("1meg", "av"): predicted})
    result = Stub().run()
    assert calls == ([False, True] if drain else [False])
    assert result.used_sigma_id == drain
    if drain:
        assert ("cs_10k_rout" if abs(fitted) > FITTED_LIMIT else "cs_1meg_av") in result.drain_reason


def never_settles(sources, figure):
    # stage one settles at sigma_l = 2; in stage two every step still helps a little, so no tolerance is met
    if not sources.sigma_vgs:
        return sources.sigma_l / 2
    return 3 - 0.05 * math.log1p(sources.sigma_vgs)


def test_cap_is_sixty_evaluations():
    fitter = Stub(truth=None, spread=never_settles)
    assert fit.CAP == 60 and fitter.cap == 60
    result = fitter.run()
    assert result.evaluations == fitter.evaluations == 60
    assert "cap of 60 evaluations reached" in result.stage_two.note
    assert not result.used_sigma_id

    fitter.evaluate(result.stage_one.sources)
    with pytest.raises(CapReached):
        fitter.evaluate(Sources(sigma_l=1.25, sigma_vgs=3.5))
    assert fitter.evaluations == 60


def test_cap_in_stage_one_is_reported():
    fitter = Stub(truth=None, spread=lambda sources, figure: 1.2)
    try:
        result = fitter.run()
    except SwemsError as error:
        assert "60" in str(error)
    else:
        assert "cap" in result.stage_one.note
    assert fitter.evaluations == 60


def test_stage_one_ends_on_a_jump():
    fitter = Stub(truth=None, spread=lambda sources, figure: 0.8 if sources.sigma_l < 2.9 else 1.2)
    counted = fitter.evaluate
    calls = []

    def guarded(sources):
        calls.append(sources)
        if len(calls) > 500:
            raise RuntimeError(f"stage one still running after {len(calls)} calls, {fitter.evaluations} evaluations")
        return counted(sources)

    fitter.evaluate = guarded
    try:
        fitter.stage_one()
    except (SwemsError, CapReached):
        pass
    assert fitter.evaluations <= 60


def test_fitter_refuses_a_reference_without_a_fit_load():
    samples = reference_for(lambda figure: 1.0)
    with pytest.raises(fit.FitError, match="no samples at the fit loads 10k"):
        Fitter(None, DEVICE, 0.8, samples[samples["load"] == "open"], paired=False)


def test_paired_draws_need_delvto():
    with pytest.raises(fit.FitError, match="need the reference's delvto"):
        Fitter(None, DEVICE, 0.8, reference_for(lambda figure: 1.0), paired=True, nominal_delvto=0.0)
