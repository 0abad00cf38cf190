import numpy as np
import pytest

from conftest import render_case
from swems import SwemsError, benches
from swems.kit.library import LMIN_MARGIN_UM
from swems.mismatch import standin
from swems.mismatch.standin import Sources

DRAWS = {"sigma_l": np.array([1.0, -2.0]), "sigma_vgs": np.array([0.5, -1.5]), "sigma_id": np.array([2.0, 1.0])}


def test_copies_carry_sources_in_deck_units():
    copies = standin.copies_for("10k", Sources(sigma_l=4, sigma_vgs=20, sigma_id=0.01), DRAWS, 0.15, 0, 2)
    assert [copy.l for copy in copies] == pytest.approx([0.154, 0.142])
    assert [copy.dvgs for copy in copies] == pytest.approx([0.010, -0.030])
    assert [copy.did for copy in copies] == pytest.approx([0.02, 0.01])


def test_drain_source_left_out_when_zero():
    copies = standin.copies_for("open", Sources(sigma_vgs=20), DRAWS, 0.15, 0, 2)
    deck = benches.render_cs(title="t", models_line="", flavour="nfet_01v8", w=1, vgs=0.8, copies=copies)
    assert all(copy.did is None for copy in copies)
    assert "vgs_c0 gate_c0 g dc 0.01\n" in deck and "f_c0" not in deck


@pytest.mark.parametrize("draw, refused", [(-2.9, False), (-3.1, True)])
def test_length_draw_below_widened_bin(draw, refused):
    draws = DRAWS | {"sigma_l": np.array([draw])}
    if refused:
        with pytest.raises(SwemsError, match="sample 0 draws L = 0.11900 um, below the widened bin's 0.12000 um"):
            standin.copies_for("open", Sources(sigma_l=10), draws, 0.15, 0, 1, 0.12)
    else:
        assert standin.copies_for("open", Sources(sigma_l=10), draws, 0.15, 0, 1, 0.12)[0].l == pytest.approx(0.121)


def test_widened_bin_of_device(device):
    assert device.lmin_um == pytest.approx(0.15 - LMIN_MARGIN_UM)


@pytest.mark.parametrize("values", [{"sigma_l": -1.0}, {"sigma_vgs": float("nan")}, {"sigma_id": float("inf")}])
def test_sources_refuse_bad_sigmas(values):
    with pytest.raises(SwemsError, match="finite sigma of zero or more"):
        Sources(**values)


def with_dc_current(deck, copies):
    head, control, tail = deck.partition(".control\n")
    assert control and ".control" not in tail
    return head + control + render_case("dc_current.sp.j2", copies=copies) + tail


@pytest.mark.spice
def test_gate_source_spread_is_gm_times_sigma(runner, device, vgs):
    sigma_mv, count = 5.0, 500
    draws = standin.fresh_draws(4000, count)
    jobs, chunks = [], []
    for first in range(0, count, benches.MAX_TRANSISTORS):
        copies = standin.copies_for("open", Sources(sigma_vgs=sigma_mv), draws, device.l, first, benches.MAX_TRANSISTORS)
        deck = benches.render_cs(title=f"stand-in hand check {device.label} from {first}", models_line=".include models.spice",
                                 flavour=device.flavour, w=device.w, vgs=vgs, copies=copies, vdd=device.vdd, temp=device.temp)
        wanted = [f"{copy.tag}_{name}" for copy in copies for name in ("id", "gm")]
        jobs.append((with_dc_current(deck, copies), device.models(False), wanted))
        chunks.append(copies)
    results = runner.map(jobs, "hand check")

    offset = np.array([copy.dvgs for copies in chunks for copy in copies])
    current = np.array([values[f"{copy.tag}_id"] for copies, values in zip(chunks, results) for copy in copies])
    gm = np.array([values[f"{copy.tag}_gm"] for copies, values in zip(chunks, results) for copy in copies])
    assert np.std(offset, ddof=1) == pytest.approx(sigma_mv * 1e-3, rel=0.1)

    # the drawn offsets are used rather than 5 mV, so the draws' own sampling error drops out
    expected = gm.mean() * np.std(offset, ddof=1)
    assert np.std(current, ddof=1) == pytest.approx(expected, rel=0.05)
    assert np.polyfit(offset, current, 1)[0] == pytest.approx(gm.mean(), rel=0.05)
