import math
import types

import numpy as np
import pandas as pd
import pytest

from swems import SwemsError, benches
from swems.benches import FIT_BENCHES
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import fit
from swems.mismatch.fit import CapReached, Fitter
from swems.mismatch.standin import Sources

DEVICE = types.SimpleNamespace(flavour="nfet_01v8", w=1.0, l=0.15, vdd=1.8, temp=25.0, sigma_vth=0.0204,
                               label="stub device")
BIAS = types.SimpleNamespace(vgs=0.8)
PREDICTED = ("cs_1meg",)
# SD weights of (sigma_vgs, sigma_l, sigma_id) per figure; only rout feels sigma_id
WEIGHTS = {"gm": (1.0, 2.0, 0.0), "rout": (0.2, 5.0, 600.0), "av": (0.5, 5.0, 0.0)}
TRUTH = Sources(sigma_l=2.5, sigma_vgs=24.48)
# gate weight of gm per volt of drain coupling, in coupled()
COUPLED_GM = 2.5


def made_up(sources, figure):
    a, b, c = WEIGHTS[figure]
    return math.sqrt((a * sources.sigma_vgs) ** 2 + (b * sources.sigma_l) ** 2 + (c * sources.sigma_id) ** 2)


def coupled(sources, figure):
    a, b, c = WEIGHTS[figure]
    if figure == "gm":
        a *= abs(1 + COUPLED_GM * sources.coupling)
    return math.sqrt((a * sources.sigma_vgs) ** 2 + (b * sources.sigma_l) ** 2 + (c * sources.sigma_id) ** 2)


def reference_for(spread_of, names=FIT_BENCHES + PREDICTED, size=40):
    """Samples whose SD is spread_of(bench, figure) exactly and whose mean is 1."""
    unit = np.random.default_rng(5).standard_normal(size)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    rows = [{"bench": name, "sample": index, "chunk": chunk,
             **{figure: 1 + spread_of(name, figure) * unit[index] for figure in benches.bench(name).figures}}
            for chunk, name in enumerate(names) for index in range(size)]
    return pd.DataFrame(rows)


class Stub(Fitter):
    """Fitter whose stand-in SDs come from a formula, rounded to 5 digits as if read from printed output. The
    reference of bench B is the formula at the truth times scale[B]."""

    def __init__(self, truth=TRUTH, spread=made_up, scale=None, names=FIT_BENCHES + PREDICTED, **options):
        self.spread, self.visited, self.labels = spread, [], []
        scale = scale or {}
        if truth:
            target = lambda name, figure: spread(truth, figure) * scale.get(name, 1.0)
        else:
            target = lambda name, figure: 1.0
        options.setdefault("paired", False)
        super().__init__(None, DEVICE, BIAS, reference_for(target, names), **options)

    def spreads(self, sources, names, label):
        self.visited.append(sources)
        self.labels.append(label)
        return {(name, figure): (float(f"{self.spread(sources, figure):.5g}"), 1.0)
                for name in names for figure in benches.bench(name).figures}


def test_stage_one_doubles_then_bisects():
    fitter = Stub()
    stage = fitter.stage_one()
    assert [sources.sigma_l for sources in fitter.visited] == [0.5, 1, 2, 4, 3, 3.5]
    assert all(abs(stage.errors[(name, "av")]) < fit.STAGE_ONE_TARGET for name in FIT_BENCHES)
    assert stage.note == "" and stage.evaluations == 6


def test_stage_one_evaluates_only_the_fit_benches():
    fitter = Stub()
    fitter.stage_one()
    assert fitter.history and all(names == FIT_BENCHES for _, _, names in fitter.history)


def test_stage_one_stops_at_the_length_bound():
    fitter = Stub(truth=Sources(sigma_l=2.5, sigma_vgs=100))
    stage = fitter.stage_one()
    assert stage.sources.sigma_l == pytest.approx(fit.length_bound_nm())
    assert 5.6 * fit.length_bound_nm() == pytest.approx(1e3 * LMIN_MARGIN_UM)
    assert "sigma_l bound" in stage.note


def test_accepted_limit():
    assert fit.ACCEPT == 0.035
    errors = {("cs_open", "gm"): 0.0351, ("cs_open", "rout"): -0.0351, ("cs_10k", "gm"): 0.0349,
              ("cs_10k", "rout"): -0.0349}
    assert fit.accepted(errors) == [(("cs_open", "gm"), 0.0351), (("cs_open", "rout"), -0.0351)]


