import re
import types

import numpy as np
import pytest
from scipy import optimize

from conftest import after_control, render_case
from swems import benches
from swems.benches import BENCHES, CS_LOADS, PARALLEL, Bias, BenchError, Copy, Part
from swems.mismatch import reference, standin
from swems.mismatch.device import GM_ID_CAP, TARGET_SPREAD, Device, DeviceError
from swems.mismatch.standin import Sources

FLAVOURS = ("nfet_01v8", "pfet_01v8_hvt")
STEP = 1e-3
SLOPE_BENCHES = ("cs_open", "cs_100", "sf", "cg", "par4")
OTA_DEVICES = 4
PAR_SAMPLES = 400
REFERENCE_SAMPLES = 200
# 400 samples leave about 5% of sampling error on the ratio of two relative SDs, and 12% still tells 0.5 from
# 0.354 and 0.707, a root two either way
RATIO_TOLERANCE = 0.12


def one_of_each(device, names=BENCHES):
    copies = []
    for name in names:
        copy = reference.kit_copies(device, name, 1)[0]
        copy.tag = name
        copies.append(copy)
    return copies


def op_reads(copies):
    """(name, expression) of the node voltages of each copy and the operating point of each OTA device."""
    reads = []
    for copy in copies:
        kind, tag = copy.spec.kind, copy.tag
        if kind == "ota5":
            reads += [(f"{tag}_v{node}", f"v({node}_{tag})") for node in ("out", "n", "p")]
            for index, part in enumerate(copy.parts + copy.mirror):
                reads += [(f"{tag}_m{index}_{name}", f"@m.x_{tag}_{index}.msky130_fd_pr__{part.flavour}[{name}]")
                          for name in ("vds", "vdsat")]
            continue
        reads += [(f"{tag}_vg", f"v(g_{tag})"), (f"{tag}_vd", f"v(dm_{tag})")]
        if kind in ("sf", "cg"):
            reads.append((f"{tag}_vs", f"v(s_{tag})"))
    return reads


def bench_figures(runner, device, bias, names=BENCHES, reads=True):
    copies = one_of_each(device, names)
    deck = benches.render(title=f"bench hand check {device.label}", models_line=".include models.spice", copies=copies,
                          bias=bias, temp=device.temp)
    wanted = benches.measures(copies)
    if reads:
        found = op_reads(copies)
        deck = after_control(deck, render_case("bench_op_reads.sp.j2", reads=found))
        wanted += [name for name, _ in found]
    return runner.run(deck, device.models(False), wanted)


@pytest.fixture(scope="module", params=FLAVOURS)
def nominal(request, runner):
    device = Device(request.param, 1, 0.15)
    bias = device.bench_bias(runner, device.bias(runner))
    return types.SimpleNamespace(device=device, bias=bias, values=bench_figures(runner, device, bias))


@pytest.fixture(scope="module")
def slopes(runner, nominal):
    """{bench: (dId/dVG by a 1 mV step either side, bias current)} of its devices held at the bench's own node
    voltages."""
    device, values = nominal.device, nominal.values
    rail = 0.0 if device.polarity == "n" else device.vdd
    rows = []
    for name in SLOPE_BENCHES:
        source = values.get(f"{name}_vs", rail)
        for tag, shift in (("down", -STEP), ("centre", 0.0), ("up", STEP)):
            rows.append({"tag": f"{name}_{tag}", "gate": f"{values[f'{name}_vg'] + shift:.9g}",
                         "drain": f"{values[f'{name}_vd']:.9g}", "source": f"{source:.9g}", "body": f"{rail:g}",
                         "count": BENCHES[name].units})
    deck = render_case("bench_dc_slope.sp.j2", title=f"dc slope {device.label}", temp=device.temp, rows=rows,
                       flavour=device.flavour, w=f"{device.w:g}", l=f"{device.l:g}")
    currents = runner.run(deck, device.models(False), [f"{end}_{row['tag']}" for row in rows for end in ("id", "is")])
    # sf and cg feed their source, and the drain current is larger than that by the body current
    fed = {name: "is" if name in ("sf", "cg") else "id" for name in SLOPE_BENCHES}
    return {name: ((currents[f"id_{name}_up"] - currents[f"id_{name}_down"]) / (2 * STEP),
                   currents[f"{fed[name]}_{name}_centre"]) for name in SLOPE_BENCHES}


