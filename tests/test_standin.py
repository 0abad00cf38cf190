import dataclasses
import math
import types

import numpy as np
import pandas as pd
import pytest

from conftest import after_control, render_case
from swems import SwemsError, benches
from swems.benches import Bias
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import card, standin
from swems.mismatch.standin import Sources

DRAWS = {"sigma_l": np.array([[1.0], [-2.0]]), "sigma_vgs": np.array([[0.5], [-1.5]]),
         "sigma_id": np.array([[2.0], [1.0]])}
BIAS = Bias("n", 1.8, 0.834, 2.66e-5, 8.55e-7)
PAIR_DRAWS = 20000


def stub_device(lmin_um=0.15 - LMIN_MARGIN_UM, mirror_lmin_um=0.15 - LMIN_MARGIN_UM):
    mirror = types.SimpleNamespace(flavour="pfet_01v8_hvt", w=1, l=0.15, lmin_um=mirror_lmin_um,
                                   label="pfet_01v8_hvt W/L = 1/0.15")
    return types.SimpleNamespace(flavour="nfet_01v8", w=1, l=0.15, lmin_um=lmin_um, mirror=mirror,
                                 label="nfet_01v8 W/L = 1/0.15")


def ota_draws(count=2, seed=1):
    return standin.bench_draws("ota5", seed, count)


# draws

def test_fresh_draws_shapes():
    drawn = standin.fresh_draws(11, 50, 4)
    assert sorted(drawn) == sorted(standin.SOURCES)
    assert all(values.shape == (50, 4) for values in drawn.values())
    assert np.array_equal(standin.fresh_draws(11, 50, 4)["sigma_vgs"], drawn["sigma_vgs"])
    assert not np.array_equal(standin.fresh_draws(12, 50, 4)["sigma_vgs"], drawn["sigma_vgs"])
    assert len({tuple(values[:, 0]) for values in drawn.values()}) == 3
    assert standin.fresh_draws(11, 50)["sigma_l"].shape == (50, 1)


@pytest.mark.parametrize("name, devices, mirror", [("cs_open", 1, False), ("sf", 1, False), ("par8", 8, False),
                                                    ("ota5", 2, True)])
def test_bench_draws_shapes(name, devices, mirror):
    drawn = standin.bench_draws(name, 7, 30)
    assert drawn["sigma_vgs"].shape == (30, devices)
    assert ("mirror" in drawn) == mirror
    if mirror:
        assert all(values.shape == (30, 2) for values in drawn["mirror"].values())
        assert not np.array_equal(drawn["mirror"]["sigma_vgs"], drawn["sigma_vgs"])


def test_bench_draws_refuses_an_unknown_bench():
    with pytest.raises(benches.BenchError, match="no bench 'nope'"):
        standin.bench_draws("nope", 7, 30)


# pair gates

@pytest.mark.parametrize("single_mv, w, l", [(20.4, 1, 0.15), (55.4, 0.42, 0.15), (14.2, 0.75, 0.5)])
def test_pair_gates_keep_single_and_pair_sigmas(single_mv, w, l):
    common, difference = np.random.default_rng(21).standard_normal((2, PAIR_DRAWS))
    first, second = standin.pair_gates(single_mv, w, l, common, difference)
    pair_mv = card.pair_sigma(single_mv, w, l) / math.sqrt(w * l)
    assert pair_mv == pytest.approx(math.sqrt(2) * single_mv)
    for values in (first, second):
        assert np.std(values, ddof=1) * 1e3 == pytest.approx(single_mv, rel=0.02)
    assert np.std(first - second, ddof=1) * 1e3 == pytest.approx(pair_mv, rel=0.02)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.03


def test_pair_gates_by_hand():
    # single 10 mV at W L = 1: common 1 gives 10/sqrt(2) mV on both, difference 1 gives +-10 sqrt(2)/2 mV
    first, second = standin.pair_gates(10.0, 1, 1, 1.0, 1.0)
    assert first * 1e3 == pytest.approx(10 / math.sqrt(2) + 10 * math.sqrt(2) / 2)
    assert second * 1e3 == pytest.approx(10 / math.sqrt(2) - 10 * math.sqrt(2) / 2)


# copies