@pytest.mark.parametrize("errors, first", [({"a": 0.04, "b": -0.06}, "b"), ({"a": -0.06, "b": 0.04}, "a")])
def test_accepted_worst_first(errors, first):
    assert fit.accepted(errors)[0][0] == first


def test_stage_two_moves_from_its_start():
    stage = Stub().stage_two(Sources(sigma_l=3.5), with_drain=False)
    assert stage.sources.sigma_vgs == pytest.approx(TRUTH.sigma_vgs, rel=0.01)
    assert stage.sources.sigma_l == pytest.approx(TRUTH.sigma_l, rel=0.01)
    assert stage.note == ""


# drain coupling

def coupled_stub(coupling):
    return Stub(truth=Sources(sigma_vgs=24.48, coupling=coupling), spread=coupled)


@pytest.mark.parametrize("coupling", [0.397, -0.3])
def test_stage_two_reaches_the_drain_coupling(coupling):
    stage = coupled_stub(coupling).stage_two(Sources(sigma_l=2.5), with_drain=False)
    assert stage.sources.coupling == pytest.approx(coupling, rel=0.02)
    assert stage.sources.sigma_vgs == pytest.approx(24.48, rel=0.02)


def test_stage_two_starts_the_coupling_at_the_previous_stage(monkeypatch):
    fitter = coupled_stub(0.397)
    monkeypatch.setattr(fitter, "coupling_start", lambda names: pytest.fail("a fresh coupling start was taken"))
    stage = fitter.stage_two(Sources(sigma_l=2.5, coupling=0.3), with_drain=False)
    assert stage.sources.coupling == pytest.approx(0.397, rel=0.02)


def test_coupling_of_a_truth_without_it_stays_near_zero():
    stage = coupled_stub(0.0).stage_two(Sources(sigma_l=2.5), with_drain=False)
    assert abs(stage.sources.coupling) < 0.01
    assert stage.sources.sigma_vgs == pytest.approx(24.48, rel=0.01)


# checked by hand: the gate source at its scale gives a gm SD of 20.4 at coupling 0 and 71.4 at 1, so a reference
# of 24.48 * (1 + 2.5 * 0.397) = 48.7764 starts at (48.7764 - 20.4) / 51 = 0.55640, one of 24.48 at 0.08, and one at
# 5.05 /V at 6.14, over the bound
@pytest.mark.parametrize("truth, start", [(0.397, 0.55640), (0.0, 0.08), (5.05, 5.0)])
def test_coupling_start_by_hand(truth, start):
    fitter = coupled_stub(truth)
    assert fitter.coupling_start(FIT_BENCHES) == pytest.approx(start, abs=1e-4)
    assert fitter.evaluations == 2


def test_coupling_start_without_a_coupled_figure_is_zero():
    assert Stub().coupling_start(FIT_BENCHES) == 0.0


# a truth of -5.05 /V from a start of 0 may settle at +4.24, where the stub's gm SD is the same
@pytest.mark.parametrize("truth, start, end", [(5.05, 4.9, 5.0), (-5.05, -4.9, -5.0), (5.05, 0.0, 5.0),
                                               (-5.05, 0.0, None)])
def test_coupling_stays_inside_its_bounds(truth, start, end):
    assert fit.COUPLING_MAX == 5.0
    stage = coupled_stub(truth).stage_two(Sources(sigma_l=2.5, coupling=start), with_drain=False)
    assert abs(stage.sources.coupling) <= fit.COUPLING_MAX
    if end is not None:
        assert stage.sources.coupling == pytest.approx(end, abs=0.01)


def bent(sources, figure):
    # not linear in the variances, so the linear start lands off the truth and least squares has to move
    return made_up(sources, figure) * (1 + 0.004 * sources.sigma_vgs)


@pytest.mark.parametrize("step, moves", [(fit.DIFF_STEP, True), (None, False)])
def test_default_step_is_lost_in_printed_digits(monkeypatch, step, moves):
    monkeypatch.setattr(fit, "DIFF_STEP", step)
    fitter = Stub(spread=bent)
    start = fitter.linear_start(FIT_BENCHES, ("sigma_l", "sigma_vgs"))
    assert math.sqrt(start["sigma_vgs"]) * DEVICE.sigma_vth * 1e3 != pytest.approx(TRUTH.sigma_vgs, rel=0.01)
    stage = fitter.stage_two(Sources(sigma_l=3.5), with_drain=False)
    assert (stage.sources.sigma_vgs == pytest.approx(TRUTH.sigma_vgs, rel=0.01)) == moves
    if not moves:
        assert stage.sources.sigma_vgs == pytest.approx(math.sqrt(start["sigma_vgs"]) * DEVICE.sigma_vth * 1e3)


