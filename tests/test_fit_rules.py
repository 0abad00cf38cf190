import json
import math
import types

import numpy as np
import pytest

from swems import benches, cli
from swems.benches import FIT_BENCHES
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import card, fit, standin
from swems.mismatch.device import Device
from swems.mismatch.fit import Stage
from swems.mismatch.standin import Sources
from test_fit import DEVICE, TRUTH, Stub

SMALL = 0.01


def test_length_bound_leaves_five_point_six_sigma():
    assert fit.length_bound_nm() == pytest.approx(1e3 * LMIN_MARGIN_UM / 5.6)


def test_draw_below_the_widened_bin_is_refused():
    device = types.SimpleNamespace(flavour="nfet_01v8", w=1.0, l=0.15, lmin_um=0.12)
    draws = {"sigma_l": np.array([[0.0], [-5.7]]), "sigma_vgs": np.zeros((2, 1)), "sigma_id": np.zeros((2, 1))}
    sources = Sources(sigma_l=fit.length_bound_nm())
    assert standin.copies_for(device, "cs_open", sources, draws, 0, 1)[0].parts[0].l == 0.15
    with pytest.raises(fit.SwemsError, match="sample 1 draws L"):
        standin.copies_for(device, "cs_open", sources, draws, 0, 2)


def test_drain_source_stays_out_when_two_sources_hold():
    result = Stub().run()
    assert not result.used_sigma_id and result.drain_reason == ""


def test_stage_one_stops_just_inside_ten_percent():
    # made-up Av spread that crosses the 10% limit between the first two points
    spreads = {0.5: 0.8995, 1.0: 0.9005}
    stub = Stub(truth=None, spread=lambda sources, figure: spreads.get(sources.sigma_l, 1.0))
    stage = stub.stage_one()
    assert [sources.sigma_l for sources in stub.visited] == [0.5, 1.0]
    assert stage.errors[("cs_open", "av")] == pytest.approx(-0.0995, abs=1e-4)


@pytest.mark.parametrize("error, misses", [(0.1001, 1), (-0.1001, 1), (0.0999, 0), (-0.0999, 0)])
def test_own_check_limit(error, misses):
    assert len(fit.accepted({("cs_open", "gm"): error}, cli.CHECK_LIMIT)) == misses


# linear start of stage two

def test_variance_shares_by_hand():
    fitter = Stub()
    shares = fitter.variance_shares("sigma_vgs")
    # sigma_vgs alone at its scale of sigma_vth, 20.4 mV, through the gm weight of 1 and the rout weight of 0.2
    assert shares[("cs_open", "gm")] == pytest.approx(20.4 ** 2, rel=1e-4)
    assert shares[("sf", "rout")] == pytest.approx((0.2 * 20.4) ** 2, rel=1e-4)
    assert set(shares) == {(name, figure) for name in FIT_BENCHES for figure in fit.FIGURES}
    assert fitter.evaluations == 1
    fitter.variance_shares("sigma_vgs")
    assert fitter.evaluations == 1


def test_linear_start_meets_a_formula_whose_variances_add():
    start = Stub().linear_start(FIT_BENCHES, ("sigma_l", "sigma_vgs"))
    assert math.sqrt(start["sigma_vgs"]) * DEVICE.sigma_vth * 1e3 == pytest.approx(TRUTH.sigma_vgs, rel=1e-3)
    assert math.sqrt(start["sigma_l"]) * fit.length_bound_nm() == pytest.approx(TRUTH.sigma_l, rel=1e-3)


@pytest.mark.parametrize("truth, sources", [(Sources(sigma_vgs=24.48), ("sigma_vgs",)),
                                            (Sources(sigma_vgs=24.48, sigma_id=0.02), ("sigma_vgs", "sigma_id"))])
def test_linear_start_without_a_length_source(truth, sources):
    fitter = Stub(truth=truth)
    start = fitter.linear_start(FIT_BENCHES, sources)
    assert sorted(start) == sorted(sources) and sorted(key[0] for key in fitter.shares) == sorted(sources)
    assert fitter.evaluations == len(sources)
    assert math.sqrt(start["sigma_vgs"]) * DEVICE.sigma_vth * 1e3 == pytest.approx(truth.sigma_vgs, rel=1e-3)
    if "sigma_id" in sources:
        assert math.sqrt(start["sigma_id"]) * fit.SIGMA_ID_START == pytest.approx(truth.sigma_id, rel=1e-3)


