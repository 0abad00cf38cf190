import re
import types

import pytest

from conftest import CASES, ROOT, render_case
from swems import benches
from swems.kit import library

REVIEW = CASES / "review"
FIXTURES = ROOT / "tests" / "fixtures" / "review"
CELL_NETLIST = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VGS = 0.834
# The cg source settles near 0.31 V at this gate bias, with the device saturated (VDS about 1.49 V).
VCOM = 1.2

STEP_MV = 10
# Gate sources perturbed in each arc deck, numbered as the kit's transistors. On nor3_2, 7 and 8 are the NMOS on A
# and 2 and 6 the PMOS on A. On einvp_1, 5 and 2 are the NMOS and PMOS of the enable inverter and 4 the output PMOS.
ARCS = {
    "nor3_2": dict(pins="in 0 0 0 0 vdd vdd {out}", before=1.8, after=0, edge="fall", precharge=False,
                   sources=("dv7", "dv8", "dv2", "dv6")),
    "einvp_1": dict(pins="0 in 0 0 vdd vdd {out}", before=0, after=1.8, edge="rise", precharge=True,
                    sources=("dv5", "dv2", "dv4")),
}


@pytest.fixture(scope="module")
def nominal(kit_path):
    return library.mismatch_pair(kit_path)[1]


# common-gate gm

@pytest.fixture(scope="module")
def gm_figures(runner, kit_path, nominal):
    deck = render_case("review/gm_cs_cg.sp.j2", title="cs and cg gm", vgs=VGS, vcom=VCOM, w=1, l=0.15)
    wanted = ["id_cs", "id_cg", "vs_cg", "gm_op_cs", "gm_op_cg", "gmbs_op_cg", "gm_cs", "gm_open", "gm_short"]
    return runner.run(deck, library.model_file(kit_path, nominal, ["nfet_01v8"]), wanted)


@pytest.mark.spice
def test_cs_copy_matches_cs_bench(runner, kit_path, nominal, gm_figures):
    copy = benches.Copy("cs", "cs_open", [benches.Part("nfet_01v8", 1, 0.15)])
    current = gm_figures["id_cs"]
    deck = benches.render(title="cs bench gm", models_line=".include models.spice", copies=[copy],
                          bias=benches.Bias("n", 1.8, VGS, current, current))
    bench = runner.run(deck, library.model_file(kit_path, nominal, ["nfet_01v8"]), ["cs_gm"])
    assert gm_figures["gm_cs"] == pytest.approx(bench["cs_gm"], rel=1e-6)


@pytest.mark.spice
def test_cg_biased_at_cs_current(gm_figures):
    assert gm_figures["id_cs"] > 1e-6
    assert gm_figures["id_cg"] == pytest.approx(gm_figures["id_cs"], rel=1e-3)
    assert gm_figures["vs_cg"] > 0.2


@pytest.mark.spice
def test_cg_gm_without_source_short_is_not_gm(gm_figures):
    assert gm_figures["gm_open"] < 0.01 * gm_figures["gm_cs"]


@pytest.mark.spice
def test_cg_gm_with_source_short_matches_cs(gm_figures):
    # Source and bulk both sit at AC ground, so gmb takes no part. What is left is the shift of the operating
    # point at equal current (VSB about 0.31 V, lower VDS), about 2%, which the model's own gm ratio predicts.
    ratio = gm_figures["gm_short"] / gm_figures["gm_cs"]
    assert ratio == pytest.approx(1, abs=0.05)
    assert ratio == pytest.approx(gm_figures["gm_op_cg"] / gm_figures["gm_op_cs"], rel=0.005)
    assert gm_figures["gmbs_op_cg"] > 0.05 * gm_figures["gm_op_cg"]


# gate sources of the cells

def subcircuit(text, cell):
    found = re.search(rf"^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends\b[^\n]*", text, re.S | re.M)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    return found[0]


