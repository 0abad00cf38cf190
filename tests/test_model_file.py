import math
import re

import numpy as np
import pytest

from conftest import render_case
from swems.kit import library
from swems.mismatch.device import FLAVOURS
from swems.spice.runner import RunError
from test_flavours import SHORTEST

LENGTHS = (0.15, 0.16, 0.5, 0.15)
WANTED = [f"{name}{index}" for index in range(len(LENGTHS)) for name in ("id", "dv")]
SEED = 7


def deck(models_line, lengths=LENGTHS, seed=SEED):
    return render_case("op_currents.sp.j2", title="model file check", models_line=models_line, seed=seed,
                       lengths=lengths)


def flavour_deck(flavour, w, l):
    """Nominal op deck of one device of any flavour, on at |VGS| = |VDS| = VDD."""
    polarity, vdd, _ = FLAVOURS[flavour]
    return render_case("flavour_currents.sp.j2", title=f"model file check {flavour}", vdd=vdd, polarity=polarity,
                       flavour=flavour, devices=[(vdd, w, l)])


@pytest.fixture(scope="module")
def full_section(runner, kit_path):
    # the only run of the whole library, about 8 s of parsing
    return runner.run(deck(f".lib {kit_path} tt_mm"), "", WANTED)


@pytest.mark.spice
def test_trimmed_file_matches_full_section(runner, kit_path, sections, full_section):
    trimmed = runner.run(deck(".include models.spice"),
                         library.model_file(kit_path, sections[0], ["nfet_01v8"], widen=False), WANTED)
    assert trimmed == full_section
    assert full_section["dv0"] != 0 and full_section["dv0"] != full_section["dv3"]


@pytest.mark.spice
def test_widening_keeps_lengths_from_the_minimum(runner, kit_path, sections, full_section):
    widened = runner.run(deck(".include models.spice"), library.model_file(kit_path, sections[0], ["nfet_01v8"]), WANTED)
    assert widened == full_section


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_widened_file_lowers_only_the_shortest_bin(kit_path, sections, flavour):
    shortest = SHORTEST[flavour][1]
    plain = library.model_file(kit_path, sections[1], [flavour], widen=False)
    widened = library.model_file(kit_path, sections[1], [flavour])
    assert library.shortest_lmin(plain) == pytest.approx(shortest * 1e-6)
    assert library.shortest_lmin(widened) == pytest.approx((shortest - library.LMIN_MARGIN_UM) * 1e-6)
    assert len(plain.splitlines()) == len(widened.splitlines())
    changed = [(old, new) for old, new in zip(plain.splitlines(), widened.splitlines()) if old != new]
    assert changed and all("lmin" in old and "lmin" in new for old, new in changed[1:])
    limits = [float(value) for value in re.findall(r"\blmin\s*=\s*([0-9.eE+-]+)", plain, re.I)]
    assert sum(math.isclose(value, shortest * 1e-6, rel_tol=1e-9) for value in limits) == len(changed) - 1


@pytest.mark.spice
def test_current_smooth_through_old_edge(runner, kit_path, sections):
    lengths = np.round(np.arange(0.13, 0.17 + 1e-9, 0.0025), 4)
    wanted = [f"id{index}" for index in range(len(lengths))]
    values = runner.run(deck(".include models.spice", lengths, None),
                        library.model_file(kit_path, sections[1], ["nfet_01v8"]), wanted)
    current = np.array([values[name] for name in wanted])
    assert np.all(np.diff(current) < 0)

    # second difference at index k is centred on lengths[k + 1]
    second = np.abs(np.diff(np.log(current), 2))
    edge = int(np.flatnonzero(np.isclose(lengths, 0.15))[0]) - 1
    assert second[edge] <= 3 * min(second[edge - 1], second[edge + 1])


@pytest.mark.spice
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_unwidened_file_has_no_model_below_minimum(fresh_runner, kit_path, sections, flavour):
    w, l = SHORTEST[flavour]
    with pytest.raises(RunError):
        fresh_runner.run(flavour_deck(flavour, w, l - 0.01),
                         library.model_file(kit_path, sections[1], [flavour], widen=False), ["id0"])
    kept = list((fresh_runner.build / "failed").iterdir())
    assert len(kept) == 1
    # ngspice writes its model errors to stderr, which the runner keeps apart from the printed values
    assert "could not find a valid modelname" in (kept[0] / "ngspice.err").read_text()
    assert "could not find a valid modelname" not in (kept[0] / "ngspice.log").read_text()


@pytest.mark.spice
def test_model_error_named_in_run_error(fresh_runner, kit_path, sections):
    with pytest.raises(RunError, match="could not find a valid modelname"):
        fresh_runner.run(deck(".include models.spice", [0.14], None),
                         library.model_file(kit_path, sections[1], ["nfet_01v8"], widen=False), ["id0"])


@pytest.mark.spice
@pytest.mark.parametrize("flavour", FLAVOURS)
def test_widened_file_has_no_model_past_its_edge(fresh_runner, kit_path, sections, flavour):
    w, l = SHORTEST[flavour]
    models = library.model_file(kit_path, sections[1], [flavour])
    with pytest.raises(RunError, match="could not find a valid modelname"):
        fresh_runner.run(flavour_deck(flavour, w, l - library.LMIN_MARGIN_UM - 0.001), models, ["id0"])
