import numpy as np
import pytest

from swems import benches
from swems.benches import Copy

pytestmark = pytest.mark.spice


def _cs(runner, device, vgs, loads):
    copies = [Copy(f"c{index}", load, device.l) for index, load in enumerate(loads)]
    deck = benches.render_cs(title="cs hand check", models_line=".include models.spice", flavour=device.flavour,
                             w=device.w, vgs=vgs, copies=copies)
    values = runner.run(deck, device.models(False), benches.measures(copies))
    return [{figure: values[f"{copy.tag}_{figure}"] for figure in benches.FIGURES} for copy in copies]


def _currents(runner, device, gates):
    deck = benches._environment.get_template("bias.sp.j2").render(
        title="dc currents", temp=25, vdd="1.8", gates=gates, flavour=device.flavour, w=f"{device.w:g}", l=f"{device.l:g}")
    values = runner.run(deck, device.models(False), [f"id{index}" for index in range(len(gates))])
    return np.abs([values[f"id{index}"] for index in range(len(gates))])


def test_gm_run_is_the_dc_slope(runner, device, vgs):
    shorted = _cs(runner, device, vgs, ["open"])[0]["gm"]
    low, high = _currents(runner, device, [vgs - 0.001, vgs + 0.001])
    assert shorted == pytest.approx((high - low) / 0.002, rel=0.01)


def test_av_and_rout_follow_the_load(runner, device, vgs):
    found = dict(zip(benches.CS_LOADS, _cs(runner, device, vgs, list(benches.CS_LOADS))))
    ro = found["open"]["rout"]
    for load, rd in benches.CS_LOADS.items():
        parallel = ro if rd is None else ro * rd / (ro + rd)
        assert found[load]["rout"] == pytest.approx(parallel, rel=1e-3)
        assert found[load]["av"] == pytest.approx(found[load]["gm"] * found[load]["rout"], rel=1e-3)
    assert found["100"]["av"] == pytest.approx(found["100"]["gm"] * 100, rel=0.01)


def test_bias_puts_spread_at_a_fifth(runner, device, vgs):
    current = _currents(runner, device, [vgs])[0]
    gm = _cs(runner, device, vgs, ["open"])[0]["gm"]
    assert gm / current * device.sigma_vth == pytest.approx(0.2, abs=0.01)