def test_copies_carry_sources_in_deck_units():
    copies = standin.copies_for(stub_device(), "cs_10k", Sources(sigma_l=4, sigma_vgs=20, sigma_id=0.01), DRAWS, 0, 2)
    parts = [copy.parts[0] for copy in copies]
    assert [copy.tag for copy in copies] == ["c0", "c1"]
    assert all(copy.bench == "cs_10k" and not copy.mirror for copy in copies)
    assert [part.l for part in parts] == pytest.approx([0.154, 0.142])
    assert [part.dvgs for part in parts] == pytest.approx([0.010, -0.030])
    assert [part.did for part in parts] == pytest.approx([0.02, 0.01])


def test_copies_start_at_the_chunk():
    copies = standin.copies_for(stub_device(), "cs_open", Sources(sigma_vgs=20), DRAWS, 1, 1)
    assert copies[0].tag == "c0"
    assert copies[0].parts[0].dvgs == pytest.approx(-0.030)


def test_drain_source_left_out_when_zero():
    copies = standin.copies_for(stub_device(), "cs_open", Sources(sigma_vgs=20), DRAWS, 0, 2)
    deck = benches.render(title="t", models_line="", copies=copies, bias=BIAS)
    assert all(copy.parts[0].did is None for copy in copies)
    assert "vgs_c0_0 gate_c0_0 g_c0 dc 0.01\n" in deck and "f_c0" not in deck


# drain coupling

def drains(sources, count=2):
    return [copy.parts[0] for copy in standin.copies_for(stub_device(), "cs_open", sources, DRAWS, 0, count)]


def test_coupled_drain_source_follows_the_gate_source():
    parts = drains(Sources(sigma_vgs=20.41, coupling=0.3971234))
    assert [part.dvgs for part in parts] == pytest.approx([0.010205, -0.030615])
    assert [part.did for part in parts] == [float(f"{0.3971234 * part.dvgs:.7g}") for part in parts]


def test_coupled_drain_source_adds_to_the_drawn_share():
    # checked by hand: 0.01 * 2 + 0.397 * 0.010 = 0.02397, and 0.01 * 1 - 0.397 * 0.030 = -0.00191
    parts = drains(Sources(sigma_vgs=20, sigma_id=0.01, coupling=0.397))
    assert [part.did for part in parts] == pytest.approx([0.02397, -0.00191], rel=1e-6)


def test_negative_coupling_is_taken():
    parts = drains(Sources(sigma_vgs=20, coupling=-0.2))
    assert [part.did for part in parts] == pytest.approx([-0.002, 0.006], rel=1e-6)


def test_no_drain_source_without_share_or_coupling():
    copies = standin.copies_for(stub_device(), "cs_open", Sources(sigma_vgs=20, sigma_id=0, coupling=0), DRAWS, 0, 2)
    deck = benches.render(title="t", models_line="", copies=copies, bias=BIAS)
    assert all(copy.parts[0].did is None for copy in copies)
    assert "vi_c0" not in deck and "f_c0" not in deck


@pytest.mark.parametrize("coupling", [float("nan"), float("inf"), -float("inf")])
def test_sources_refuse_a_coupling_that_is_not_finite(coupling):
    with pytest.raises(SwemsError, match="the drain coupling must be finite"):
        Sources(sigma_vgs=20, coupling=coupling)


def test_ota_drain_sources_follow_each_gate():
    drawn = ota_draws()
    copies = standin.copies_for(stub_device(), "ota5", Sources(sigma_vgs=20, coupling=0.4), drawn, 0, 2,
                                mirror_sources=Sources(sigma_vgs=14, coupling=-0.1))
    for copy in copies:
        assert [part.did for part in copy.parts] == pytest.approx([0.4 * part.dvgs for part in copy.parts], rel=1e-6)
        assert [part.did for part in copy.mirror] == pytest.approx([-0.1 * part.dvgs for part in copy.mirror], rel=1e-6)


def test_parallel_copy_draws_each_device():
    drawn = standin.bench_draws("par4", 3, 5)
    copies = standin.copies_for(stub_device(), "par4", Sources(sigma_vgs=20), drawn, 0, 5)
    gates = np.array([[part.dvgs for part in copy.parts] for copy in copies])
    assert gates == pytest.approx(drawn["sigma_vgs"] * 0.020, rel=1e-6)


