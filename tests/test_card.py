import math
import types

import pytest

from swems import SwemsError
from swems.benches import FIT_BENCHES
from swems.mismatch import card, fit
from swems.mismatch.card import CardError
from swems.mismatch.fit import Result, Stage
from swems.mismatch.standin import Sources

ENTRY = {"w": 1.0, "l": 0.15, "vdd": 1.8, "vgs": 0.834, "sigma_l_nm": 0.4125, "sigma_vgs_mv": 20.37, "sigma_id": 0.0,
         "samples": 1000, "reference_seed": 1000, "draw_seed": 2000, "draws": "paired", "sigma_id_used": False,
         "stage_two_note": 'cap "60" reached', "run": "swems fit nfet_01v8 1/0.15", "ngspice": "45",
         "accept_pct": 3.0, "fit_benches": "cs_open,cs_10k,sf,cg", "benches": "cs_open,cs_10k,sf,cg,cs_1meg,ota5",
         "left_out": {}, "stage_two_pct": {"cs_open_gm": -1.25, "cs_10k_av": 2.5}}


def write_card(path, flavour="nfet_01v8", entries=None):
    path.write_text(card.render(flavour, "sky130A", entries or {"w1_l0p15": ENTRY}))
    return path


def test_round_trip(tmp_path):
    read = card.read(write_card(tmp_path / "nfet_01v8.toml"))
    assert (read["flavour"], read["kit"]) == ("nfet_01v8", "sky130A")
    assert read["geometry"]["w1_l0p15"] == ENTRY
    assert card.sources_of(read["geometry"]["w1_l0p15"]).sigma_vgs == 20.37


def test_values_keep_four_digits(tmp_path):
    read = card.read(write_card(tmp_path / "card.toml", entries={"w1_l0p15": ENTRY | {"sigma_vgs_mv": 20.412757}}))
    assert read["geometry"]["w1_l0p15"]["sigma_vgs_mv"] == pytest.approx(20.412757, rel=5e-4)


def test_write_keeps_other_geometries(tmp_path):
    path = write_card(tmp_path / "card.toml")
    card.write(path, "nfet_01v8", "sky130A", "w0p42_l0p15", ENTRY | {"w": 0.42})
    assert sorted(card.read(path)["geometry"]) == ["w0p42_l0p15", "w1_l0p15"]


def test_card_of_another_flavour(tmp_path):
    path = write_card(tmp_path / "card.toml", flavour="special_nfet_01v8")
    with pytest.raises(CardError, match="is the card of special_nfet_01v8 on sky130A, not nfet_01v8 on sky130A"):
        card.write(path, "nfet_01v8", "sky130A", "w1_l0p15", ENTRY)


def test_missing_geometry_key(tmp_path):
    entry = {name: value for name, value in ENTRY.items() if name != "sigma_id"}
    with pytest.raises(CardError, match="geometry w1_l0p15 lacks sigma_id"):
        card.read(write_card(tmp_path / "card.toml", entries={"w1_l0p15": entry}))


def test_missing_top_key(tmp_path):
    path = tmp_path / "card.toml"
    path.write_text('flavour = "nfet_01v8"\n[geometry]\n')
    with pytest.raises(CardError, match="lacks the key kit"):
        card.read(path)


def test_garbled_card(tmp_path):
    path = tmp_path / "card.toml"
    path.write_text('flavour = "nfet_01v8\nkit = sky130A\n')
    with pytest.raises(CardError, match="card.toml is not a readable card"):
        card.read(path)


def test_missing_card(tmp_path):
    with pytest.raises(CardError, match="no parameter card at .*none.toml"):
        card.read(tmp_path / "none.toml")


def test_render_refuses_an_unknown_value():
    with pytest.raises(CardError, match="can't write None"):
        card.render("nfet_01v8", "sky130A", {"w1_l0p15": ENTRY | {"reference_seed": None}})


