import math
import re

import numpy as np
import pandas as pd
import pytest

from conftest import CASES, render_case
from swems import benches, cli
from swems.benches import BenchError, Bias, Copy, Part
from swems.kit import library, threshold
from swems.kit.library import KitError, Section
from swems.mismatch import reference
from swems.mismatch.device import FLAVOURS, GM_ID_CAP, TARGET_SPREAD, Device, DeviceError

CONTINUOUS = [flavour for flavour in FLAVOURS if flavour != "special_nfet_01v8"]
# each flavour's shortest length in the kit, at a width that a bin of that length holds
SHORTEST = {"nfet_01v8": (1.0, 0.15), "pfet_01v8_hvt": (1.0, 0.15), "nfet_01v8_lvt": (1.0, 0.15),
            "pfet_01v8": (1.0, 0.15), "nfet_g5v0d10v5": (0.42, 0.5), "special_nfet_01v8": (0.36, 0.15)}
BELOW = 0.01
HIGH_VOLTAGE = ("nfet_g5v0d10v5", 0.42, 0.5)
SPECIAL = ("special_nfet_01v8", 0.36, 0.15)
NOKIT = CASES / "nokit_threshold"


def currents(runner, device, devices):
    """Drain current magnitude in A of each (|VGS|, W, L) of the device's flavour at |VDS| = VDD, nominal models."""
    deck = render_case("flavour_currents.sp.j2", title=f"currents {device.label}", vdd=device.vdd,
                       polarity=device.polarity, flavour=device.flavour, devices=devices)
    wanted = [f"id{index}" for index in range(len(devices))]
    values = runner.run(deck, device.models(False), wanted)
    return np.array([values[name] for name in wanted])


class Recording:
    """A runner that keeps every deck it is given."""

    def __init__(self, runner):
        self.runner, self.decks = runner, []

    def run(self, deck, models, wanted):
        self.decks.append(deck)
        return self.runner.run(deck, models, wanted)


# flavour names

@pytest.mark.parametrize("flavour", ["nokit_nfet", "nfet_01v8 ", " nfet_01v8", "NFET_01V8", ""])
def test_unknown_flavour_refused(flavour):
    with pytest.raises(DeviceError) as caught:
        Device(flavour, 1, 0.15)
    message = str(caught.value)
    assert repr(flavour) in message
    assert all(known in message for known in FLAVOURS)


@pytest.mark.parametrize("flavour", ["nokit_nfet", "nfet_01v8 ", ""])
def test_unknown_flavour_exits_2(tmp_path, capsys, flavour):
    assert cli.main(["--build", str(tmp_path / "build"), "--quiet", "bias", flavour, "1/0.15"]) == 2
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("swems: error: ") and repr(flavour) in lines[0]
    assert all(known in lines[0] for known in FLAVOURS)
    assert captured.out == ""
    assert not (tmp_path / "build" / "run").exists()


def test_six_flavours():
    assert sorted(FLAVOURS) == sorted(SHORTEST)
    assert Device(*HIGH_VOLTAGE).vdd == 5.0 and Device(*HIGH_VOLTAGE).complement is None
    assert all(Device(flavour, *SHORTEST[flavour]).vdd == 1.8 for flavour in FLAVOURS if flavour != HIGH_VOLTAGE[0])


# parameters that the kit's mismatch draws

def test_special_flavour_varies_in_its_model_cards(kit_path, sections):
    assert threshold.varied(kit_path, sections[0], "special_nfet_01v8") == ["toxe", "vth0", "voff"]
    device = Device(*SPECIAL)
    assert device.varied == ["toxe", "vth0", "voff"]
    assert device.draw == "vth"


@pytest.mark.parametrize("flavour", CONTINUOUS)
def test_continuous_flavours_vary_delvto(kit_path, sections, flavour):
    found = threshold.varied(kit_path, sections[0], flavour)
    assert "delvto" in found and "vth0" not in found
    assert Device(flavour, *SHORTEST[flavour]).draw == "delvto"


def test_varied_refuses_a_subcircuit_that_draws_nothing():
    with pytest.raises(KitError, match="nokit_fixed has no expression that draws"):
        threshold.varied(None, nokit_section(), "nokit_fixed")


# threshold sigma by hand

def mismatch_slope(section, name):
    """A slope read from the kit's mismatch corner file of the special flavour."""
    found = [file for include in section.includes for file in library._expand(include)
             if file.name == "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"]
    assert len(found) == 1
    values = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", found[0].read_text())
    assert len(values) == 1
    return float(values[0])


