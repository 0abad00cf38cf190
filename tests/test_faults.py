import fnmatch
import json
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from swems.mismatch import standin

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIGURATIONS = ["swems.toml", "release.toml"]
# single-device gate sigmas in mV: the input pair's from the nfet_01v8 card at 1/0.15, and a mirror's unlike it
SIGMA_VGS_MV = 20.48
MIRROR_SIGMA_VGS_MV = 25.0


def _planted(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "swems", copy / "swems", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / name)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def _python(copy, code):
    return subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, timeout=300)


# the fault list

@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in " ".join(patch.read_text().splitlines()[:3]).lower()


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_fault_list_matches_patches(name):
    faults = tomllib.loads((ROOT / "signoff" / name).read_text())["fault"]
    assert {fault["patch"] for fault in faults} == {f"tests/faults/{patch.name}" for patch in PATCHES}
    assert {fault["name"] for fault in faults} == {"seed_reused", "seed_reused_reference", "seed_reused_switching",
                                                   "gate_source_dropped", "pair_difference_sigma",
                                                   "pair_difference_sigma_ota", "nmos_pmos_signs_swapped"}


@pytest.mark.parametrize("name", CONFIGURATIONS)
def test_every_fault_names_binding_rows(name):
    config = tomllib.loads((ROOT / "signoff" / name).read_text())
    binding = [row["name"] for row in config["spec"] if not row.get("stretch")]
    for fault in config["fault"]:
        if "fails" in fault:
            check, _, pattern = fault["fails"].partition(":")
            assert check == "spec"
            assert fnmatch.filter(binding, pattern), fault["name"]