# bench table and deck text

def test_bench_names():
    assert list(BENCHES) == ["cs_100", "cs_1k", "cs_10k", "cs_100k", "cs_1meg", "cs_open", "sf", "cg", "ota5", "par1",
                             "par2", "par4", "par8"]
    assert set(benches.FIT_BENCHES) <= set(BENCHES)
    assert [BENCHES[name].transistors for name in ("cs_open", "sf", "cg", "ota5", "par8")] == [1, 1, 1, 4, 8]


def test_unknown_bench_names_the_benches():
    with pytest.raises(BenchError, match="no bench 'nope'; the benches are cs_100, cs_1k, .*, ota5, par1, par2, par4, par8$"):
        benches.bench("nope")


def test_figure_names():
    assert benches.figure_names(["cs_open", "ota5"]) == ["cs_open_gm", "cs_open_rout", "cs_open_av", "ota5_gm",
                                                         "ota5_rout", "ota5_av", "ota5_offset"]
    assert len(benches.figure_names()) == 3 * len(BENCHES) + 1
    with pytest.raises(BenchError, match="no bench 'cs_2k'"):
        benches.figure_names(["cs_2k"])


def test_measures_and_draw_names():
    part, mirror = Part("nfet_01v8", 1, 0.15), Part("pfet_01v8_hvt", 1, 0.15)
    copies = [Copy("c0", "par2", [part, part]), Copy("c1", "ota5", [part, part], [mirror, mirror])]
    assert benches.draw_names(copies[1]) == ["c1_delvto0", "c1_delvto1", "c1_delvto2", "c1_delvto3"]
    assert benches.measures(copies) == ["c0_gm", "c0_rout", "c0_av", "c1_gm", "c1_rout", "c1_av", "c1_offset"]
    assert benches.measures(copies, read_delvto=True)[-6:] == ["c0_delvto0", "c0_delvto1", "c1_delvto0", "c1_delvto1",
                                                               "c1_delvto2", "c1_delvto3"]


@pytest.mark.parametrize("polarity, vgs, values", [
    ("n", 0.834, {"rail": "0", "far": "vdd", "gate": "0.834", "lifted": "1.134", "vcm": "1.034", "tail": "2e-06"}),
    ("p", 0.787, {"rail": "vdd", "far": "0", "gate": "1.013", "lifted": "0.713", "vcm": "0.813", "tail": "2e-06"}),
])
def test_bias_values_from_each_rail(polarity, vgs, values):
    found = Bias(polarity, 1.8, vgs, 3e-5, 1e-6).values
    assert {name: found[name] for name in values} == values
    assert found["current"] == "3e-05"


@pytest.mark.parametrize("polarity, vgs, current, ota_current, refused", [
    ("x", 0.8, 1e-6, 1e-6, True), ("N", 0.8, 1e-6, 1e-6, True), ("", 0.8, 1e-6, 1e-6, True),
    ("n", 0.0, 1e-6, 1e-6, True), ("n", 0.001, 1e-6, 1e-6, False), ("n", -0.1, 1e-6, 1e-6, True),
    ("p", 1.8, 1e-6, 1e-6, True), ("p", 1.799, 1e-6, 1e-6, False), ("p", float("nan"), 1e-6, 1e-6, True),
    ("n", 0.8, 0.0, 1e-6, True), ("n", 0.8, -1e-6, 1e-6, True), ("n", 0.8, 1e-15, 1e-15, False),
    ("n", 0.8, 1e-6, 0.0, True), ("n", 0.8, float("nan"), 1e-6, True),
])
def test_bias_limits(polarity, vgs, current, ota_current, refused):
    if not refused:
        assert Bias(polarity, 1.8, vgs, current, ota_current).vgs == vgs
        return
    with pytest.raises(BenchError, match="polarity is n or p|0 < VGS < VDD and positive currents"):
        Bias(polarity, 1.8, vgs, current, ota_current)