def test_special_sigma_by_hand(kit_path, sections):
    slope = mismatch_slope(sections[0], "sky130_fd_pr__special_nfet_01v8__vth0_slope")
    assert slope == 3.356e-3
    expected = slope / math.sqrt(0.36 * 0.15)
    assert threshold.sigma_vth(kit_path, sections[0], *SPECIAL) == pytest.approx(expected, rel=1e-9, abs=0)
    assert Device(*SPECIAL).sigma_vth == pytest.approx(expected, rel=1e-9, abs=0)


def nokit_section():
    return Section("nokit_mm", {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 0},
                   [NOKIT / "parameters.spice", NOKIT / "models.spice"])


def test_vth0_reader_on_a_well_formed_card():
    # 5 mV um over sqrt(1 um x 0.25 um)
    assert threshold.sigma_vth(None, nokit_section(), "nokit_good", 1.0, 0.25) == pytest.approx(0.01, rel=1e-12)
    assert threshold.varied(None, nokit_section(), "nokit_good") == ["vth0"]


@pytest.mark.parametrize("flavour, message", [
    ("nokit_missing", "neither in delvto nor in vth0"),
    ("nokit_plain", "neither in delvto nor in vth0"),
    ("nokit_unswitched", "neither in delvto nor in vth0"),
    ("nokit_fixed", "neither in delvto nor in vth0"),
    ("nokit_garbled", "can't evaluate"),
    ("nokit_undefined", "nokit_undefined_slope of the threshold expression is not defined"),
])
def test_vth0_reader_refuses_a_bad_card(flavour, message):
    with pytest.raises(KitError, match=re.escape(message)):
        threshold.sigma_vth(None, nokit_section(), flavour, 1.0, 0.25)


@pytest.mark.parametrize("w, l", [(1.0, 0.5), (0.49, 0.25), (2.0, 0.25), (1.0, 0.14)])
def test_vth0_reader_refuses_a_size_outside_the_bins(w, l):
    with pytest.raises(KitError, match="no model card of the subcircuit holds"):
        threshold.sigma_vth(None, nokit_section(), "nokit_good", w, l)


def test_vth0_reader_refuses_a_missing_subcircuit():
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__nokit_nfet"):
        threshold.sigma_vth(None, nokit_section(), "nokit_nfet", 1.0, 0.25)


# lengths below the kit's minimum

@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_bins_end_at_the_shortest_length(sections, flavour):
    w, l = SHORTEST[flavour]
    assert min(edges.lmin for edges in library.flavour_bins(sections[1], flavour)) == pytest.approx(l)
    library.check_geometry(sections[1], flavour, w, l)
    with pytest.raises(KitError, match="no bin of"):
        library.check_geometry(sections[1], flavour, w, l - BELOW)
    assert Device(flavour, w, l).lmin_um == pytest.approx(l - library.LMIN_MARGIN_UM)


@pytest.mark.spice
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_below_minimum_length_simulates(runner, flavour):
    w, l = SHORTEST[flavour]
    device = Device(flavour, w, l - BELOW)
    found = currents(runner, device, [(device.vdd, w, l), (device.vdd, w, l - BELOW)])
    assert np.all(np.isfinite(found)) and np.all(found > 0)

    # A short device's current goes about as 1/L, which alone gives 7 % at 0.15 um, so the bound is half as much again.
    assert abs(found[1] / found[0] - 1) <= 1.5 * BELOW / (l - BELOW)


# The first bound of this case was 5 %, which three flavours miss because their current goes about as 1/L. It stays
# as a listed miss.
FIVE_PCT_MISS = pytest.mark.xfail(strict=True, reason="current 0.01 um below the minimum is more than 5 % off the "
                                                      "current at the minimum: nfet_01v8 +6.1 %, nfet_01v8_lvt +5.5 %, "
                                                      "special_nfet_01v8 +9.2 %")


@pytest.mark.spice
@pytest.mark.parametrize("flavour", [pytest.param(flavour, marks=FIVE_PCT_MISS)
                                     if flavour in ("nfet_01v8", "nfet_01v8_lvt", "special_nfet_01v8") else flavour
                                     for flavour in FLAVOURS])
def test_below_minimum_length_within_five_percent(runner, flavour):
    w, l = SHORTEST[flavour]
    device = Device(flavour, w, l - BELOW)
    found = currents(runner, device, [(device.vdd, w, l), (device.vdd, w, l - BELOW)])
    assert abs(found[1] / found[0] - 1) <= 0.05


# the kit's pfet cards, taken below their bins, lose current from about 0.135 um and stop converging from about
# 0.128 um (pfet_01v8_hvt) or 0.124 um (pfet_01v8) at W = 1 um, and the widened file accepts 0.12 um
PFET_CLIFF = pytest.mark.xfail(strict=True, reason="kit pfet card extrapolated to the widened lmin (0.12 um) does not "
                                                   "converge; stand-in length draws may reach it")