def test_ota_copies_take_their_gates_through_the_pair_sigma():
    drawn = ota_draws()
    copies = standin.copies_for(stub_device(), "ota5", Sources(sigma_vgs=20), drawn, 0, 2,
                                mirror_sources=Sources(sigma_vgs=14))
    for index, copy in enumerate(copies):
        pair = standin.pair_gates(20, 1, 0.15, *drawn["sigma_vgs"][index])
        mirror = standin.pair_gates(14, 1, 0.15, *drawn["mirror"]["sigma_vgs"][index])
        assert [part.dvgs for part in copy.parts] == pytest.approx(pair, rel=1e-6)
        assert [part.dvgs for part in copy.mirror] == pytest.approx(mirror, rel=1e-6)
        assert [part.flavour for part in copy.parts + copy.mirror] == ["nfet_01v8"] * 2 + ["pfet_01v8_hvt"] * 2
    benches.render(title="t", models_line="", copies=copies, bias=BIAS)


def test_ota_copies_refused_without_mirror_sources():
    with pytest.raises(SwemsError, match="ota5 needs the card entry of its mirror, pfet_01v8_hvt W/L = 1/0.15"):
        standin.copies_for(stub_device(), "ota5", Sources(sigma_vgs=20), ota_draws(), 0, 2)


@pytest.mark.parametrize("draw, refused", [(-2.9, False), (-3.1, True)])
def test_length_draw_below_widened_bin(draw, refused):
    draws = DRAWS | {"sigma_l": np.array([[draw]])}
    device = stub_device(lmin_um=0.12)
    if refused:
        with pytest.raises(SwemsError, match="sample 0 draws L = 0.11900 um, below the widened bin's 0.12000 um"):
            standin.copies_for(device, "cs_open", Sources(sigma_l=10), draws, 0, 1)
    else:
        assert standin.copies_for(device, "cs_open", Sources(sigma_l=10), draws, 0, 1)[0].parts[0].l == pytest.approx(0.121)


@pytest.mark.parametrize("draw, refused", [(-2.9, False), (-3.1, True)])
def test_mirror_length_draw_below_widened_bin(draw, refused):
    drawn = ota_draws(count=1)
    drawn["mirror"]["sigma_l"] = np.array([[0.0, draw]])
    drawn["sigma_l"] = np.zeros((1, 2))
    device = stub_device(mirror_lmin_um=0.12)

    def copies():
        return standin.copies_for(device, "ota5", Sources(sigma_vgs=20), drawn, 0, 1, mirror_sources=Sources(sigma_l=10))

    if refused:
        with pytest.raises(SwemsError, match="sample 0 draws L = 0.11900 um, below the widened bin's 0.12000 um"):
            copies()
    else:
        assert copies()[0].mirror[1].l == pytest.approx(0.121)


def test_widened_bin_of_device(device):
    assert device.lmin_um == pytest.approx(0.15 - LMIN_MARGIN_UM)


@pytest.mark.parametrize("values", [{"sigma_l": -1.0}, {"sigma_vgs": float("nan")}, {"sigma_id": float("inf")}])
def test_sources_refuse_bad_sigmas(values):
    with pytest.raises(SwemsError, match="finite sigma of zero or more"):
        Sources(**values)


def test_spreads_by_bench_and_figure():
    frame = pd.DataFrame([{"bench": "cs_open", "sample": 0, "gm": 1.0, "rout": 2.0, "av": 3.0},
                          {"bench": "cs_open", "sample": 1, "gm": 3.0, "rout": 2.0, "av": 5.0},
                          {"bench": "ota5", "sample": 0, "gm": 1.0, "rout": 1.0, "av": 1.0, "offset": -0.01},
                          {"bench": "ota5", "sample": 1, "gm": 1.0, "rout": 1.0, "av": 1.0, "offset": 0.01}])
    found = standin.spreads(frame)
    assert sorted(found) == sorted([("cs_open", "gm"), ("cs_open", "rout"), ("cs_open", "av"), ("ota5", "gm"),
                                    ("ota5", "rout"), ("ota5", "av"), ("ota5", "offset")])
    assert found[("cs_open", "gm")] == pytest.approx((math.sqrt(2), 2.0))
    assert found[("ota5", "offset")] == pytest.approx((math.sqrt(2) * 0.01, 0.0))


# ngspice

def with_dc_current(deck, copies):
    return after_control(deck, render_case("dc_current.sp.j2", copies=copies))