@pytest.mark.parametrize("vdd, current, ota_current", [(float("inf"), 1e-6, 1e-6), (1.8, float("inf"), 1e-6),
                                                       (1.8, 1e-6, float("inf"))])
def test_bias_refuses_infinite_values(vdd, current, ota_current):
    with pytest.raises(BenchError):
        Bias("n", vdd, 0.8, current, ota_current)


NFET, PFET = Part("nfet_01v8", 1, 0.15), Part("pfet_01v8_hvt", 1, 0.15)


@pytest.mark.parametrize("copy, message", [
    (Copy("c0", "cs_open", [NFET, NFET]), "copy c0 of cs_open has 2 devices and 0 mirror devices, and the bench takes 1 and 0"),
    (Copy("c0", "cs_open", []), "has 0 devices"),
    (Copy("c0", "cs_open", [NFET], [PFET, PFET]), "has 1 device and 2 mirror devices, and the bench takes 1 and 0"),
    (Copy("c3", "par4", [NFET] * 3), "copy c3 of par4 has 3 devices and 0 mirror devices, and the bench takes 4 and 0"),
    (Copy("c0", "ota5", [NFET, NFET]), "ota5 has 2 devices and 0 mirror devices, and the bench takes 2 and 2"),
    (Copy("c0", "ota5", [NFET, NFET], [PFET]), "has 2 devices and 1 mirror device"),
    (Copy("c0", "nope", [NFET]), "no bench 'nope'"),
])
def test_render_refuses_a_copy_of_the_wrong_size(copy, message):
    good = Copy("ok", "cs_open", [NFET])
    with pytest.raises(BenchError, match=message):
        benches.render(title="t", models_line="", copies=[good, copy], bias=Bias("n", 1.8, 0.8, 1e-5, 1e-6))


