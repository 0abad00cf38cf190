import math

import pytest

from swems.mismatch import card
from swems.mismatch.card import CardError

ENTRY = {"w": 1.0, "l": 0.15, "vdd": 1.8, "vgs": 0.834, "sigma_l_nm": 0.4125, "sigma_vgs_mv": 20.37, "sigma_id": 0.0,
         "samples": 1000, "reference_seed": 1000, "draw_seed": 2000, "draws": "paired", "sigma_id_used": False,
         "stage_two_note": 'cap "60" reached', "run": "swems fit nfet_01v8 1/0.15", "ngspice": "45",
         "stage_two_pct": {"cs_open_gm": -1.25, "cs_10k_av": 2.5}}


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
    with pytest.raises(CardError, match=r"no fit at W/L = .*; fitted: 1/0.15"):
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
