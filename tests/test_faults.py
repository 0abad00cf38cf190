import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def _planted(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "swems", copy / "swems", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / name)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def _python(copy, code):
    return subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert "deliberate test bug" in " ".join(patch.read_text().splitlines()[:3]).lower()


def test_fault_list_matches_patches():
    config = (ROOT / "signoff" / "swems.toml").read_text()
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in config


@pytest.mark.spice
def test_reused_seed_is_refused_by_the_reference(tmp_path):
    copy = _planted(tmp_path, "seed_reused.patch")
    code = ("from swems.mismatch import reference; from swems.mismatch.device import Device; "
            "from swems.spice.runner import Runner; "
            f"reference.run(Runner({str(tmp_path / 'build')!r}, workers=2, progress=False), Device('nfet_01v8', 1, 0.15), "
            "0.834, ['open'], samples=101)")
    done = _python(copy, code)
    assert done.returncode != 0
    assert "repeat each other" in done.stderr


def test_reused_seed_collapses_the_draws(tmp_path):
    copy = _planted(tmp_path, "seed_reused.patch")
    done = _python(copy, "from swems.mismatch import standin; import numpy; "
                         "d = standin.fresh_draws(5, 50); print(max(float(numpy.ptp(v)) for v in d.values()))")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == 0.0


def test_dropped_gate_source_leaves_the_deck(tmp_path):
    copy = _planted(tmp_path, "gate_source_dropped.patch")
    done = _python(copy, "from swems.mismatch import standin; "
                         "c = standin.copies_for('open', standin.Sources(1, 20, 0), standin.fresh_draws(5, 3), 0.15, 0, 3); "
                         "print(sum(x.dvgs is not None for x in c))")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "0"