def test_stage_two_reaches_the_truth_in_few_evaluations():
    fitter = Stub()
    one = fitter.stage_one()
    two = fitter.stage_two(one.sources, with_drain=False)
    assert two.sources.sigma_vgs == pytest.approx(TRUTH.sigma_vgs, rel=0.01)
    assert two.sources.sigma_l == pytest.approx(TRUTH.sigma_l, rel=0.01)
    assert max(map(abs, two.errors.values())) < 0.01
    # measured: 2 shares, the coupling start and the linear start, which is already within 1%, after 6 of stage one
    assert two.evaluations - one.evaluations <= 6 < fit.CAP

    # least squares begins at the linear start, with the coupling of the coupling start
    first = fitter.history[one.evaluations + 3][0]
    assert first.sigma_vgs == pytest.approx(TRUTH.sigma_vgs, rel=1e-3)
    assert first.sigma_l == pytest.approx(TRUTH.sigma_l, rel=1e-3)
    assert fitter.history[one.evaluations + 1][0].coupling == 1.0 and first.coupling == 0


def values_of(sources):
    return [sources.sigma_l, sources.sigma_vgs, sources.sigma_id]


def test_stage_two_with_drain_reaches_the_truth_in_few_evaluations():
    truth = Sources(sigma_l=2.5, sigma_vgs=24.48, sigma_id=0.02)
    fitter = Stub(truth=truth)
    two = fitter.stage_two(Sources(sigma_l=1), with_drain=True)
    assert values_of(two.sources) == pytest.approx(values_of(truth), rel=0.01)
    # measured: 3 shares, the coupling start and the linear start
    assert two.evaluations <= 8 < fit.CAP


# fit benches that miss

@pytest.mark.parametrize("scale, dropped, kept", [({"sf": 1.12, "cg": 1.05}, "sf", "cg"),
                                                  ({"sf": 1.05, "cg": 1.12}, "cg", "sf")])
def test_worst_fit_bench_is_left_out(scale, dropped, kept):
    fitter = Stub(scale=scale)
    result = fitter.run()
    assert result.fitted == tuple(name for name in FIT_BENCHES if name != dropped)
    assert list(result.left_out) == [dropped]
    figure, error = result.left_out[dropped]
    # every bench shares one stand-in SD, so the left-out bench misses by the fitted scale over its own
    fitted = 1 + result.checked["two"][("cs_open", figure)]
    assert error == pytest.approx(fitted / 1.12 - 1, abs=1e-4)
    assert abs(result.checked["two"][(kept, "gm")]) < fit.ACCEPT
    assert not result.failed
    assert [kind for _, _, kind in result.misses] == ["left out"] * 3


@pytest.mark.parametrize("scale, order", [({"sf": 1.2, "cg": 1.08}, ["sf", "cg"]),
                                          ({"sf": 1.08, "cg": 1.2}, ["cg", "sf"])])
def test_two_fit_benches_leave_worst_first(monkeypatch, scale, order):
    fitter = Stub(scale=scale)
    started = []
    first = fitter.linear_start

    def spied(names, sources, coupling=0.0):
        started.append(tuple(names))
        return first(names, sources, coupling)

    monkeypatch.setattr(fitter, "linear_start", spied)
    result = fitter.run()
    fitted_sets = list(dict.fromkeys(started))
    assert fitted_sets == [FIT_BENCHES, tuple(name for name in FIT_BENCHES if name != order[0]), ("cs_open", "cs_10k")]
    assert result.fitted == ("cs_open", "cs_10k") and not result.failed
    assert set(result.left_out) == set(order)
    assert result.left_out[order[0]][1] == pytest.approx(1 / 1.2 - 1, abs=0.002)
    assert result.left_out[order[1]][1] == pytest.approx(1 / 1.08 - 1, abs=0.002)


def lopsided(sources, figure):
    # gm against rout and av in a fixed ratio that no sources can change
    return sources.sigma_vgs * (1.0 if figure == "gm" else 1.25) + 0.01 * sources.sigma_l


def test_fit_whose_cs_benches_miss_keeps_them_and_fails():
    fitter = Stub(truth=None, spread=lopsided, fit_benches=("cs_open", "cs_10k"))
    result = fitter.run()
    assert result.fitted == ("cs_open", "cs_10k")
    assert result.failed
    kinds = {kind for _, _, kind in result.misses}
    assert "fitted" in kinds and "left out" not in kinds
    with pytest.raises(card.CardError, match="missed on a bench that it kept"):
        card.entry_of(result, "swems fit")


@pytest.mark.parametrize("scale, failed, left_out", [({"cs_open": 1.12}, True, set()),
                                                      ({"sf": 1.12}, False, {"sf"})])
