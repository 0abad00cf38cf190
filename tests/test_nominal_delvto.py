import functools
import math
import types

import numpy as np
import pandas as pd
import pytest

from conftest import render_case
from swems.benches import FIGURES, FIT_BENCHES
from swems.kit import library, threshold
from swems.kit.library import KitError
from swems.mismatch import fit
from swems.mismatch.reference import ReferenceError
from swems.mismatch.standin import Sources

W, L = 1, 0.15
DRAWS = 100
SEED = 5000
DEVICE = types.SimpleNamespace(sigma_vth=0.0204, label="stub device")
# SD weights of (sigma_l, sigma_vgs) per figure
WEIGHTS = {"gm": (2.0, 1.0), "rout": (5.0, 0.2), "av": (5.0, 0.5)}


@functools.cache
def model_text(mismatch, flavour):
    path = library.library_path()
    section = library.mismatch_pair(path, "tt")[0 if mismatch else 1]
    return library.model_file(path, section, [flavour])


def kit_draws(runner, flavour):
    """delvto of DRAWS instances in one deck under the kit's mismatch section, read after one op."""
    models = model_text(True, flavour)
    deck = render_case("delvto_draws.sp.j2", title=f"kit delvto draws of {flavour} W/L = {W:g}/{L:g}", seed=SEED,
                       count=DRAWS, polarity=threshold.polarity(models, flavour), flavour=flavour, w=f"{W:g}", l=f"{L:g}")
    names = [f"dv{index}" for index in range(DRAWS)]
    values = runner.run(deck, models, names)
    return np.array([values[name] for name in names])


def made_up(sources, figure):
    length, gate = WEIGHTS[figure]
    return math.hypot(length * sources.sigma_l, gate * sources.sigma_vgs)


def reference_for(spread_of, size=40):
    """Samples of the fit benches whose figures have the SDs spread_of(figure), with a delvto that alternates."""
    unit = np.random.default_rng(5).standard_normal(size)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    rows = [{"bench": name, "sample": index, "chunk": chunk, "delvto0": 0.010 if index % 2 else -0.030,
             **{figure: 1 + spread_of(figure) * unit[index] for figure in FIGURES}}
            for chunk, name in enumerate(FIT_BENCHES) for index in range(size)]
    return pd.DataFrame(rows)


class Stub(fit.Fitter):
    """Fitter whose stand-in SDs come from a formula, so a whole fit runs without ngspice."""

    def __init__(self, **options):
        truth = Sources(sigma_l=2.5, sigma_vgs=24.48)
        bias = types.SimpleNamespace(vgs=0.8)
        super().__init__(None, DEVICE, bias, reference_for(lambda figure: made_up(truth, figure)), **options)

    def spreads(self, sources, names, label):
        return {(name, figure): (float(f"{made_up(sources, figure):.5g}"), 1.0) for name in names for figure in FIGURES}


# conversion by hand

def test_gate_draws_by_hand():
    found = fit.gate_draws([-0.004, -0.014, -0.028], -0.014, 0.014)
    assert found == pytest.approx([-10 / 14, 0.0, 1.0])


@pytest.mark.parametrize("nominal", [None, math.nan])
def test_paired_fit_refuses_a_missing_nominal(nominal):
    with pytest.raises(fit.FitError, match="need the nominal delvto of stub device"):
        fit.Fitter(None, DEVICE, None, reference_for(lambda figure: 1.0), paired=True, nominal_delvto=nominal)


def test_paired_fit_takes_the_nominal_off():
    samples = reference_for(lambda figure: 1.0)
    fitter = fit.Fitter(None, DEVICE, None, samples, paired=True, nominal_delvto=-0.010)
    for name in FIT_BENCHES:
        part = samples[samples["bench"] == name].sort_values("sample")
        expected = -(part[["delvto0"]].to_numpy() + 0.010) / DEVICE.sigma_vth
        assert fitter.draws[name]["sigma_vgs"].shape == (40, 1)
        assert fitter.draws[name]["sigma_vgs"] == pytest.approx(expected)


def test_paired_fit_refuses_a_reference_without_delvto():
    with pytest.raises(ReferenceError, match="holds threshold draws as neither of delvto, vth"):
        fit.Fitter(None, DEVICE, None, reference_for(lambda figure: 1.0).drop(columns="delvto0"), paired=True,
                   nominal_delvto=-0.010)


def test_result_keeps_the_nominal_in_mv():
    assert Stub(paired=True, nominal_delvto=-0.014).run().nominal_delvto_mv == pytest.approx(-14.0)
    assert Stub(paired=False).run().nominal_delvto_mv is None


# kit reading without ngspice

@pytest.mark.parametrize("flavour, polarity", [("nfet_01v8", "n"), ("pfet_01v8_hvt", "p")])
def test_polarity_from_the_model_cards(flavour, polarity):
    assert threshold.polarity(model_text(False, flavour), flavour) == polarity


def test_mismatch_model_file_is_no_nominal():
    with pytest.raises(KitError, match="must set MC_MM_SWITCH to 0"):
        threshold.nominal_delvto(None, model_text(True, "pfet_01v8_hvt"), "pfet_01v8_hvt", W, L)


def test_threshold_sigma_of_pfet_01v8_hvt(kit_path, sections):
    assert threshold.sigma_vth(kit_path, sections[0], "pfet_01v8_hvt", W, L) == pytest.approx(0.0142, abs=0.5e-3)


# ngspice

@pytest.mark.spice
def test_nominal_delvto_of_nfet_01v8_is_zero(runner, device):
    found = threshold.nominal_delvto(runner, model_text(False, "nfet_01v8"), "nfet_01v8", W, L)
    assert abs(found) <= 1e-12
    assert device.nominal_delvto(runner) == found


@pytest.mark.spice
def test_nominal_delvto_of_pfet_01v8_hvt(runner):
    found = threshold.nominal_delvto(runner, model_text(False, "pfet_01v8_hvt"), "pfet_01v8_hvt", W, L)
    assert found == pytest.approx(-0.0140, abs=0.5e-3)


@pytest.mark.spice
@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_hvt"])
def test_kit_draws_are_centred_once_the_nominal_is_off(runner, kit_path, sections, flavour):
    sigma = threshold.sigma_vth(kit_path, sections[0], flavour, W, L)
    nominal = threshold.nominal_delvto(runner, model_text(False, flavour), flavour, W, L)
    delvto = kit_draws(runner, flavour)
    assert len(np.unique(delvto)) == DRAWS
    draws = fit.gate_draws(delvto, nominal, sigma)
    error = draws.std(ddof=1) / math.sqrt(DRAWS)
    assert abs(draws.mean()) < 3 * error
    assert draws.std(ddof=1) == pytest.approx(1, abs=0.25)


@pytest.mark.spice
def test_pfet_01v8_hvt_draws_without_the_nominal_sit_one_sigma_off(runner, kit_path, sections):
    flavour = "pfet_01v8_hvt"
    sigma = threshold.sigma_vth(kit_path, sections[0], flavour, W, L)
    nominal = threshold.nominal_delvto(runner, model_text(False, flavour), flavour, W, L)
    draws = fit.gate_draws(kit_draws(runner, flavour), 0.0, sigma)
    error = draws.std(ddof=1) / math.sqrt(DRAWS)
    assert abs(draws.mean()) > 3 * error
    assert draws.mean() == pytest.approx(-nominal / sigma, abs=3 * error)
    assert -nominal / sigma == pytest.approx(1, abs=0.05)