@pytest.mark.spice
def test_gate_source_spread_is_gm_times_sigma(runner, device, bias):
    sigma_mv, count = 5.0, 500
    draws = standin.fresh_draws(4000, count)
    jobs, chunks = [], []
    for first in range(0, count, benches.MAX_TRANSISTORS):
        copies = standin.copies_for(device, "cs_open", Sources(sigma_vgs=sigma_mv), draws, first, benches.MAX_TRANSISTORS)
        deck = benches.render(title=f"stand-in hand check {device.label} from {first}", models_line=".include models.spice",
                              copies=copies, bias=bias, temp=device.temp)
        wanted = [f"{copy.tag}_{name}" for copy in copies for name in ("id", "gm")]
        jobs.append((with_dc_current(deck, copies), device.models(False), wanted))
        chunks.append(copies)
    results = runner.map(jobs, "hand check")

    offset = np.array([copy.parts[0].dvgs for copies in chunks for copy in copies])
    current = np.array([values[f"{copy.tag}_id"] for copies, values in zip(chunks, results) for copy in copies])
    gm = np.array([values[f"{copy.tag}_gm"] for copies, values in zip(chunks, results) for copy in copies])
    assert np.std(offset, ddof=1) == pytest.approx(sigma_mv * 1e-3, rel=0.1)

    # the drawn offsets are used rather than 5 mV, so the draws' own sampling error drops out
    expected = gm.mean() * np.std(offset, ddof=1)
    assert np.std(current, ddof=1) == pytest.approx(expected, rel=0.05)
    assert np.polyfit(offset, current, 1)[0] == pytest.approx(gm.mean(), rel=0.05)


@pytest.mark.spice
def test_ota_offset_follows_the_gate_differences(runner, device, bias):
    count = 30
    draws = {"ota5": standin.bench_draws("ota5", 4100, count)}
    mirror = Sources(sigma_vgs=device.mirror.sigma_vth * 1e3)
    sources = Sources(sigma_vgs=device.sigma_vth * 1e3)
    frame = standin.run(runner, device, bias, ["ota5"], sources, draws, label="ota hand check", mirror_sources=mirror)
    assert list(frame["sample"]) == list(range(count))
    assert sorted(figure for _, figure in standin.spreads(frame)) == sorted(["gm", "rout", "av", "offset"])

    # a follower of loop gain Av moves by Av / (1 + Av) of the pair's gate difference
    copies = standin.copies_for(device, "ota5", sources, draws["ota5"], 0, count, mirror)
    pair = np.array([copy.parts[0].dvgs - copy.parts[1].dvgs for copy in copies])
    mirror_pair = np.array([copy.mirror[0].dvgs - copy.mirror[1].dvgs for copy in copies])
    terms = np.column_stack([pair, mirror_pair, np.ones(count)])
    slopes, residual, *_ = np.linalg.lstsq(terms, frame["offset"].to_numpy(), rcond=None)
    gain = frame["av"].mean()
    assert slopes[0] == pytest.approx(gain / (1 + gain), rel=0.03)
    assert 0 < slopes[1] < slopes[0]
    assert residual[0] < 0.01 * count * frame["offset"].var()


@pytest.mark.spice
def test_coupled_drain_current_by_a_second_simulation(runner, device, bias):
    # the same +10 mV gate source with a coupling of 0.2 /V and without one, side by side in one deck
    draws = {"sigma_l": np.zeros((1, 1)), "sigma_vgs": np.ones((1, 1)), "sigma_id": np.zeros((1, 1))}
    coupled = standin.copies_for(device, "cs_open", Sources(sigma_vgs=10, coupling=0.2), draws, 0, 1)[0]
    plain = standin.copies_for(device, "cs_open", Sources(sigma_vgs=10), draws, 0, 1)[0]
    copies = [coupled, dataclasses.replace(plain, tag="c1")]
    assert [copy.parts[0].dvgs for copy in copies] == [0.01, 0.01]
    assert [copy.parts[0].did for copy in copies] == [0.002, None]

    deck = benches.render(title=f"coupling check {device.label}", models_line=".include models.spice", copies=copies,
                          bias=bias, temp=device.temp)
    job = (with_dc_current(deck, copies), device.models(False), ["c0_id", "c1_id"])
    values = runner.map([job], "coupling check")[0]
    assert values["c0_id"] / values["c1_id"] == pytest.approx(1 + 0.2 * 0.010, rel=1e-3)
