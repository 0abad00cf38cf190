import json
import multiprocessing
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from swems import files
from swems.benches import BENCHES
from swems.mismatch import card, reference
from swems.spice import runner as spice
from test_card import ENTRY


def _swems(build, *words):
    # one worker each, because two run at once
    return subprocess.Popen([sys.executable, "-m", "swems", "--build", str(build), "--quiet", "-j", "1", *words], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.spice
@pytest.mark.parametrize("seeds", [(7000, 8000), (7000, 7000)], ids=["two seeds", "one seed"])
def test_two_references_at_once_stay_whole(tmp_path, seeds):
    build = tmp_path / "build"
    processes = [_swems(build, "reference", "nfet_01v8", "1/0.15", "--samples", "20", "--seed", str(seed)) for seed in seeds]
    for process in processes:
        said, error = process.communicate(timeout=600)
        assert process.returncode == 0, error
        assert said.startswith(f"20 samples of each of {len(BENCHES)} benches of nfet_01v8 W/L = 1/0.15")

    for seed in set(seeds):
        path = build / "reference" / reference.file_name("nfet_01v8", "w1_l0p15", seed, 20)
        samples = reference.load(path)
        assert len(samples) == len(BENCHES) * 20
        assert sorted(set(samples["bench"])) == sorted(BENCHES)
        assert set(samples["seed"] - samples["chunk"]) == {seed}
    record = json.loads((build / "runs" / "nfet_01v8_w1_l0p15.json").read_text())
    assert sorted(record["reference"]) == sorted({str(seed) for seed in seeds})
    assert not [name for name in os.listdir(build / "reference") if name.endswith(".tmp")]


def _write_geometry(path, width):
    card.write(path, "nfet_01v8", "sky130A", f"w{width}_l0p15", ENTRY | {"w": float(width)})


def test_cards_written_at_once_keep_every_geometry(tmp_path):
    path = tmp_path / "nfet_01v8.toml"
    widths = list(range(1, 9))
    with multiprocessing.get_context("spawn").Pool(4) as pool:
        pool.starmap(_write_geometry, [(path, width) for width in widths])
    assert sorted(card.read(path)["geometry"]) == sorted(f"w{width}_l0p15" for width in widths)


def test_write_atomic_leaves_no_part_file(tmp_path):
    path = tmp_path / "out" / "result.json"
    files.write_atomic(path, "first")
    files.write_atomic(path, "second")
    assert path.read_text() == "second"
    assert os.listdir(path.parent) == ["result.json"]


def test_write_atomic_keeps_the_old_file_when_writing_fails(tmp_path):
    path = tmp_path / "result.json"
    files.write_atomic(path, "old")
    with pytest.raises(TypeError):
        files.write_atomic(path, None)
    assert path.read_text() == "old"
    assert os.listdir(tmp_path) == ["result.json"]


def test_stale_worker_folders_are_removed(tmp_path):
    gone = subprocess.Popen(["true"])
    gone.wait()
    parent = tmp_path / "run"
    stale = parent / f"worker1-pid{gone.pid}-abc_12"
    live = parent / f"worker1-pid{os.getpid()}-xyz"
    other = parent / "notes"
    for folder in (stale, live, other):
        folder.mkdir(parents=True)
    spice.remove_stale_folders(parent)
    assert sorted(path.name for path in parent.iterdir()) == sorted([live.name, other.name])