@pytest.mark.parametrize("w, l", [(1, 0.18), (0.15, 1), (0.42, 0.15)])
def test_geometry_refuses_an_unfitted_size(tmp_path, w, l):
    read = card.read(write_card(tmp_path / "card.toml"))
    with pytest.raises(CardError, match=r"no bench set at W/L = .*; fitted: 1/0.15"):
        card.geometry(read, w, l)


def test_geometry_finds_a_fitted_size(tmp_path):
    read = card.read(write_card(tmp_path / "card.toml"))
    assert card.geometry(read, 1, 0.15)[0] == "w1_l0p15"


@pytest.mark.parametrize("single, w, l", [(20.4, 1, 0.15), (55.4, 0.42, 0.15), (10, 2, 0.5)])
def test_pair_and_single_sigma(single, w, l):
    pair = card.pair_sigma(single, w, l)
    assert pair == pytest.approx(math.sqrt(2 * w * l) * single, rel=1e-12)
    assert card.single_sigma(pair, w, l) == pytest.approx(single, rel=1e-12)


def test_pair_sigma_by_hand():
    # 10 mV on one device of W L = 1 um^2 is 14.14 mV between two, so A_vt = 14.14 mV um
    assert card.pair_sigma(10, 2, 0.5) == pytest.approx(14.142, abs=1e-3)


def test_refit_into_a_copy_rewrites_only_its_own_geometry(tmp_path):
    other = ENTRY | {"w": 0.42, "sigma_vgs_mv": 55.37, "stage_two_pct": {"cs_open_gm": 0.5, "cs_10k_av": -1.75}}
    committed = write_card(tmp_path / "committed.toml", entries={"w1_l0p15": ENTRY, "w0p42_l0p15": other})
    copy = tmp_path / "build.toml"
    copy.write_bytes(committed.read_bytes())

    card.write(copy, "nfet_01v8", "sky130A", "w1_l0p15", ENTRY)
    assert copy.read_text() == committed.read_text()

    card.write(copy, "nfet_01v8", "sky130A", "w1_l0p15", ENTRY | {"sigma_vgs_mv": 20.5})
    built = card.read(copy)["geometry"]
    assert built["w0p42_l0p15"] == card.read(committed)["geometry"]["w0p42_l0p15"]
    assert built["w1_l0p15"]["sigma_vgs_mv"] == 20.5
    changed = [line for line in copy.read_text().splitlines() if line not in committed.read_text().splitlines()]
    assert changed == ["sigma_vgs_mv = 20.5"]


def test_card_of_another_kit(tmp_path):
    path = write_card(tmp_path / "card.toml")
    with pytest.raises(CardError, match="is the card of nfet_01v8 on sky130A, not nfet_01v8 on nokit"):
        card.write(path, "nfet_01v8", "nokit", "w1_l0p15", ENTRY)


def test_binary_card(tmp_path):
    path = tmp_path / "card.toml"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(CardError, match="card.toml is not a readable card"):
        card.read(path)


def test_card_whose_geometry_is_not_a_table(tmp_path):
    path = tmp_path / "card.toml"
    path.write_text('flavour = "nfet_01v8"\nkit = "sky130A"\ngeometry = 3\n')
    with pytest.raises(CardError, match="geometry is not a table"):
        card.read(path)


# entries of a fit result

def device_of(w, l):
    return types.SimpleNamespace(flavour="nfet_01v8", w=w, l=l, vdd=1.8, temp=25.0, sigma_vth=0.0204,
                                 label=f"nfet_01v8 W/L = {w:g}/{l:g}")


def result_of(errors, misses=(), fitted=FIT_BENCHES, sources=Sources(sigma_l=0.5, sigma_vgs=20.4), w=1.0, l=0.15,
              accept=fit.ACCEPT, paired=True):
    one = Stage(Sources(sigma_l=5.357), {key: -0.5 for key in errors}, 7, "stopped at the sigma_l bound")
    two = Stage(sources, {key: errors[key] for key in errors if key[0] in fitted}, 20)
    return Result(device_of(w, l), 0.834, 1000, paired, 2000, one, two, {"one": one.errors, "two": errors},
                  {key: 0.001 for key in errors}, 20, False, 1.0, list(misses), reference_seed=1000, ngspice="45",
                  nominal_delvto_mv=0.0, accept=accept, fitted=tuple(fitted))


