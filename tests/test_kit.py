import re

import pytest

from swems.kit import library, threshold
from swems.kit.library import KitError
from swems.spice.runner import RunError


def test_mismatch_section_and_nominal_twin(sections):
    mismatch, nominal = sections
    assert (mismatch.name, nominal.name) == ("tt_mm", "tt")
    assert mismatch.switches == {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 0}
    assert nominal.switches == {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0}
    assert mismatch.includes == nominal.includes


def test_unknown_kit():
    with pytest.raises(KitError, match="kit 'nokit' has no .*sky130.lib.spice"):
        library.library_path("nokit")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        library.library_path()


def test_unknown_section(kit_path):
    with pytest.raises(KitError, match="no section 'nokit'; it has .*tt_mm"):
        library.mismatch_pair(kit_path, "nokit")


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.param MC_MM_SWITCH=0\n", "section tt has no .endl"),
    ("* models\n.param MC_MM_SWITCH=0\n", "holds no .lib section"),
    (".lib tt\n.lib ss\n.endl\n.endl\n", "section ss opens inside section tt"),
    (".endl\n", ".endl outside a section"),
])
def test_garbled_library(tmp_path, text, message):
    path = tmp_path / "garbled.lib.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        library.read_sections(path)


def test_missing_library(tmp_path):
    with pytest.raises(KitError, match="no model library"):
        library.read_sections(tmp_path / "none.lib.spice")


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.param MC_MM_SWITCH=1 MC_PR_SWITCH=0\n.endl\n", "does not turn every switch off"),
    (".lib tt\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n.endl\n", "found none"),
    (".lib tt\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n.endl\n"
     ".lib tt_a\n.param MC_MM_SWITCH=1 MC_PR_SWITCH=0\n.endl\n"
     ".lib tt_b\n.param MC_MM_SWITCH=1 MC_PR_SWITCH=0\n.endl\n", "found tt_a, tt_b"),
])
def test_no_single_mismatch_twin(tmp_path, text, message):
    path = tmp_path / "pair.lib.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        library.mismatch_pair(path, "tt")


@pytest.mark.parametrize("w, millivolts", [(0.42, 55.4), (0.64, 32.8), (0.65, 32.2), (1, 20.4)])
def test_sigma_vth(kit_path, sections, w, millivolts):
    assert threshold.sigma_vth(kit_path, sections[0], "nfet_01v8", w, 0.15) * 1e3 == pytest.approx(millivolts, abs=0.05)


def test_sigma_vth_nominal_is_zero(kit_path, sections):
    assert threshold.sigma_vth(kit_path, sections[1], "nfet_01v8", 1, 0.15) == 0


def test_sigma_vth_unknown_flavour(kit_path, sections):
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__nokit"):
        threshold.sigma_vth(kit_path, sections[0], "nokit", 1, 0.15)


def subcircuit(*cards):
    return "\n".join([".subckt sky130_fd_pr__nokit d g s b", *cards, ".ends sky130_fd_pr__nokit"])


def test_bins_of_nfet_01v8(sections):
    found = library.flavour_bins(sections[1], "nfet_01v8")
    assert len(found) == 48
    assert min(edges.lmin for edges in found) == pytest.approx(0.15)
    assert max(edges.lmax for edges in found) == pytest.approx(20.2)
    assert min(edges.wmin for edges in found) == pytest.approx(0.42)
    assert max(edges.wmax for edges in found) == pytest.approx(1010)


INSIDE = [(1, 0.15), (0.42, 0.15), (1, 0.18), (1, 20.1999), (1009.99, 1), (0.42, 20.19), (1009.99, 0.15)]
OUTSIDE = [(1, 0.1499), (1, 0.149), (1, 0.01), (1, 20.2), (1, 20.2001), (1010, 1), (1010.001, 1), (0.4199, 1)]


@pytest.mark.parametrize("w, l", INSIDE)
def test_geometry_inside_the_bins(sections, w, l):
    library.check_geometry(sections[1], "nfet_01v8", w, l)


@pytest.mark.parametrize("w, l", OUTSIDE)
def test_geometry_outside_the_bins(sections, w, l):
    with pytest.raises(KitError, match=re.escape(f"no bin of nfet_01v8 in the kit holds W/L = {w}/{l}; its bins "
                                                 "take W from 0.42 to under 1010 um and L from 0.15 to under 20.2 um")):
        library.check_geometry(sections[1], "nfet_01v8", w, l)