def without_gate_sources(text):
    """The subcircuit with its gate sources taken out, each gate back on its driver."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header = " ".join(word for word in lines[0].split() if not re.fullmatch(r"dv\d+=0", word))
    drivers, devices = {}, []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] in "Vv":
            number = words[0][1:]
            if words[1] != f"g{number}" or words[3] != f"{{dv{number}}}":
                raise ValueError(f"gate source {words[0]} is not g{number} = driver + dv{number}")
            drivers[words[1]] = words[2]
        else:
            devices.append(words)
    restored = []
    for words in devices:
        gate = f"g{words[0][1:]}"
        if words[2] != gate or gate not in drivers:
            raise ValueError(f"{words[0]} has no gate source of its own")
        restored.append(" ".join(words[:2] + [drivers.pop(gate)] + words[3:]))
    if drivers:
        raise ValueError(f"gate sources without a transistor: {', '.join(drivers)}")
    return "\n".join([header, *restored, lines[-1]])


def edited(cell):
    return (REVIEW / f"{cell}_gate_sources.sp").read_text()


@pytest.mark.parametrize("cell", ARCS)
def test_fixture_is_kit_netlist(cell):
    kit = (library.kit_root() / CELL_NETLIST).read_text()
    assert subcircuit((FIXTURES / "cells.spice").read_text(), cell) == subcircuit(kit, cell)


@pytest.mark.parametrize("cell", ARCS)
def test_gate_sources_leave_cell_unchanged(cell):
    assert without_gate_sources(edited(cell)) == subcircuit((FIXTURES / "cells.spice").read_text(), cell)


@pytest.mark.parametrize("old, new", [
    ("V2 g2 A {dv2}\n", ""),
    ("V2 g2 A {dv2}", "V2 g2 A {dv6}"),
    ("X2 VPWR g2", "X2 VPWR A"),
], ids=["source missing", "shared value", "gate bypassed"])
def test_garbled_gate_sources_refused(old, new):
    assert old in edited("nor3_2")
    with pytest.raises(ValueError):
        without_gate_sources(edited("nor3_2").replace(old, new))


def test_gate_source_on_wrong_driver_found():
    garbled = edited("nor3_2").replace("V2 g2 A {dv2}", "V2 g2 B {dv2}")
    assert without_gate_sources(garbled) != subcircuit((FIXTURES / "cells.spice").read_text(), "nor3_2")


# signed delay sensitivities

@pytest.fixture(scope="module")
def sensitivities(runner, kit_path, nominal):
    """{cell: (nominal delay in ps, {source: ps per mV})} by central difference at +-10 mV."""
    models = library.model_file(kit_path, nominal, ["nfet_01v8", "pfet_01v8_hvt"])
    jobs = []
    for cell, arc in ARCS.items():
        copies = [types.SimpleNamespace(tag="nominal", source=None, dv=0)]
        copies += [types.SimpleNamespace(tag=f"{source}_{name}", source=source, dv=sign * STEP_MV * 1e-3)
                   for source in arc["sources"] for sign, name in ((1, "up"), (-1, "down"))]
        settings = {key: value for key, value in arc.items() if key != "sources"}
        deck = render_case("review/arc_delay.sp.j2", title=f"{cell} delay sensitivities", cell=cell,
                           cell_text=edited(cell), copies=copies, step="0.5p", stop="500p", **settings)
        jobs.append((deck, models, [f"delay_{copy.tag}" for copy in copies]))
    found = {}
    for cell, delays in zip(ARCS, runner.map(jobs)):
        slopes = {source: (delays[f"delay_{source}_up"] - delays[f"delay_{source}_down"]) * 1e12 / (2 * STEP_MV)
                  for source in ARCS[cell]["sources"]}
        found[cell] = delays["delay_nominal"] * 1e12, slopes
    return found


@pytest.mark.spice
@pytest.mark.parametrize("cell", ARCS)
def test_arc_switches(sensitivities, cell):
    assert 50 < sensitivities[cell][0] < 400


@pytest.mark.spice
def test_nor3_2_parallel_fingers_agree(sensitivities):
    slopes = sensitivities["nor3_2"][1]
    assert slopes["dv7"] == pytest.approx(slopes["dv8"], rel=0.02)
    assert slopes["dv2"] == pytest.approx(slopes["dv6"], rel=0.02)


@pytest.mark.spice
def test_nor3_2_y_rise_signs(sensitivities):
    # The NMOS on A works against the PMOS here. A's fall couples Y about 0.1 V below ground and the NMOS, still on,
    # pulls it back, so a stronger NMOS starts the rise earlier. Its share stays near a twentieth of the PMOS one.
    slopes = sensitivities["nor3_2"][1]
    assert slopes["dv2"] > 0
    assert slopes["dv7"] < 0
    assert abs(slopes["dv7"]) < 0.1 * slopes["dv2"]


@pytest.mark.spice
def test_einvp_1_z_rise_signs(sensitivities):
    slopes = sensitivities["einvp_1"][1]
    assert slopes["dv5"] < 0 < slopes["dv4"]
    assert 0.5 < -slopes["dv5"] / slopes["dv4"] < 2
    assert abs(slopes["dv2"]) < 0.1 * slopes["dv4"]
