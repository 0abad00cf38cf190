import pytest

from swems.kit import library, threshold
from swems.kit.library import KitError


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