def test_fault_reruns_stay_on_the_cheap_own_check():
    config = tomllib.loads((ROOT / "signoff" / "swems.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for fault in config["fault"]:
        if "fails" in fault:
            chosen = fnmatch.filter(rows, fault["fails"].partition(":")[2])
            # the playback reruns from the cache of CI's own run, since the patch leaves every deck as it was
            cheap = "einvp_1_playback" if fault["name"] == "nmos_pmos_signs_swapped" else "nfet_01v8_w1_l0p15_own"
            assert {rows[row]["figure"].split(".")[0] for row in chosen} == {cheap}, fault["name"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(tmp_path, patch):
    _planted(tmp_path, patch.name)


# one seed for every sample

@pytest.mark.spice
def test_reused_seed_is_refused_by_the_reference(tmp_path):
    copy = _planted(tmp_path, "seed_reused.patch")
    code = ("from swems.mismatch import reference; from swems.mismatch.device import Device; "
            "from swems.spice.runner import Runner; "
            f"runner = Runner({str(tmp_path / 'build')!r}, workers=2, progress=False); "
            "device = Device('nfet_01v8', 1, 0.15); "
            "reference.run(runner, device, device.bench_bias(runner, device.bias(runner)), ['cs_open'], samples=101)")
    done = _python(copy, code)
    assert done.returncode != 0
    assert "repeat each other" in done.stderr


@pytest.mark.spice
def test_reused_seed_is_refused_by_the_switching_reference(tmp_path):
    copy = _planted(tmp_path, "seed_reused.patch")
    code = ("from swems.mismatch import switching; from swems.mismatch.device import Device; "
            "from swems.spice.runner import Runner; "
            f"runner = Runner({str(tmp_path / 'build')!r}, workers=2, progress=False); "
            "switching.reference(runner, Device('pfet_01v8_hvt', 1, 0.15), samples=101)")
    done = _python(copy, code)
    assert done.returncode != 0
    assert "repeat each other" in done.stderr


def test_reused_seed_collapses_the_draws(tmp_path):
    copy = _planted(tmp_path, "seed_reused.patch")
    code = ("from swems.mismatch import standin; import numpy; d = standin.bench_draws('ota5', 5, 50); "
            "print(max(float(numpy.ptp(v, axis=0).max()) for v in [*d['mirror'].values(), *(d[s] for s in standin.SOURCES)]))")
    done = _python(copy, code)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == 0.0
    assert np.ptp(standin.bench_draws("ota5", 5, 50)["sigma_vgs"], axis=0).min() > 0


# gate-series source dropped

_GATES = ("from swems.mismatch import standin; from swems.mismatch.device import Device; "
          "device = Device('nfet_01v8', 1, 0.15); sources = standin.Sources(1, 20, 0); "
          "copies = [copy for name in ('cs_open', 'ota5') for copy in "
          "standin.copies_for(device, name, sources, standin.bench_draws(name, 5, 3), 0, 3, sources)]; "
          "print(sum(part.dvgs is not None for copy in copies for part in copy.parts + copy.mirror), "
          "sum(len(copy.parts + copy.mirror) for copy in copies))")


def test_dropped_gate_source_leaves_every_device(tmp_path):
    clean = _python(ROOT, _GATES)
    assert clean.returncode == 0, clean.stderr
    assert clean.stdout.split() == ["15", "15"]
    done = _python(_planted(tmp_path, "gate_source_dropped.patch"), _GATES)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["0", "15"]


# pair-difference sigma taken as single-device sigma

_OFFSET = ("from swems.mismatch import standin; import json, numpy; d = standin.bench_draws('ota5', 11, 20000); "
           f"pair = standin.pair_gates({SIGMA_VGS_MV}, 1.0, 0.15, d['sigma_vgs'][:, 0], d['sigma_vgs'][:, 1]); "
           f"mirror = standin.pair_gates({MIRROR_SIGMA_VGS_MV}, 1.0, 0.15, "
           "d['mirror']['sigma_vgs'][:, 0], d['mirror']['sigma_vgs'][:, 1]); "
           "print(json.dumps({'pair': float(numpy.std(pair[0] - pair[1])), 'mirror': float(numpy.std(mirror[0] - mirror[1])), "
           "'offset': float(numpy.std(pair[0] - pair[1] + mirror[0] - mirror[1])), 'device': float(numpy.std(pair[0]))}))")


def _spreads(copy):
    done = _python(copy, _OFFSET)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_pair_fault_moves_the_offset_sigma_by_root_two(tmp_path):
    clean = _spreads(ROOT)
    planted = _spreads(_planted(tmp_path, "pair_difference_sigma.patch"))

    # clean draws: each device keeps its single sigma and the difference has root two of it
    assert clean["device"] * 1e3 == pytest.approx(SIGMA_VGS_MV, rel=0.03)
    assert clean["pair"] * 1e3 == pytest.approx(math.sqrt(2) * SIGMA_VGS_MV, rel=0.03)

    # To first order the offset is the input pair's gate difference plus the mirror's times a gm ratio. Both
    # differences shrink by the same factor, and the offset with them.
    for name in ("pair", "mirror", "offset"):
        assert planted[name] / clean[name] == pytest.approx(1 / math.sqrt(2), rel=0.01)

    # a prediction that passes the 10% goal at either edge misses it with the fault
    for monte_carlo in (clean["offset"] / 1.099, clean["offset"] / 0.901):
        assert abs(clean["offset"] / monte_carlo - 1) * 100 < 10
        assert abs(planted["offset"] / monte_carlo - 1) * 100 > 10


def test_pair_fault_moves_the_pair_row(tmp_path):
    code = "from swems.mismatch import card; print(card.pair_sigma(20.0, 1.0, 0.15) / 0.15 ** 0.5)"
    clean, planted = _python(ROOT, code), _python(_planted(tmp_path, "pair_difference_sigma.patch"), code)
    assert clean.returncode == 0 and planted.returncode == 0, clean.stderr + planted.stderr
    assert float(clean.stdout) == pytest.approx(28.284, rel=1e-4)
    assert float(planted.stdout) == pytest.approx(20.0, rel=1e-9)


# NMOS and PMOS signs swapped

SIGN_CODE = """
import json
from swems.cell import description, propagate
from swems.spice.runner import Runner
cell = description.load("{root}/cells/sky130_fd_sc_hd__einvp_1.toml")
setup = propagate.setup(cell, "{root}/cards")
runner = Runner("{build}", workers=2, progress=False)
window = propagate.window(runner, setup, cell.arcs)
found = propagate.run_points(runner, setup, cell.arc("TE_Z_enable"), window, [cell.points[0]])[cell.points[0]]
print(json.dumps({{name: slope for name, (slope, _) in found["cell_rise"][1].items()}}))
"""


@pytest.mark.spice
def test_sign_fault_turns_the_playback_of_einvp_1_te_to_z_rise(tmp_path):
    code = SIGN_CODE.format(root=ROOT, build=tmp_path / "build")
    clean = _python(ROOT, code)
    assert clean.returncode == 0, clean.stderr
    slopes = json.loads(clean.stdout)
    # the inverting NMOS and the output PMOS push the rise opposite ways, which only this arc's playback can see
    assert slopes["X5"] < 0 < slopes["X4"]
    assert abs(slopes["X5"]) > 0.3 * abs(slopes["X4"])

    planted = _python(_planted(tmp_path, "nmos_pmos_signs_swapped.patch"), code)
    assert planted.returncode == 0, planted.stderr
    swapped = json.loads(planted.stdout)
    for name, slope in slopes.items():
        sign = -1 if name in ("X1", "X3", "X5") else 1
        assert swapped[name] == pytest.approx(sign * slope, rel=1e-12, abs=0)

    # the playback's own Monte Carlo of 40 samples, from the cache of the clean run
    command = ["-m", "swems", "--quiet", "--jobs", "2", "--build", str(tmp_path / "build"), "cell-playback",
               "sky130_fd_sc_hd__einvp_1", "--arcs", "TE_Z_enable", "--samples", "40", "--cells", str(ROOT / "cells"),
               "--cards", str(ROOT / "cards")]
    found = {}
    for where in (ROOT, tmp_path / "copy"):
        done = subprocess.run([sys.executable, *command], cwd=where, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, done.stderr
        found[where] = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert 0.8 <= float(found[ROOT]["te_z_enable_cell_rise_slope"]) <= 1.2
    assert float(found[tmp_path / "copy"]["te_z_enable_cell_rise_slope"]) < 0.8