def test_cs_bench_that_misses_stays_and_sf_leaves(scale, failed, left_out):
    result = Stub(scale=scale).run()
    assert result.failed == failed
    assert set(result.fitted) == set(FIT_BENCHES) - left_out
    assert {name for (name, _), _, kind in result.misses if kind == "left out"} == left_out
    if failed:
        assert {name for (name, _), _, kind in result.misses if kind == "fitted"} == {"cs_open"}


def test_fit_that_keeps_every_bench_does_not_fail():
    result = Stub().run()
    assert result.fitted == FIT_BENCHES and not result.failed and result.left_out == {}


# sigma_id entry and acceptance, with planned SD errors

class Planned(Stub):
    """Stub whose stages are skipped: stage two of two sources misses its kept figures by `two_sources`, every stage
    two by `stage_two_errors(names)`, and the checks of both stages return `final`. The linear model misses the
    planned `linear` benches."""

    def __init__(self, two_sources=None, final=None, stage_two_errors=None, linear=(), **options):
        super().__init__(**options)
        self.two_sources, self.final = two_sources or {}, final or {}
        self.stage_two_errors = stage_two_errors or (lambda names: {})
        self.linear = list(linear)
        self.calls = []

    def stage_one(self):
        return Stage(Sources(sigma_l=1), {}, 5)

    def linear_misses(self, sources):
        return self.linear

    def stage_two(self, start, with_drain, names=None):
        names = tuple(names or self.fit_benches)
        self.calls.append((with_drain, names))
        errors = {(name, figure): SMALL for name in names for figure in benches.bench(name).figures}
        if not with_drain:
            errors |= {key: error for key, error in self.two_sources.items() if key[0] in names}
        return Stage(Sources(sigma_l=1, sigma_vgs=20), errors | self.stage_two_errors(names), 10)

    def spreads(self, sources, names, label):
        return {key: (self.target[key][0] * (1 + self.final.get(key, 0.0)), self.target[key][1])
                for key in self.target if key[0] in names}


@pytest.mark.parametrize("key, error, drain", [
    (("cs_10k", "rout"), 0.0499, False), (("cs_10k", "rout"), 0.0501, True), (("cs_10k", "rout"), -0.0501, True),
    (("cs_open", "av"), -0.0499, False), (("cs_open", "av"), -0.0501, True),
])
def test_drain_source_enters_over_five_percent(key, error, drain):
    assert fit.DRAIN_ENTRY == 0.05
    fitter = Planned(two_sources={key: error})
    result = fitter.run()
    assert [with_drain for with_drain, _ in fitter.calls] == ([False, True] if drain else [False])
    assert result.used_sigma_id == drain and not result.failed
    entry = card.entry_of(result, "swems fit")
    assert entry["sigma_id_used"] == drain
    if drain:
        assert result.drain_reason == f"{fit.name_of(key)} was {error:+.2%} with two sources, a fitted figure over 5%"
        assert entry["sigma_id_reason"] == result.drain_reason
    else:
        assert entry["sigma_id_reason"] == "two sources held every bench kept"


def test_predicted_figure_over_five_percent_brings_in_no_drain_source():
    # every check of the fit sees cs_1meg Av at +8%
    fitter = Planned(final={("cs_1meg", "av"): 0.08})
    result = fitter.run()
    assert fitter.calls == [(False, FIT_BENCHES)]
    assert not result.used_sigma_id and not result.failed
    assert result.misses == [(("cs_1meg", "av"), pytest.approx(0.08), "predicted")]


@pytest.mark.parametrize("errors, named", [
    ({("cs_open", "gm"): 0.06, ("sf", "av"): -0.09}, "sf_av"),
    ({("cs_open", "gm"): 0.09, ("sf", "av"): -0.06}, "cs_open_gm"),
])
def test_drain_reason_names_the_worst_figure(errors, named):
    result = Planned(two_sources=errors).run()
    assert result.drain_reason.startswith(f"{named} was ")


def sf_misses(names):
    return {("sf", "gm"): 0.08} if "sf" in names else {}


def test_bench_that_three_sources_miss_leaves_before_stage_two_and_brings_in_no_drain_source():
    fitter = Planned(two_sources={("sf", "gm"): 0.08}, final={("sf", "gm"): 0.08}, stage_two_errors=sf_misses,
                     linear=[("sf", "gm", 0.08)])
    result = fitter.run()
    assert fitter.calls == [(False, ("cs_open", "cs_10k", "cg"))]
    assert not result.used_sigma_id and result.fitted == ("cs_open", "cs_10k", "cg")
    assert result.left_out == {"sf": ("gm", pytest.approx(0.08))}