@pytest.mark.parametrize("share, stops", [(1.001, True), (0.999, False)])
def test_stage_two_stops_within_the_stop_error(monkeypatch, share, stops):
    # the first point of least squares comes after the two shares and the coupling start
    probe = Stub(spread=bent)
    probe.stage_two(Sources(sigma_l=3.5), with_drain=False)
    first, size, _ = probe.history[3]
    monkeypatch.setattr(fit, "STOP_ERROR", size * share)
    fitter = Stub(spread=bent)
    stage = fitter.stage_two(Sources(sigma_l=3.5), with_drain=False)
    assert (stage.evaluations == 4) == stops
    assert (stage.sources == first) == stops


def test_run_without_drain_source():
    result = Stub().run()
    assert not result.used_sigma_id and result.misses == []
    assert set(result.checked) == {"one", "two"}
    assert result.fitted == FIT_BENCHES and result.left_out == {} and not result.failed
    assert {name for name, _ in result.checked["two"]} == set(FIT_BENCHES + PREDICTED)


def test_drain_source_enters_when_two_sources_miss():
    truth = Sources(sigma_l=2.5, sigma_vgs=24.48, sigma_id=0.02)
    result = Stub(truth=truth).run()
    assert result.used_sigma_id and result.misses == []
    assert result.stage_two.sources.sigma_id == pytest.approx(0.02, rel=0.1)
    assert result.drain_reason.endswith("with two sources, a fitted figure over 5%")


@pytest.mark.xfail(strict=True, reason="measured: stage two of two sources and the coupling slides to sigma_vgs "
                                       "4.34 mV, coupling 3.44 /V and sigma_l 2.93 nm and spends the cap of 60, so "
                                       "sigma_id never enters; the fit fails with a worst SD error of 40%")
def test_drain_source_enters_beside_a_coupling():
    truth = Sources(sigma_vgs=24.48, sigma_id=0.04, coupling=0.3)
    result = Stub(truth=truth, spread=coupled).run()
    assert result.used_sigma_id and not result.failed
    assert result.stage_two.sources.sigma_vgs == pytest.approx(truth.sigma_vgs, rel=0.05)


def test_drain_source_enters_before_a_fit_bench_is_left_out():
    truth = Sources(sigma_l=2.5, sigma_vgs=24.48, sigma_id=0.02)
    result = Stub(truth=truth).run()
    assert result.used_sigma_id
    assert result.fitted == FIT_BENCHES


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


def test_fitter_refuses_a_reference_without_a_fit_bench():
    samples = reference_for(lambda name, figure: 1.0)
    with pytest.raises(fit.FitError, match="the reference has no samples of the fit benches cs_10k"):
        Fitter(None, DEVICE, BIAS, samples[samples["bench"] != "cs_10k"], paired=False)


def test_fitter_leaves_the_mirror_benches_to_the_check():
    samples = reference_for(lambda name, figure: 1.0, names=FIT_BENCHES + ("ota5",))
    assert Fitter(None, DEVICE, BIAS, samples, paired=False).names == FIT_BENCHES


def test_paired_draws_need_delvto():
    with pytest.raises(SwemsError, match="holds threshold draws as neither of delvto, vth"):
        Fitter(None, DEVICE, BIAS, reference_for(lambda name, figure: 1.0), paired=True, nominal_delvto=0.0)


@pytest.mark.parametrize("nominal", [None, float("nan")])
def test_paired_draws_need_the_nominal_delvto(nominal):
    with pytest.raises(fit.FitError, match="paired draws need the nominal delvto of stub device"):
        Fitter(None, DEVICE, BIAS, reference_for(lambda name, figure: 1.0), paired=True, nominal_delvto=nominal)


def test_paired_gate_draws_take_off_the_nominal_delvto():
    # delvto of 14 mV over a nominal of -14 mV is a 28 mV draw, which is -1.4 units of a 20 mV sigma_vth
    assert fit.gate_draws([0.014], -0.014, 0.020)[0] == pytest.approx(-1.4)