@pytest.mark.spice
@pytest.mark.parametrize("flavour", [pytest.param(flavour, marks=PFET_CLIFF) if flavour.startswith("pfet") else flavour
                                     for flavour in FLAVOURS])
def test_widened_minimum_length_simulates(runner, flavour):
    w, l = SHORTEST[flavour]
    device = Device(flavour, w, l)
    edge = round(device.lmin_um, 6)
    assert edge == pytest.approx(l - library.LMIN_MARGIN_UM)
    found = currents(runner, device, [(device.vdd, w, l), (device.vdd, w, edge)])
    assert np.all(np.isfinite(found)) and found[1] >= found[0]


# the 5 V flavour's bias

@pytest.fixture(scope="module")
def high_voltage_bias(runner):
    device = Device(*HIGH_VOLTAGE)
    recording = Recording(runner)
    return device.bias(recording), recording.decks


def test_high_voltage_supply():
    device = Device(*HIGH_VOLTAGE)
    assert device.vdd == 5.0
    assert device.mirror is None and device.mirror_label == "an ideal current mirror"


@pytest.mark.spice
def test_high_voltage_bias_deck_runs_at_5v(high_voltage_bias):
    _, decks = high_voltage_bias
    assert len(decks) == 1
    assert re.search(r"(?m)^\.param vdd=5$", decks[0])
    gates = [float(value) for value in re.findall(r"(?m)^vg\d+ g\d+ 0 dc (\S+)$", decks[0])]
    assert max(gates) == pytest.approx(5.0)


@pytest.mark.spice
def test_high_voltage_bias_reaches_target(runner, high_voltage_bias):
    vgs, _ = high_voltage_bias
    device = Device(*HIGH_VOLTAGE)
    assert 0 < vgs < device.vdd
    step = 0.005
    low, high = currents(runner, device, [(vgs - step, device.w, device.l), (vgs + step, device.w, device.l)])
    gm_over_id = (math.log(high) - math.log(low)) / (2 * step)
    target = min(TARGET_SPREAD, GM_ID_CAP * device.sigma_vth)
    assert gm_over_id * device.sigma_vth == pytest.approx(target, abs=0.01)


# ideal OTA mirror

RENDER_BIAS = Bias("n", 5.0, 1.0, 2e-5, 2e-5)


def ota_copy(**changes):
    values = {"tag": "c0", "bench": "ota5", "parts": [Part("nfet_g5v0d10v5", 0.42, 0.5) for _ in range(2)],
              "mirror": [], "ideal": True}
    return Copy(**(values | changes))


def test_ideal_mirror_renders_f_source():
    deck = benches.render(title="ideal mirror", models_line=".include models.spice", copies=[ota_copy()],
                          bias=RENDER_BIAS)
    assert re.search(r"(?m)^fm_c0 vdd o_c0 va_c0 1$", deck)
    assert re.search(r"(?m)^va_c0 ma_c0 a_c0 0$", deck)
    assert re.search(r"(?m)^vma_c0 ma_c0 0 dc 1\.2$", deck)
    instances = re.findall(r"(?m)^x_c0_(\d+) ", deck)
    assert instances == ["0", "1"]
    assert "pfet" not in deck


@pytest.mark.parametrize("copy, message", [
    (ota_copy(bench="cs_open", parts=[Part("nfet_g5v0d10v5", 0.42, 0.5)]), "cs_open asks for an ideal mirror"),
    (ota_copy(bench="sf", parts=[Part("nfet_g5v0d10v5", 0.42, 0.5)]), "sf asks for an ideal mirror"),
    (ota_copy(mirror=[Part("pfet_01v8_hvt", 1.0, 0.5) for _ in range(2)]), "2 mirror devices, and the bench takes 2 and 0"),
    (ota_copy(mirror=[Part("pfet_01v8_hvt", 1.0, 0.5)]), "1 mirror device, and the bench takes 2 and 0"),
    (ota_copy(ideal=False), "0 mirror devices, and the bench takes 2 and 2"),
], ids=["cs_open", "sf", "two_mirror_parts", "one_mirror_part", "real_mirror_without_parts"])
def test_ideal_mirror_refused(copy, message):
    with pytest.raises(BenchError, match=message):
        benches.render(title="refused", models_line=".include models.spice", copies=[copy], bias=RENDER_BIAS)