@pytest.mark.parametrize("polarity, flavour, lines", [
    ("n", "nfet_01v8", ["vin_c0 g_c0 0 dc 0.834 ac 1", "x_c0_0 dm_c0 g_c0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                        "l_c0 vdd d_c0 1e9", "r_c0 vdd d_c0 10000.0"]),
    ("p", "pfet_01v8_hvt", ["vin_c0 g_c0 0 dc 0.966 ac 1",
                            "x_c0_0 dm_c0 g_c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", "l_c0 0 d_c0 1e9",
                            "r_c0 0 d_c0 10000.0"]),
])
def test_cs_wired_from_its_rail(polarity, flavour, lines):
    deck = benches.render(title="t", models_line="", copies=[Copy("c0", "cs_10k", [Part(flavour, 1, 0.15)])],
                          bias=Bias(polarity, 1.8, 0.834, 1e-5, 1e-6))
    assert set(lines) <= set(deck.splitlines())


# bias search on a drain current law of known gm/Id

THERMAL = 0.0257
SLOPE_FACTOR = 1.3
THRESHOLD = 0.5


def law_current(volts):
    return np.log1p(np.exp((volts - THRESHOLD) / (2 * SLOPE_FACTOR * THERMAL))) ** 2


def law_gm_id(volts):
    x = (volts - THRESHOLD) / (2 * SLOPE_FACTOR * THERMAL)
    return 1 / (1 + np.exp(-x)) / (SLOPE_FACTOR * THERMAL * np.log1p(np.exp(x)))


class LawRunner:
    """Answers a bias sweep deck with the drain currents of the law at its gate voltages."""

    def __init__(self, vdd, polarity, law=law_current):
        self.vdd, self.polarity, self.law = vdd, polarity, law

    def run(self, deck, models, names):
        gates = [float(volts) for volts in re.findall(r"^vg\d+ g\d+ 0 dc (\S+)$", deck, re.M)]
        assert len(gates) == len(names)
        if self.polarity == "p":
            gates = [self.vdd - volts for volts in gates]
        return {name: float(self.law(volts)) for name, volts in zip(names, gates)}


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("sigma_mv", [10.0, 13.2, 13.4, 20.0, 40.0])
def test_bias_search_on_a_known_law(monkeypatch, flavour, sigma_mv):
    # 13.33 mV is where TARGET_SPREAD / sigma meets GM_ID_CAP; 13.2 mV is capped and 13.4 mV is not
    monkeypatch.setattr(Device, "sigma_vth", sigma_mv * 1e-3)
    device = Device(flavour, 1, 0.15)
    wanted = min(TARGET_SPREAD / device.sigma_vth, GM_ID_CAP)
    crossing = optimize.brentq(lambda volts: law_gm_id(volts) - wanted, THRESHOLD - 0.2, device.vdd)
    vgs = device.bias(LawRunner(device.vdd, device.polarity))
    # the bias is rounded to 1 mV, and the cap moves the crossing by 1.1 mV between 13.2 and 13.4 mV
    assert vgs == pytest.approx(crossing, abs=0.6e-3)
    assert law_gm_id(vgs) == pytest.approx(wanted, rel=0.005)


def test_bias_search_refuses_a_law_that_never_crosses(monkeypatch):
    monkeypatch.setattr(Device, "sigma_vth", 0.02)
    device = Device("nfet_01v8", 1, 0.15)
    with pytest.raises(DeviceError, match="never crosses 0.2 in strong inversion"):
        device.bias(LawRunner(device.vdd, "n", law=lambda volts: np.exp(volts / (SLOPE_FACTOR * THERMAL))))


# nominal benches in ngspice

@pytest.mark.spice
@pytest.mark.parametrize("name", SLOPE_BENCHES)
def test_gm_is_the_dc_slope(nominal, slopes, name):
    assert nominal.values[f"{name}_gm"] == pytest.approx(abs(slopes[name][0]), rel=0.01)


@pytest.mark.spice
@pytest.mark.parametrize("name", SLOPE_BENCHES)
def test_slope_deck_holds_the_bench_current(nominal, slopes, name):
    assert slopes[name][1] == pytest.approx(BENCHES[name].units * nominal.bias.current, rel=1e-4)


@pytest.mark.spice
def test_av_and_rout_follow_the_load(nominal):
    found = {load: {figure: nominal.values[f"cs_{load}_{figure}"] for figure in benches.FIGURES} for load in CS_LOADS}
    ro = found["open"]["rout"]
    for load, rd in CS_LOADS.items():
        parallel = ro if rd is None else ro * rd / (ro + rd)
        assert found[load]["rout"] == pytest.approx(parallel, rel=1e-3)
        assert found[load]["av"] == pytest.approx(found[load]["gm"] * found[load]["rout"], rel=1e-3)
        assert found[load]["gm"] == pytest.approx(found["open"]["gm"], rel=1e-6)
    assert found["100"]["av"] == pytest.approx(found["100"]["gm"] * 100, rel=0.01)


@pytest.mark.spice
def test_source_follower_gain(nominal):
    assert 0.7 < nominal.values["sf_av"] < 1


@pytest.mark.spice
def test_common_gate_source_at_ac_ground(nominal):
    # without the source short the source follows the gate, and gm read 1.3e-8 S where cs read 2.6e-4 S
    assert nominal.values["cg_gm"] == pytest.approx(nominal.values["cs_open_gm"], rel=0.05)


@pytest.mark.spice
def test_parallel_benches_scale_with_n(nominal):
    values = nominal.values
    for figure in benches.FIGURES:
        assert values[f"par1_{figure}"] == pytest.approx(values[f"cs_open_{figure}"], rel=1e-9)
    for count in PARALLEL:
        assert values[f"par{count}_gm"] == pytest.approx(count * values["par1_gm"], rel=1e-3)
        assert values[f"par{count}_rout"] == pytest.approx(values["par1_rout"] / count, rel=1e-3)
        assert values[f"par{count}_av"] == pytest.approx(values["par1_av"], rel=1e-3)


@pytest.mark.spice
def test_ota_follower_offset(nominal):
    values = nominal.values
    assert abs(values["ota5_offset"]) < 0.05
    assert values["ota5_vn"] == pytest.approx(values["ota5_vout"], abs=1e-6)
    assert values["ota5_vout"] == pytest.approx(values["ota5_vp"] + values["ota5_offset"], abs=1e-9)


@pytest.mark.spice
@pytest.mark.parametrize("index", range(OTA_DEVICES))
def test_ota_devices_in_saturation(nominal, index):
    # the pair and the mirror sit near threshold, where vdsat is only a few kT/q, so saturation asks 0.1 V more
    vds, vdsat = (abs(nominal.values[f"ota5_m{index}_{name}"]) for name in ("vds", "vdsat"))
    assert vds > vdsat + 0.1


@pytest.mark.spice
def test_bias_puts_spread_at_a_fifth(nominal):
    gm_id = nominal.values["cs_open_gm"] / nominal.bias.current
    assert gm_id < GM_ID_CAP
    assert gm_id * nominal.device.sigma_vth == pytest.approx(TARGET_SPREAD, abs=0.01)


@pytest.mark.spice
def test_bias_stops_at_the_gm_id_cap(runner):
    device = Device("nfet_01v8", 1, 0.5)
    assert GM_ID_CAP * device.sigma_vth < TARGET_SPREAD - 0.01
    vgs = device.bias(runner)
    current = device.current(runner, vgs)
    values = bench_figures(runner, device, Bias("n", device.vdd, vgs, current, current), ["cs_open"], reads=False)
    assert values["cs_open_gm"] / current == pytest.approx(GM_ID_CAP, abs=0.15)


# spread of the parallel bench, N = 4 against N = 1

def relative_sd(frame, name, figure="gm"):
    values = frame.loc[frame["bench"] == name, figure].to_numpy(dtype=float)
    return np.std(values, ddof=1) / np.mean(values)


@pytest.mark.spice
def test_parallel_spread_falls_as_root_n_in_the_stand_in(runner, device, bias):
    names = ("par1", "par4")
    draws = {name: standin.bench_draws(name, 6000 + index, PAR_SAMPLES) for index, name in enumerate(names)}
    frame = standin.run(runner, device, bias, names, Sources(sigma_vgs=device.sigma_vth * 1e3), draws,
                        label="parallel hand check")
    assert len(frame) == 2 * PAR_SAMPLES
    ratio = relative_sd(frame, "par4") / relative_sd(frame, "par1")
    assert ratio == pytest.approx(0.5, rel=RATIO_TOLERANCE)


@pytest.mark.spice
def test_parallel_spread_falls_as_root_n_in_the_reference(runner, device, bias):
    frame = reference.run(runner, device, bias, ["par1", "par4"], samples=REFERENCE_SAMPLES, base_seed=9000)
    ratio = relative_sd(frame, "par4") / relative_sd(frame, "par1")
    assert ratio == pytest.approx(0.5, rel=RATIO_TOLERANCE)

    # every unit device of par4 is a draw of its own
    delvto = frame.loc[frame["bench"] == "par4", reference.draw_columns(frame, "par4")].to_numpy(dtype=float)
    assert delvto.shape == (REFERENCE_SAMPLES, 4)
    correlation = np.corrcoef(delvto, rowvar=False)
    assert np.all(np.abs(correlation[np.triu_indices(4, 1)]) < 0.25)