def test_drain_source_enters_before_a_bench_that_two_sources_miss_leaves():
    fitter = Planned(two_sources={("sf", "gm"): 0.08}, final={("sf", "gm"): 0.08}, stage_two_errors=sf_misses)
    result = fitter.run()
    assert fitter.calls == [(False, FIT_BENCHES), (True, FIT_BENCHES), (True, ("cs_open", "cs_10k", "cg"))]
    assert result.used_sigma_id
    assert result.drain_reason == "sf_gm was +8.00% with two sources, a fitted figure over 5%"
    assert result.left_out == {"sf": ("gm", pytest.approx(0.08))}


@pytest.mark.parametrize("cs_error", [0.05, 0.03])
def test_worse_cs_bench_stays_while_sf_leaves(cs_error):
    # cs_10k misses by more or less than sf, and only sf may leave
    planned = {("cs_10k", "gm"): cs_error, ("sf", "av"): 0.04}

    def misses(names):
        return {key: error for key, error in planned.items() if key[0] in names}

    fitter = Planned(final=planned, stage_two_errors=misses)
    result = fitter.run()
    assert fitter.calls == [(False, FIT_BENCHES), (False, ("cs_open", "cs_10k", "cg"))]
    assert result.fitted == ("cs_open", "cs_10k", "cg")
    assert result.left_out["sf"] == ("av", pytest.approx(0.04))
    assert result.failed == (cs_error > fit.ACCEPT)


def test_run_asks_the_linear_model_with_three_sources(monkeypatch):
    fitter = Stub()
    asked = []
    monkeypatch.setattr(fitter, "linear_misses", lambda sources: asked.append(sources) or [])
    fitter.run()
    assert asked == [("sigma_l", "sigma_vgs", "sigma_id")]


class Linear(Stub):
    """Stub whose linear start puts all of the variance on sigma_l, with planned shares, so that the linear model
    misses each figure by its planned SD error."""

    def __init__(self, errors, **options):
        super().__init__(**options)
        planned = {"sigma_l": {key: (self.target[key][0] * (1 + errors.get(key, 0.0))) ** 2 for key in self.target},
                   "sigma_vgs": {key: 0.0 for key in self.target}, "sigma_id": {key: 0.0 for key in self.target}}
        self.shares = {(source, 0.0, self.fit_benches): shares for source, shares in planned.items()}

    def linear_start(self, names, sources, coupling=0.0):
        return {"sigma_l": 1.0, "sigma_vgs": 0.0, "sigma_id": 0.0}


THREE = ("sigma_l", "sigma_vgs", "sigma_id")


@pytest.mark.parametrize("accept, error, dropped", [
    (fit.ACCEPT, 0.0349, False), (fit.ACCEPT, 0.0351, True), (fit.ACCEPT, -0.0351, True),
    (fit.ACCEPT_CELL, 0.0299, False), (fit.ACCEPT_CELL, -0.0301, True),
])
def test_linear_miss_just_past_the_acceptance(accept, error, dropped):
    found = Linear({("cg", "rout"): error}, accept=accept).linear_misses(THREE)
    assert [(name, figure) for name, figure, _ in found] == ([("cg", "rout")] if dropped else [])
    if dropped:
        assert found[0][2] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("errors, order", [({("sf", "gm"): 0.06, ("cg", "av"): -0.09}, ["cg", "sf"]),
                                           ({("sf", "gm"): 0.09, ("cg", "av"): -0.06}, ["sf", "cg"])])
def test_linear_misses_leave_worst_first(errors, order):
    found = Linear(errors).linear_misses(THREE)
    assert [name for name, _, _ in found] == order


def test_only_benches_other_than_cs_are_optional():
    assert Stub().optional(["cs_open", "sf", "cs_10k", "cg", "cs_1meg", "par2"]) == ["sf", "cg", "par2"]


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_linear_misses_never_drop_a_cs_bench(step):
    errors = {(name, "gm"): 0.08 + step * index for index, name in enumerate(FIT_BENCHES)}
    found = Linear(errors).linear_misses(THREE)
    assert [name for name, _, _ in found] == (["cg", "sf"] if step > 0 else ["sf", "cg"])


def test_linear_misses_cost_only_the_variance_shares():
    fitter = Stub(scale={"sf": 1.2})
    assert [name for name, _, _ in fitter.linear_misses(THREE)] == ["sf"]
    assert fitter.evaluations == 3


