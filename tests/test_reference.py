import numpy as np
import pandas as pd
import pytest

from swems.benches import FIGURES
from swems.mismatch import reference
from swems.mismatch.reference import ReferenceError, check, chunk_plan


@pytest.mark.parametrize("samples, per_copy, chunks", [
    (100, 1, [100]), (101, 1, [100, 1]), (2, 1, [2]), (1000, 1, [100] * 10), (25, 8, [12, 12, 1]), (3, 100, [1, 1, 1]),
])
def test_chunk_plan(samples, per_copy, chunks):
    assert chunk_plan(samples, per_copy) == chunks


def test_chunk_plan_refuses_a_copy_over_the_limit():
    with pytest.raises(ReferenceError, match="101 transistors, over the chunk limit of 100"):
        chunk_plan(10, 101)


def test_chunk_plan_refuses_one_sample():
    with pytest.raises(ReferenceError, match="2 or more samples"):
        chunk_plan(1)


def frame(chunks=(0, 1), size=5, seed=3):
    generator = np.random.default_rng(seed)
    rows = [{"load": "open", "sample": index, "chunk": chunk, **dict(zip(FIGURES, generator.normal(1, 0.1, 3)))}
            for chunk in chunks for index in range(size)]
    return pd.DataFrame(rows)


def test_check_passes_distinct_chunks():
    check(frame())


def test_check_refuses_repeated_chunks():
    repeated = frame()
    second = repeated["chunk"] == 1
    repeated.loc[second, list(FIGURES)] = repeated.loc[~second, list(FIGURES)].to_numpy()
    with pytest.raises(ReferenceError, match="chunks 0 and 1 repeat each other"):
        check(repeated)


def test_check_refuses_a_short_chunk_that_repeats_a_start():
    samples = frame(chunks=(0,), size=5)
    samples["delvto"] = np.linspace(-0.02, 0.02, 5)
    last = samples.iloc[:1].assign(chunk=1, sample=5, gm=0.5)
    with pytest.raises(ReferenceError, match="chunks 0 and 1 repeat each other"):
        check(pd.concat([samples, last], ignore_index=True))


def test_check_refuses_one_seed_at_two_loads():
    # the loads change av and rout but not the draw itself
    samples = frame(chunks=(0, 1))
    samples["delvto"] = np.tile(np.linspace(-0.02, 0.02, 5), 2)
    samples.loc[samples["chunk"] == 1, "load"] = "10k"
    with pytest.raises(ReferenceError, match="chunks 0 and 1 repeat each other"):
        check(samples)


def test_check_refuses_a_figure_without_spread():
    flat = frame()
    flat["rout"] = 1234.5
    with pytest.raises(ReferenceError, match="rout at R_D open has no spread"):
        check(flat)


def test_check_refuses_a_value_that_is_not_finite():
    broken = frame()
    broken.loc[3, "av"] = np.nan
    with pytest.raises(ReferenceError, match="av at R_D open has a value that is not finite"):
        check(broken)


def test_check_refuses_an_empty_frame():
    with pytest.raises(ReferenceError, match="holds no sample"):
        check(pd.DataFrame(columns=["load", "chunk", *FIGURES]))


def test_check_refuses_a_missing_column():
    with pytest.raises(ReferenceError, match="lacks the columns gm"):
        check(frame().drop(columns="gm"))


def test_save_load_round_trip(tmp_path):
    saved = frame()
    reference.save(saved, tmp_path / "samples.csv")
    loaded = reference.load(tmp_path / "samples.csv")
    assert np.allclose(loaded[list(FIGURES)], saved[list(FIGURES)], rtol=1e-9)


def test_load_refuses_an_empty_file(tmp_path):
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ReferenceError, match="empty.csv is not a sample file"):
        reference.load(tmp_path / "empty.csv")


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReferenceError, match="no reference samples at .*none.csv; run swems reference first"):
        reference.load(tmp_path / "none.csv")


@pytest.mark.spice
def test_small_reference_run(runner, device, vgs, monkeypatch):
    # two chunks of ten copies, so the chunk seeds are exercised without a 101-copy run
    plain = reference.chunk_plan
    monkeypatch.setattr(reference, "chunk_plan", lambda samples: plain(samples, limit=10))
    samples = reference.run(runner, device, vgs, ["10k"], samples=20)
    assert len(samples) == 20 and sorted(set(samples["chunk"])) == [0, 1]

    first, second = (samples[samples["chunk"] == chunk].reset_index(drop=True) for chunk in (0, 1))
    assert not np.any(np.isclose(first["delvto"], second["delvto"], rtol=1e-9))
    for figure in (*FIGURES, "delvto"):
        assert samples[figure].std() > 0
    assert samples["delvto"].std() / device.sigma_vth == pytest.approx(1, abs=0.5)