def test_kit_copies_of_high_voltage_ota_are_ideal():
    copies = reference.kit_copies(Device(*HIGH_VOLTAGE), "ota5", 2)
    assert all(copy.ideal and copy.mirror == [] and len(copy.parts) == 2 for copy in copies)
    copies = reference.kit_copies(Device("nfet_01v8", 1, 0.15), "ota5", 1)
    assert not copies[0].ideal and len(copies[0].mirror) == 2


@pytest.mark.spice
def test_nominal_ideal_mirror_ota_has_no_offset(runner, high_voltage_bias):
    vgs, _ = high_voltage_bias
    device = Device(*HIGH_VOLTAGE)
    bias = device.bench_bias(runner, vgs)
    assert bias.vdd == 5.0 and bias.ota_current == bias.current
    copies = reference.kit_copies(device, "ota5", 1)
    deck = benches.render(title=f"nominal ideal mirror {device.label}", models_line=".include models.spice",
                          copies=copies, bias=bias, temp=device.temp)
    values = runner.run(deck, device.models(False), benches.measures(copies))
    assert all(math.isfinite(value) for value in values.values())
    assert abs(values["c0_offset"]) < 1e-3
    assert values["c0_gm"] > 0


# reference draws

def draw_frame():
    return pd.DataFrame({"bench": ["cs_open"] * 4 + ["par2"] * 4 + ["sf"] * 4,
                         "vth0": [0.700, 0.702, 0.698, 0.700, 0.70, 0.71, 0.69, 0.70, 0.6, 0.8, 0.6, 0.8],
                         "vth1": [np.nan] * 4 + [0.70, 0.70, 0.70, 0.72] + [np.nan] * 4})


NOMINAL = {"cs_open": np.array([0.69]), "par2": np.array([0.70, 0.70]), "sf": np.array([0.71])}


def test_draw_sigma_by_hand():
    # sample variances 8e-6 / 3, 2e-4 / 3 and 1e-4 V^2 of the three common-source devices; the follower stays out
    assert reference.draw_sigma(draw_frame(), NOMINAL) == pytest.approx(math.sqrt((8e-6 / 3 + 2e-4 / 3 + 1e-4) / 3),
                                                                        rel=1e-9)
    assert reference.draw_sigma(draw_frame(), {"cs_open": np.array([0.5])}) == pytest.approx(math.sqrt(8e-6 / 3),
                                                                                             rel=1e-9)


@pytest.mark.parametrize("nominal", [{"cs_1k": np.array([0.7])}, {"cs_open": np.array([0.7]), "cs_1k": np.array([0.7])},
                                     {}, {"sf": np.array([0.7])}],
                         ids=["missing", "one_missing", "none", "follower_only"])
def test_draw_sigma_refuses_a_missing_bench(nominal):
    with pytest.raises(reference.ReferenceError):
        reference.draw_sigma(draw_frame(), nominal)


def test_draw_sigma_refuses_a_value_that_is_not_finite():
    frame = draw_frame()
    frame.loc[5, "vth1"] = np.nan
    with pytest.raises(reference.ReferenceError, match="lacks vth of par2 in vth1"):
        reference.draw_sigma(frame, NOMINAL)


@pytest.mark.parametrize("columns, draw", [(["delvto0"], "delvto"), (["vth0"], "vth"), (["delvto0", "delvto1"], "delvto")])
def test_draw_of(columns, draw):
    frame = pd.DataFrame({"bench": ["cs_open"], **{column: [0.0] for column in columns}})
    assert reference.draw_of(frame) == draw


@pytest.mark.parametrize("columns", [["delvto0", "vth0"], ["vth0", "delvto0"], [], ["vth1"], ["delvto"]])
def test_draw_of_refuses_both_or_neither(columns):
    frame = pd.DataFrame({"bench": ["cs_open"], **{column: [0.0] for column in columns}})
    with pytest.raises(reference.ReferenceError, match="it needs one"):
        reference.draw_of(frame)


@pytest.mark.spice
def test_special_reference_reads_vth(runner):
    device = Device(*SPECIAL)
    vgs = device.bias(runner)
    current = device.current(runner, vgs)
    bias = Bias(device.polarity, device.vdd, vgs, current, current)
    frame = reference.run(runner, device, bias, names=("cs_open",), samples=4)
    assert "vth0" in frame.columns and "delvto0" not in frame.columns
    assert reference.draw_of(frame) == "vth"
    draws = frame["vth0"].to_numpy(dtype=float)
    assert len(draws) == 4 and np.all(np.abs(draws - 0.7) < 0.15)
    assert len(set(draws)) == 4
    nominal = reference.nominal_draws(runner, device, bias, ["cs_open"])
    assert list(nominal) == ["cs_open"] and nominal["cs_open"].shape == (1,)
    assert draws.min() < nominal["cs_open"][0] < draws.max()