@pytest.mark.parametrize("accept, key, error, failed, left_out", [
    (fit.ACCEPT_CELL, ("cs_open", "av"), 0.0299, False, False),
    (fit.ACCEPT_CELL, ("cs_open", "av"), 0.0301, True, True),
    (fit.ACCEPT_CELL, ("cs_open", "av"), -0.0301, True, True),
    (fit.ACCEPT, ("cs_open", "av"), 0.0349, False, False),
    (fit.ACCEPT, ("cs_open", "av"), 0.0351, True, True),
    # predicted benches are held to 3.5% for cell geometries too, and miss by leaving the card, not by failing
    (fit.ACCEPT_CELL, ("cs_1meg", "gm"), 0.0349, False, False),
    (fit.ACCEPT_CELL, ("cs_1meg", "gm"), 0.0351, False, True),
    (fit.ACCEPT, ("cs_1meg", "gm"), -0.0351, False, True),
])
def test_acceptance(accept, key, error, failed, left_out):
    assert (fit.ACCEPT, fit.ACCEPT_CELL) == (0.035, 0.03)
    result = Planned(final={key: error}, accept=accept).run()
    assert result.failed == failed
    assert (key[0] in result.left_out) == left_out
    if left_out:
        assert result.left_out[key[0]] == (key[1], pytest.approx(error))


@pytest.mark.parametrize("w, l, cell", [(0.42, 0.15, True), (1, 0.15, True), (0.5, 0.15, False), (1, 0.18, False)])
def test_cell_geometries(w, l, cell):
    assert Device("nfet_01v8", w, l).in_cells == cell


@pytest.mark.parametrize("geometry, accept", [("0.42/0.15", fit.ACCEPT_CELL), ("1/0.18", fit.ACCEPT)])
def test_fit_command_takes_the_cell_acceptance(monkeypatch, tmp_path, capsys, geometry, accept):
    taken = []

    def fitter(*args, **options):
        taken.append(options["accept"])
        raise fit.FitError("stopped before the fit")

    samples = tmp_path / "samples.csv"
    samples.write_text("")
    bias = benches.Bias("n", 1.8, 0.8, 1e-5, 1e-5)
    monkeypatch.setattr(Device, "bias", lambda self, runner: 0.8)
    monkeypatch.setattr(Device, "bench_bias", lambda self, runner, vgs: bias)
    monkeypatch.setattr(Device, "nominal_delvto", lambda self, runner: 0.0)
    monkeypatch.setattr(cli.reference, "load_for", lambda path, device, vgs: (Stub().reference.assign(chunk=0), 1000))
    monkeypatch.setattr(fit, "Fitter", fitter)
    status = cli.main(["--build", str(tmp_path / "build"), "--quiet", "fit", "nfet_01v8", geometry, "--reference",
                       str(samples), "--card", str(tmp_path / "card.toml")])
    assert status == 2 and "stopped before the fit" in capsys.readouterr().err
    assert taken == [accept]


def test_fit_command_records_the_benches_kept_and_left_out(monkeypatch, tmp_path, capsys):
    scale = {"sf": 1.12, "cg": 1.05}
    samples = tmp_path / "samples.csv"
    samples.write_text("")
    bias = benches.Bias("n", 1.8, 0.8, 1e-5, 1e-5)
    monkeypatch.setattr(Device, "bias", lambda self, runner: 0.8)
    monkeypatch.setattr(Device, "bench_bias", lambda self, runner, vgs: bias)
    monkeypatch.setattr(Device, "nominal_delvto", lambda self, runner: 0.0)
    monkeypatch.setattr(cli.reference, "load_for", lambda path, device, vgs: (Stub(scale=scale).reference, 1000))
    monkeypatch.setattr(fit, "Fitter", lambda *args, **options: Stub(scale=scale, accept=options["accept"]))
    path = tmp_path / "card.toml"
    status = cli.main(["--build", str(tmp_path / "build"), "--quiet", "fit", "nfet_01v8", "1/0.18", "--reference",
                       str(samples), "--card", str(path)])
    assert status == 0, capsys.readouterr().err

    record = json.loads((tmp_path / "build" / "runs" / "nfet_01v8_w1_l0p18.json").read_text())["fit"]["1000"]
    assert record["fit_benches"] == list(FIT_BENCHES)
    assert record["fitted_benches"] == ["cs_open", "cs_10k", "cg"]
    assert list(record["left_out"]) == ["sf"]
    figure, error = record["left_out"]["sf"]
    entry = card.read(path)["geometry"]["w1_l0p18"]
    assert entry["fit_benches"] == "cs_open,cs_10k,cg"
    assert entry["left_out"] == {"sf": f"sf_{figure} {100 * error:+.2f}%"}