def test_bins_are_the_kits_own_not_the_widened_ones(kit_path, sections):
    widened = library.bins(library.model_file(kit_path, sections[1], ["nfet_01v8"]))
    assert any(edges.holds(1, 0.13) for edges in widened)
    with pytest.raises(KitError, match="L from 0.15 to"):
        library.check_geometry(sections[1], "nfet_01v8", 1, 0.13)


def test_bins_of_a_written_subcircuit():
    text = subcircuit("* bins", ".model m.1 nmos", "+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7",
                      "* a comment inside the card", "+ wmin = 4.2E-7 wmax = 5.5E-7", ".model m.2 nmos (lmin=1.8e-7",
                      "+ lmax=2.5e-7 wmin=4.2e-7 wmax=5.5e-7)", ".model d.1 d is = 1e-14")
    assert library.bins(text) == [library.Bin("m.1", 0.15, 0.18, 0.42, 0.55),
                                  library.Bin("m.2", 0.18, 0.25, 0.42, 0.55)]


@pytest.mark.parametrize("cards, message", [
    ([".model m.1 nmos lmin = 1.5e-7 lmax = 1.8e-7 wmin = 4.2e-7"],
     "model m.1 of sky130_fd_pr__nokit has bin limits lmin, lmax, wmin; "
     "a bin needs each of lmin, lmax, wmin, wmax once"),
    ([".model m.1 nmos lmin = 1.5e-7 lmax = 1.8e-7 wmin = 4.2e-7 wmax = 5.5e-7 lmin = 1e-7"], "needs each of"),
    ([".model m.1 nmos lmin = 0.15u lmax = 1.8e-7 wmin = 4.2e-7 wmax = 5.5e-7"], "not a number: lmin=0.15u"),
    ([".model m.1 nmos lmin = {lmin} lmax = 1.8e-7 wmin = 4.2e-7 wmax = 5.5e-7"], "not a number"),
    ([".model m.1 nmos lmin = lmax = 1.8e-7 wmin = 4.2e-7 wmax = 5.5e-7"], "needs each of"),
    ([".model m.1 nmos lmin = 1.5e-7 lmax = 1.8e-7 wmin = 4.2e-7 wmax ="], "not a number"),
    ([".model m.1 nmos lmin = nan lmax = 1.8e-7 wmin = 4.2e-7 wmax = 5.5e-7"], "not a number"),
    ([".model m.1 nmos lmin = 1.8e-7 lmax = 1.5e-7 wmin = 4.2e-7 wmax = 5.5e-7"],
     "model m.1 of sky130_fd_pr__nokit has an empty or negative bin: L 0.18 to 0.15 um"),
    ([".model m.1 nmos lmin = 0 lmax = 1.5e-7 wmin = 4.2e-7 wmax = 5.5e-7"], "empty or negative bin"),
    ([".model m nmos level = 54 vth0 = 0.5"],
     "sky130_fd_pr__nokit has no binned model card with lmin, lmax, wmin, wmax"),
    (["m1 d g s b m l = 1 w = 1"], "has no binned model card"),
])
def test_garbled_bins(cards, message):
    with pytest.raises(KitError, match=re.escape(message)):
        library.bins(subcircuit(*cards))


def test_bins_of_unknown_flavour(sections):
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__nokit"):
        library.check_geometry(sections[1], "nokit", 1, 0.15)


def one_device(w, l):
    return "\n".join(["* bin edge", ".include models.spice", "vd d 0 1.8", "vg g 0 0.9", "vm d d0 0",
                      f"x0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w={w} l={l}", ".control", "op", "let id0 = i(vm)",
                      "print id0", ".endc", ".end", ""])


@pytest.mark.spice
@pytest.mark.parametrize("w, l, inside", [(1, 0.15, True), (1, 0.1499, False), (1, 20.1999, True), (1, 20.2, False),
                                          (1009.99, 1, True), (1010, 1, False), (0.42, 1, True), (0.4199, 1, False)])
def test_ngspice_agrees_at_the_edges(runner, kit_path, sections, w, l, inside):
    models = library.model_file(kit_path, sections[1], ["nfet_01v8"], widen=False)
    if inside:
        library.check_geometry(sections[1], "nfet_01v8", w, l)
        assert runner.run(one_device(w, l), models, ["id0"])["id0"] > 0
        return
    with pytest.raises(KitError, match="no bin of nfet_01v8"):
        library.check_geometry(sections[1], "nfet_01v8", w, l)
    with pytest.raises(RunError, match="could not find a valid modelname"):
        runner.run(one_device(w, l), models, ["id0"])