ERRORS = {(name, figure): 0.01 for name in FIT_BENCHES + ("cs_1meg", "par2") for figure in fit.FIGURES}


def left_sf():
    errors = ERRORS | {("sf", "gm"): -0.0932, ("sf", "av"): -0.05, ("cs_1meg", "av"): 0.041}
    misses = [(("sf", "gm"), -0.0932, "left out"), (("sf", "av"), -0.05, "left out"),
              (("cs_1meg", "av"), 0.041, "predicted")]
    return result_of(errors, misses, fitted=("cs_open", "cs_10k", "cg"))


def test_entry_names_its_benches():
    entry = card.entry_of(result_of(ERRORS), "swems fit nfet_01v8 1/0.15")
    assert entry["accept_pct"] == 3.5
    assert entry["fit_benches"] == "cs_open,cs_10k,sf,cg"
    assert entry["benches"] == "cs_open,cs_10k,sf,cg,cs_1meg,par2,ota5"
    assert entry["left_out"] == {}


def test_entry_of_a_cell_geometry_says_three_percent():
    entry = card.entry_of(result_of(ERRORS, accept=fit.ACCEPT_CELL, w=0.42), "swems fit nfet_01v8 0.42/0.15")
    assert entry["accept_pct"] == 3.0


def test_entry_leaves_out_the_benches_that_miss():
    entry = card.entry_of(left_sf(), "swems fit nfet_01v8 1/0.15")
    assert entry["fit_benches"] == "cs_open,cs_10k,cg"
    assert entry["benches"] == "cs_open,cs_10k,cg,par2,ota5"
    # the worst figure of each bench
    assert entry["left_out"] == {"sf": "sf_gm -9.32%", "cs_1meg": "cs_1meg_av +4.10%"}
    assert entry["stage_two_pct"]["sf_gm"] == -9.32


def test_entry_of_a_failed_fit_is_refused():
    result = result_of(ERRORS | {("cg", "rout"): 0.04}, [(("cg", "rout"), 0.04, "fitted")])
    with pytest.raises(CardError, match="missed on a bench that it kept"):
        card.entry_of(result, "swems fit")


def test_entry_of_a_fit_that_kept_no_bench_is_refused():
    with pytest.raises(CardError, match="kept no fit bench, so it gets no card entry"):
        card.entry_of(result_of(ERRORS, fitted=()), "swems fit")


# drain coupling

def test_entry_writes_the_drain_coupling():
    entry = card.entry_of(result_of(ERRORS, sources=Sources(sigma_vgs=53.8, coupling=0.397)), "swems fit")
    assert entry["id_per_vgs"] == 0.397
    assert card.sources_of(entry) == Sources(sigma_vgs=53.8, coupling=0.397)


@pytest.mark.parametrize("coupling", [0.397, -0.2, 0.0])
def test_drain_coupling_round_trips(tmp_path, coupling):
    entry = card.entry_of(result_of(ERRORS, sources=Sources(sigma_vgs=53.8, coupling=coupling)), "swems fit")
    path = tmp_path / "nfet_01v8.toml"
    card.write(path, "nfet_01v8", "sky130A", "w0p42_l0p15", entry)
    read = card.read(path)["geometry"]["w0p42_l0p15"]
    assert read["id_per_vgs"] == coupling
    assert card.sources_of(read).coupling == coupling


def test_card_without_a_drain_coupling_reads_as_zero(tmp_path):
    read = card.read(write_card(tmp_path / "card.toml"))["geometry"]["w1_l0p15"]
    assert "id_per_vgs" not in read
    assert card.sources_of(read) == Sources(sigma_l=0.4125, sigma_vgs=20.37)




