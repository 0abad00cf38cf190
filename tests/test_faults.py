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
                                                   "pair_difference_sigma_ota"}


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
            assert {rows[row]["figure"].split(".")[0] for row in chosen} == {"nfet_01v8_w1_l0p15_own"}, fault["name"]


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
