import json
import types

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


def frame(chunks=(0, 1), size=5, seed=3, bench="cs_open"):
    generator = np.random.default_rng(seed)
    rows = [{"bench": bench, "sample": index, "chunk": chunk, **dict(zip(FIGURES, generator.normal(1, 0.1, 3)))}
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
    samples["delvto0"] = np.linspace(-0.02, 0.02, 5)
    last = samples.iloc[:1].assign(chunk=1, sample=5, gm=0.5)
    with pytest.raises(ReferenceError, match="chunks 0 and 1 repeat each other"):
        check(pd.concat([samples, last], ignore_index=True))


def test_check_refuses_one_seed_at_two_benches():
    # the benches change the figures but not the draw itself
    samples = frame(chunks=(0, 1))
    samples["delvto0"] = np.tile(np.linspace(-0.02, 0.02, 5), 2)
    samples.loc[samples["chunk"] == 1, "bench"] = "par4"
    with pytest.raises(ReferenceError, match="chunks 0 and 1 repeat each other"):
        check(samples)


def test_check_refuses_a_figure_without_spread():
    flat = frame()
    flat["rout"] = 1234.5
    with pytest.raises(ReferenceError, match="rout of cs_open has no spread over 10 samples"):
        check(flat)


def test_check_refuses_a_value_that_is_not_finite():
    broken = frame()
    broken.loc[3, "av"] = np.nan
    with pytest.raises(ReferenceError, match="av of cs_open has a value that is not finite"):
        check(broken)


def test_check_refuses_an_empty_frame():
    with pytest.raises(ReferenceError, match="holds no sample"):
        check(pd.DataFrame(columns=["bench", "chunk", *FIGURES]))


def test_check_refuses_a_missing_column():
    with pytest.raises(ReferenceError, match="lacks the columns gm"):
        check(frame().drop(columns="gm"))


def test_check_refuses_an_unknown_bench():
    samples = frame()
    samples.loc[samples["chunk"] == 1, "bench"] = "nope"
    with pytest.raises(ReferenceError, match="holds unknown benches nope"):
        check(samples)


def with_ota(samples):
    ota = frame(chunks=(2, 3), seed=4, bench="ota5").assign(offset=np.linspace(-0.01, 0.01, 10))
    return pd.concat([samples, ota], ignore_index=True)


def test_check_passes_an_ota_beside_a_bench_without_offset():
    check(with_ota(frame()))


def test_check_refuses_an_ota_without_offset():
    with pytest.raises(ReferenceError, match="lacks the columns offset"):
        check(with_ota(frame()).drop(columns="offset"))


def test_check_refuses_an_offset_without_spread():
    samples = with_ota(frame())
    samples.loc[samples["bench"] == "ota5", "offset"] = -0.006
    with pytest.raises(ReferenceError, match="offset of ota5 has no spread"):
        check(samples)


def test_check_refuses_a_non_finite_offset():
    samples = with_ota(frame())
    samples.loc[samples.index[-1], "offset"] = np.inf
    with pytest.raises(ReferenceError, match="offset of ota5 has a value that is not finite"):
        check(samples)


# delvto columns

def ota_rows(devices=4):
    samples = with_ota(frame())
    samples["delvto0"] = np.linspace(-0.03, 0.03, len(samples))
    ota = samples["bench"] == "ota5"
    for index in range(1, devices):
        samples.loc[ota, f"delvto{index}"] = np.linspace(-0.02, 0.02, int(ota.sum())) * index
    return samples


def test_draw_columns_in_device_order():
    samples = ota_rows()
    assert reference.draw_columns(samples, "ota5") == ["delvto0", "delvto1", "delvto2", "delvto3"]
    assert reference.draw_columns(samples, "cs_open") == ["delvto0"]


def test_draw_columns_refuse_a_missing_column():
    with pytest.raises(ReferenceError, match="the reference lacks delvto of ota5 in delvto3"):
        reference.draw_columns(ota_rows(devices=3), "ota5")
    with pytest.raises(ReferenceError, match="holds threshold draws as neither of delvto, vth"):
        reference.draw_columns(frame(), "cs_open")


def test_draw_columns_refuse_a_gap():
    samples = ota_rows()
    samples.loc[samples.index[-1], "delvto2"] = np.nan
    with pytest.raises(ReferenceError, match="lacks delvto of ota5 in delvto2$"):
        reference.draw_columns(samples, "ota5")


def test_kit_copies_carry_the_mirror():
    device = types.SimpleNamespace(flavour="nfet_01v8", w=1, l=0.15,
                                   mirror=types.SimpleNamespace(flavour="pfet_01v8_hvt", w=1, l=0.15))
    ota, par = reference.kit_copies(device, "ota5", 1)[0], reference.kit_copies(device, "par8", 3)[2]
    assert [part.flavour for part in ota.parts + ota.mirror] == ["nfet_01v8"] * 2 + ["pfet_01v8_hvt"] * 2
    assert all(part.dvgs is None and part.did is None for part in ota.parts + ota.mirror)
    assert (par.tag, len(par.parts), par.mirror) == ("c2", 8, [])


RECORD = {"flavour": "nfet_01v8", "w": 1.0, "l": 0.15, "vgs": 0.834, "seed": 1000, "samples": 10, "benches": ["cs_open"]}


def numbered():
    """Two chunks of five of one bench, numbered on through the chunks as a run numbers them."""
    samples = frame()
    samples["sample"] = range(len(samples))
    return samples


def saved(tmp_path, samples=None, record=RECORD):
    path = tmp_path / "samples.csv"
    samples = numbered() if samples is None else samples
    samples["seed"] = 1000 + samples["chunk"]
    reference.save(samples, path, record)
    return path


def two_benches():
    samples = frame(chunks=(0, 1), size=5)
    samples.loc[samples["chunk"] == 1, "bench"] = "cs_10k"
    return samples


TWO_BENCHES = RECORD | {"benches": ["cs_open", "cs_10k"], "samples": 5}


def test_save_load_round_trip(tmp_path):
    samples = numbered()
    loaded = reference.load(saved(tmp_path, samples))
    assert np.allclose(loaded[list(FIGURES)], samples[list(FIGURES)], rtol=1e-9)
    assert reference.read_record(tmp_path / "samples.csv")["rows"] == 10


def test_save_load_round_trip_of_two_benches(tmp_path):
    samples = ota_rows()
    samples["sample"] = np.tile(range(10), 2)
    path = saved(tmp_path, samples, RECORD | {"benches": ["cs_open", "ota5"]})
    loaded = reference.load(path)
    columns = [*FIGURES, "offset", "delvto0", "delvto3"]
    assert np.allclose(loaded[columns], samples[columns], rtol=1e-9, equal_nan=True)
    assert list(loaded["bench"]) == list(samples["bench"])
    record = reference.read_record(path)
    assert (record["benches"], record["samples"], record["rows"]) == (["cs_open", "ota5"], 10, 20)


def test_load_refuses_a_record_of_loads(tmp_path):
    path = saved(tmp_path)
    record = json.loads(path.with_suffix(".json").read_text())
    record["loads"] = record.pop("benches")
    path.with_suffix(".json").write_text(json.dumps(record))
    with pytest.raises(ReferenceError, match="samples.json is not a readable run record: KeyError\\('benches'\\)"):
        reference.load(path)


def test_save_refuses_a_record_without_benches(tmp_path):
    with pytest.raises(ReferenceError, match="lacks benches"):
        reference.save(numbered(), tmp_path / "samples.csv", {"samples": 10, "seed": 1000})
    assert not list(tmp_path.iterdir())


def test_load_refuses_a_file_one_sample_short_in_one_bench(tmp_path):
    path = saved(tmp_path, two_benches(), TWO_BENCHES)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    with pytest.raises(ReferenceError, match=r"samples.csv: cs_10k holds 4 samples, and its run record says 5 "
                                             r"numbered 0 to 4"):
        reference.load(path)


def test_load_refuses_a_file_cut_mid_line(tmp_path):
    path = saved(tmp_path, two_benches(), TWO_BENCHES)
    text = path.read_text()
    path.write_text(text[:text.index("\n", 3 * len(text) // 4) - 4])
    with pytest.raises(ReferenceError, match=r"samples.csv: cs_10k holds [0-4] samples?, and its run record says 5"):
        reference.load(path)


def test_load_refuses_a_file_cut_in_its_last_value(tmp_path):
    path = saved(tmp_path)
    path.write_text(path.read_text()[:-3])
    with pytest.raises(ReferenceError, match="samples.csv: its text differs from the file that its run record names"):
        reference.load(path)


def test_load_refuses_a_file_cut_before_a_bench(tmp_path):
    path = saved(tmp_path, two_benches(), TWO_BENCHES)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:6]))
    with pytest.raises(ReferenceError, match="holds the benches cs_open, and its run record names cs_open, cs_10k"):
        reference.load(path)


def test_load_refuses_a_changed_value(tmp_path):
    path = saved(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[3].split(",")
    fields[3] = "1.5"
    lines[3] = ",".join(fields)
    path.write_text("".join(lines))
    with pytest.raises(ReferenceError, match="differs from the file that its run record names"):
        reference.load(path)


def test_load_names_the_file_of_a_bad_value(tmp_path):
    samples = numbered()
    samples.loc[3, "av"] = np.nan
    with pytest.raises(ReferenceError, match="samples.csv: av of cs_open has a value that is not finite"):
        reference.load(saved(tmp_path, samples))


def test_load_refuses_a_missing_record(tmp_path):
    path = saved(tmp_path)
    path.with_suffix(".json").unlink()
    with pytest.raises(ReferenceError, match="samples.json is missing"):
        reference.load(path)


def test_load_refuses_a_garbled_record(tmp_path):
    path = saved(tmp_path)
    path.with_suffix(".json").write_text('{"samples": 5, "benches": ["cs_open"]')
    with pytest.raises(ReferenceError, match="samples.json is not a readable run record"):
        reference.load(path)


def test_save_refuses_a_record_without_counts(tmp_path):
    with pytest.raises(ReferenceError, match="lacks samples"):
        reference.save(frame(), tmp_path / "samples.csv", {"benches": ["cs_open"], "seed": 1})


def test_load_refuses_an_empty_file(tmp_path):
    path = saved(tmp_path)
    path.write_text("")
    with pytest.raises(ReferenceError, match="samples.csv is not a sample file"):
        reference.load(path)


def test_file_name_holds_seed_and_samples():
    assert reference.file_name("nfet_01v8", "w1_l0p15", 7000, 1000) == "nfet_01v8_w1_l0p15_seed7000_n1000.csv"
    assert reference.file_name("nfet_01v8", "w1_l0p15", 7000, 1000) != reference.file_name("nfet_01v8", "w1_l0p15", 8000, 1000)


@pytest.mark.parametrize("change, message", [
    ({"vgs": 0.835}, "vgs 0.835, and this run needs 0.834"), ({"w": 0.42}, "w 0.42, and this run needs 1"),
    ({"flavour": "nokit"}, "flavour nokit, and this run needs nfet_01v8"), ({"seed": 1001}, r"base seeds \[1000\]"),
])
def test_seed_of_refuses_another_run(tmp_path, change, message):
    path = saved(tmp_path)
    device = types.SimpleNamespace(flavour="nfet_01v8", w=1, l=0.15)
    loaded = reference.load(path)
    assert reference.seed_of(loaded, reference.read_record(path), path, device, 0.834) == 1000
    with pytest.raises(ReferenceError, match=message):
        reference.seed_of(loaded, reference.read_record(path) | change, path, device, 0.834)


def test_load_for_gives_the_seed_and_refuses_another_bias(tmp_path):
    path = saved(tmp_path)
    device = types.SimpleNamespace(flavour="nfet_01v8", w=1, l=0.15)
    samples, seed = reference.load_for(path, device, 0.834)
    assert seed == 1000 and len(samples) == 10
    with pytest.raises(ReferenceError, match="vgs 0.834, and this run needs 0.9"):
        reference.load_for(path, device, 0.9)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReferenceError, match="no reference samples at .*none.csv; run swems reference first"):
        reference.load(tmp_path / "none.csv")


@pytest.mark.spice
def test_small_reference_run(runner, device, bias, monkeypatch):
    # two chunks of ten copies a bench, so the chunk seeds are exercised without a 101-copy run
    plain = reference.chunk_plan
    monkeypatch.setattr(reference, "chunk_plan", lambda samples, per_copy: plain(samples, per_copy, limit=10 * per_copy))
    samples = reference.run(runner, device, bias, ["cs_10k", "ota5"], samples=20)
    assert len(samples) == 40 and sorted(set(samples["chunk"])) == [0, 1, 2, 3]
    assert list(samples["seed"]) == list(reference.BASE_SEED + samples["chunk"])

    cs = samples[samples["bench"] == "cs_10k"]
    first, second = (cs[cs["chunk"] == chunk].reset_index(drop=True) for chunk in (0, 1))
    assert not np.any(np.isclose(first["delvto0"], second["delvto0"], rtol=1e-9))
    for figure in (*FIGURES, "delvto0"):
        assert cs[figure].std() > 0
    assert cs["delvto0"].std() / device.sigma_vth == pytest.approx(1, abs=0.5)
    assert cs["delvto3"].isna().all()

    # the pair carries the flavour under test, the mirror its complement
    ota = samples[samples["bench"] == "ota5"]
    columns = reference.draw_columns(samples, "ota5")
    assert ota["offset"].std() > 0
    for column, sigma in zip(columns, [device.sigma_vth] * 2 + [device.mirror.sigma_vth] * 2):
        assert ota[column].std() / sigma == pytest.approx(1, abs=0.5)


@pytest.mark.parametrize("name", ["samples.json", "samples"])
def test_sample_file_must_end_in_csv(tmp_path, name):
    with pytest.raises(ReferenceError, match=f"a reference sample file ends in .csv, not '{name}'"):
        reference.save(numbered(), tmp_path / name, RECORD)
    with pytest.raises(ReferenceError, match="ends in .csv"):
        reference.load(tmp_path / name)
    assert not list(tmp_path.iterdir())