@pytest.mark.parametrize("text", [
    "nan",
    '"high"', "true",
])
def test_garbled_drain_coupling_is_refused(tmp_path, text):
    path = write_card(tmp_path / "card.toml")
    path.write_text(path.read_text().replace("sigma_id = 0.0\n", f"sigma_id = 0.0\nid_per_vgs = {text}\n", 1))
    with pytest.raises(SwemsError):
        card.sources_of(card.read(path)["geometry"]["w1_l0p15"])


def test_entry_round_trip(tmp_path):
    entry = card.entry_of(left_sf(), "swems fit nfet_01v8 1/0.15")
    path = tmp_path / "nfet_01v8.toml"
    path.write_text(card.render("nfet_01v8", "sky130A", {"w1_l0p15": entry}))
    read = card.read(path)["geometry"]["w1_l0p15"]
    assert set(read) == set(entry)
    for name in ("accept_pct", "fit_benches", "benches", "left_out", "stage_two_pct", "draws", "sigma_id_reason"):
        assert read[name] == entry[name], name
    assert read["sigma_vgs_mv"] == pytest.approx(entry["sigma_vgs_mv"], rel=5e-4)


def test_entry_without_left_out_benches_round_trips(tmp_path):
    entry = card.entry_of(result_of(ERRORS), "swems fit nfet_01v8 1/0.15")
    path = tmp_path / "nfet_01v8.toml"
    card.write(path, "nfet_01v8", "sky130A", "w1_l0p15", entry)
    read = card.read(path)["geometry"]["w1_l0p15"]
    assert read["left_out"] == {} and read["benches"] == entry["benches"]


def test_write_keeps_the_tables_of_other_geometries(tmp_path):
    path = tmp_path / "nfet_01v8.toml"
    card.write(path, "nfet_01v8", "sky130A", "w1_l0p15", card.entry_of(left_sf(), "swems fit nfet_01v8 1/0.15"))
    other = card.entry_of(result_of(ERRORS, w=0.42, sources=Sources(sigma_vgs=55.45)), "swems fit nfet_01v8 0.42/0.15")
    card.write(path, "nfet_01v8", "sky130A", "w0p42_l0p15", other)
    read = card.read(path)["geometry"]
    assert sorted(read) == ["w0p42_l0p15", "w1_l0p15"]
    assert read["w1_l0p15"]["left_out"] == {"sf": "sf_gm -9.32%", "cs_1meg": "cs_1meg_av +4.10%"}
    assert read["w0p42_l0p15"]["sigma_vgs_mv"] == 55.45


def test_pair_coefficient_of_the_card_by_hand(tmp_path):
    # checked by hand: sqrt(2 * 0.42 * 0.15) * 55.45 mV = 0.35496 * 55.45 = 19.68 mV um; a single-device sigma taken
    # as the pair sigma would give 13.92, and a pair sigma counted twice 27.84
    entry = card.entry_of(result_of(ERRORS, w=0.42, sources=Sources(sigma_vgs=55.45)), "swems fit nfet_01v8 0.42/0.15")
    path = tmp_path / "nfet_01v8.toml"
    card.write(path, "nfet_01v8", "sky130A", "w0p42_l0p15", entry)
    read = card.read(path)["geometry"]["w0p42_l0p15"]
    assert read["a_vt_mv_um"] == pytest.approx(19.68, rel=1e-3)
    assert card.single_sigma(read["a_vt_mv_um"], 0.42, 0.15) == pytest.approx(55.45, rel=1e-3)


@pytest.mark.parametrize("single", [55.45, 20.4, 1e-3, 0.0])
def test_single_sigma_undoes_pair_sigma(single):
    assert card.single_sigma(card.pair_sigma(single, 0.42, 0.15), 0.42, 0.15) == pytest.approx(single, rel=1e-12, abs=0)


def test_reason_of_an_entry_with_left_out_benches_claims_only_the_kept_ones():
    entry = card.entry_of(left_sf(), "swems fit nfet_01v8 1/0.15")
    assert entry["sigma_id_reason"] == "two sources held every bench kept"
