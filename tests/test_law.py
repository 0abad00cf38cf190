import copy
import math
import re
import shutil

import pytest

from conftest import CASES
from swems import cli
from swems.mismatch import card, law
from swems.mismatch.card import CardError
from swems.mismatch.law import LawError
from swems.spice.runner import Runner

CARD = CASES / "law_nfet_01v8.toml"

# Hand calculation on the case card, with the kit's nfet_01v8 sigmas at L = 0.15 of 55.446 (W = 0.42), 32.771 (0.64),
# 32.193 (0.65), 25.608 (0.8), 24.330 (0.84) and 20.413 mV (1), and 0.84 held out:
#   k_vgs = (57.66 * 55.446 + 32.44 * 32.771 + 31.23 * 32.193 + 20.62 * 20.413)
#           / (55.446^2 + 32.771^2 + 32.193^2 + 20.413^2) = 5686.41 / 5601.28 = 1.01520
#   A_l   = (0.31 / sqrt(0.42) + 0.26 / sqrt(0.64) + 0.24 / sqrt(0.65) + 0.21 / sqrt(1))
#           / (1 / 0.42 + 1 / 0.64 + 1 / 0.65 + 1 / 1) = 1.31102 / 6.48191 = 0.202259
#   sigma_id = (0.012 + 0.02 + 0.018 + 0.024) / 4 = 0.0185
K_VGS = 1.01520
A_L = 0.202259
WIDTHS = "0.42,0.64,0.65,1"


@pytest.fixture
def plain():
    return card.read(CARD)


@pytest.fixture
def path(tmp_path):
    target = tmp_path / "nfet_01v8.toml"
    shutil.copy(CARD, target)
    card.write_laws(target, "nfet_01v8", "sky130A", law.fit)
    return target


@pytest.fixture
def lawful(path):
    return card.read(path)


# fit

def test_factors_against_the_hand_calculation(plain):
    table = law.fit(plain)["l0p15"]
    assert table["k_vgs"] == pytest.approx(K_VGS, rel=1e-4)
    assert table["a_l_nm_um"] == pytest.approx(A_L, rel=1e-4)
    assert table["sigma_id"] == pytest.approx(0.0185)
    assert (table["widths"], table["lmin_um"], table["lmax_um"]) == (WIDTHS, 0.15, 0.18)
    assert "mean" in table["sigma_id_note"]


def test_held_out_width_is_predicted_against_its_entry(plain):
    table = law.fit(plain)["l0p15"]
    assert table["held_out_w"] == 0.84
    # 1.01520 * 24.330 = 24.700 mV, against the entry's 24.9 mV
    assert table["held_out_sigma_vgs_mv"] == pytest.approx(24.700, rel=1e-4)
    assert table["held_out_fit_sigma_vgs_mv"] == 24.9
    predicted, fitted = law.held_out(plain)["l0p15"]
    assert predicted["sigma_vgs_mv"] == pytest.approx(24.700, rel=1e-4)
    # 0.202259 / sqrt(0.84) = 0.220682 nm
    assert predicted["sigma_l_nm"] == pytest.approx(0.220682, rel=1e-4)
    assert predicted["sigma_id"] == pytest.approx(0.0185)
    assert fitted == {"sigma_l_nm": 0.23, "sigma_vgs_mv": 24.9, "sigma_id": 0.022, "id_per_vgs": 0.0}
    assert predicted["id_per_vgs"] == 0.0


def test_held_out_width_sits_in_the_widest_gap_of_the_law_widths(plain):
    assert law.HELD_OUT["nfet_01v8"] == (0.84, 0.15)
    widths = [float(w) for w in law.fit(plain)["l0p15"]["widths"].split(",")]
    gaps = list(zip(widths, widths[1:]))
    assert max(gaps, key=lambda gap: gap[1] - gap[0]) == (0.65, 1.0)
    assert 0.65 < law.HELD_OUT["nfet_01v8"][0] < 1.0


def test_bin_of_one_width_gets_no_law(plain):
    assert set(law.fit(plain)) == {"l0p15"}
    assert law.short_bins(plain) == {(0.5, 1.0): [1.0]}


@pytest.mark.parametrize("order", [sorted, lambda keys: sorted(keys, reverse=True)], ids=["ascending", "descending"])
def test_range_and_factors_do_not_follow_the_order_of_the_entries(plain, order):
    # keys whose sort runs against the widths, in both orders
    names = {"w0p42_l0p15": "e", "w0p64_l0p15": "c", "w0p65_l0p15": "d", "w0p84_l0p15": "b", "w1_l0p15": "a",
             "w1_l0p5": "f"}
    shuffled = dict(plain, geometry={names[key]: plain["geometry"][key] for key in order(plain["geometry"])})
    shuffled["law"] = law.fit(shuffled)
    assert shuffled["law"]["l0p15"]["widths"] == WIDTHS
    assert shuffled["law"]["l0p15"]["held_out_w"] == 0.84
    assert shuffled["law"]["l0p15"]["k_vgs"] == pytest.approx(K_VGS, rel=1e-4)
    with pytest.raises(LawError, match="W 0.42 to 1 um"):
        law.predict(shuffled, 0.4199, 0.15)
    with pytest.raises(LawError, match="W 0.42 to 1 um"):
        law.predict(shuffled, 1.0001, 0.15)


# predict

@pytest.mark.parametrize("w", [0.4199, 1.0001])
def test_width_just_outside_the_fitted_range_is_refused(lawful, w):
    with pytest.raises(LawError) as refused:
        law.predict(lawful, w, 0.15)
    message = str(refused.value)
    assert message == (f"nfet_01v8 W/L = {w:g}/0.15 is outside the law's fitted range, W 0.42 to 1 um at L = 0.15 "
                       f"({WIDTHS})")


@pytest.mark.parametrize("w", [0.42, 0.4201, 0.9999, 1.0])
def test_width_just_inside_the_fitted_range_is_predicted(lawful, w):
    entry = law.predict(lawful, w, 0.15)
    assert entry["law"] is True and (entry["w"], entry["l"]) == (w, 0.15)
    assert entry["sigma_vgs_mv"] == pytest.approx(lawful["law"]["l0p15"]["k_vgs"] * law.sigma_kit("nfet_01v8", w, 0.15))


def test_width_off_the_grid_by_hand(lawful):
    entry = law.predict(lawful, 0.8, 0.15)
    # from the card's four digits: 1.015 * 25.608 = 25.992 mV and 0.2023 / sqrt(0.8) = 0.226178 nm
    assert entry["sigma_vgs_mv"] == pytest.approx(25.992, rel=1e-4)
    assert entry["sigma_l_nm"] == pytest.approx(0.226178, rel=1e-4)
    assert entry["sigma_id"] == pytest.approx(0.0185)
    # cg is missing from the 0.65 entry, so the law's entry does not serve it; sf is missing only from the held-out
    # entry, which is no part of the law
    assert entry["benches"] == "cs_open,cs_10k,sf,ota5"


def test_held_out_geometry_is_predicted(lawful):
    entry = law.predict(lawful, 0.84, 0.15)
    # 1.015 * 24.330 = 24.695 mV from the card's k_vgs
    assert entry["sigma_vgs_mv"] == pytest.approx(24.695, rel=1e-4)


@pytest.mark.parametrize("l", [0.16, 0.149])
def test_length_off_the_fitted_lengths_is_refused(lawful, l):
    with pytest.raises(LawError, match=rf"W/L = 0.8/{l:g}: the card has no entries of L = {l:g}.*fitted: 0.15, 0.5"):
        law.predict(lawful, 0.8, l)


@pytest.mark.parametrize("w", [1.0, 0.8])
def test_length_bin_of_one_width_is_refused(lawful, w):
    with pytest.raises(LawError) as refused:
        law.predict(lawful, w, 0.5)
    assert str(refused.value) == (f"nfet_01v8 W/L = {w:g}/0.5 has no law: its length bin 0.5 to 1 um has 1 fitted width "
                                  f"besides the held-out one (1), and a law needs 3")


def test_bin_of_three_law_widths_gets_a_law(plain):
    short = copy.deepcopy(plain)
    del short["geometry"]["w1_l0p15"]
    assert law.fit(short)["l0p15"]["widths"] == "0.42,0.64,0.65"


def test_bin_of_two_law_widths_is_refused(lawful):
    short = copy.deepcopy(lawful)
    del short["geometry"]["w1_l0p15"], short["geometry"]["w0p65_l0p15"]
    assert "l0p15" not in law.fit(short)
    with pytest.raises(LawError, match=r"0.64/0.15 has no law: .* has 2 fitted widths besides the held-out one "
                                       r"\(0.42,0.64\), and a law needs 3"):
        law.predict(short, 0.64, 0.15)


def test_card_without_law_tables_is_refused(plain):
    with pytest.raises(LawError, match="the card has no law table l0p15; run swems law nfet_01v8"):
        law.predict(plain, 0.8, 0.15)


def test_stale_law_table_is_refused(path):
    entry = card.read(path)["geometry"]["w1_l0p15"] | {"sigma_vgs_mv": 22.0}
    card.write(path, "nfet_01v8", "sky130A", "w1_l0p15", entry)
    with pytest.raises(LawError, match="law table l0p15 does not match its fitted entries; run swems law nfet_01v8"):
        law.predict(card.read(path), 0.8, 0.15)


def test_law_reproduces_the_kit_shape_where_a_plain_pelgrom_law_does_not():
    table = {"k_vgs": 1.0, "a_l_nm_um": 0.0, "sigma_id": 0.0}
    found = [law.sources(table, "nfet_01v8", w, 0.15)["sigma_vgs_mv"] for w in (0.42, 0.64, 0.65, 1.0)]
    assert found == pytest.approx([55.4, 32.8, 32.2, 20.4], abs=0.05)

    # A / sqrt(2 W L) by least squares at 0.42 and 1 misses the kit at 0.65 by about 21%
    ends = {w: law.sigma_kit("nfet_01v8", w, 0.15) for w in (0.42, 1.0)}
    shape = {w: 1 / math.sqrt(2 * w * 0.15) for w in (0.42, 0.65, 1.0)}
    a_vt = sum(ends[w] * shape[w] for w in ends) / sum(shape[w] ** 2 for w in ends)
    assert a_vt * shape[0.65] / found[2] - 1 == pytest.approx(0.21, abs=0.01)


# card

def test_card_without_law_tables_reads(plain):
    assert "law" not in plain


def test_law_tables_round_trip(plain, lawful):
    fitted = law.fit(plain)["l0p15"]
    stored = lawful["law"]["l0p15"]
    assert set(stored) == set(fitted)
    for name, value in fitted.items():
        assert stored[name] == (pytest.approx(value, rel=5e-4) if isinstance(value, float) else value), name
    assert lawful["geometry"] == plain["geometry"]
    assert "[law.l0p15]" in card.render("nfet_01v8", "sky130A", lawful["geometry"], lawful["law"])


def test_write_of_one_geometry_keeps_the_law_tables(path):
    before = card.read(path)
    card.write(path, "nfet_01v8", "sky130A", "w1_l0p5", before["geometry"]["w1_l0p5"] | {"sigma_vgs_mv": 7.5})
    after = card.read(path)
    assert after["law"] == before["law"]
    assert after["geometry"]["w1_l0p5"]["sigma_vgs_mv"] == 7.5


def test_write_laws_refuses_a_card_of_another_flavour(path):
    with pytest.raises(CardError, match="is the card of nfet_01v8 on sky130A, not pfet_01v8_hvt on sky130A"):
        card.write_laws(path, "pfet_01v8_hvt", "sky130A", law.fit)


@pytest.mark.parametrize("old, new, message", [
    ("k_vgs = 1.015", 'k_vgs = "1.015"', "k_vgs that is not a finite number"),
    ("k_vgs = 1.015", "k_vgs = nan", "k_vgs that is not a finite number"),
    ("k_vgs = 1.015", "k_vgs = true", "k_vgs that is not a finite number"),
    ("k_vgs = 1.015", "k_vgs = -1.015", "factor out of range"),
    ("sigma_id = 0.0185", "sigma_id = -0.0185", "factor out of range"),
    ("a_l_nm_um = 0.2023\n", "", "lacks a_l_nm_um"),
    ('widths = "0.42,0.64,0.65,1"', 'widths = "0.42,abc,0.65,1"', "widths '0.42,abc,0.65,1'"),
    ('widths = "0.42,0.64,0.65,1"', 'widths = "0.42,0.65"', "widths '0.42,0.65'"),
    ('widths = "0.42,0.64,0.65,1"', "widths = 3", "widths 3"),
    ("lmin_um = 0.15", "lmin_um = 0.18", "empty length bin"),
    ("lmin_um = 0.15\nlmax_um = 0.18", "lmin_um = 0.18\nlmax_um = 0.25", "whose key is l0p18"),
    ("held_out_w = 0.84\n", "", "has held_out_sigma_vgs_mv, held_out_fit_sigma_vgs_mv but not every one"),
    ("[law.l0p15]", "[law.l0p15.extra]\nk = 1\n\n[law.l0p15]", "extra that is not"),
])
def test_garbled_law_table_is_refused_on_read(path, old, new, message):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(CardError, match=f"law table l0p15 .*{message}"):
        card.read(path)


def test_law_that_is_not_a_table_is_refused_on_read(tmp_path):
    path = tmp_path / "card.toml"
    path.write_text(CARD.read_text().replace('kit = "sky130A"', 'kit = "sky130A"\nlaw = 3'))
    with pytest.raises(CardError, match="law is not a table of law tables"):
        card.read(path)


# command line

def test_law_step_writes_and_prints_the_tables(tmp_path, capsys):
    path = tmp_path / "nfet_01v8.toml"
    shutil.copy(CARD, path)
    assert cli.main(["--build", str(tmp_path / "build"), "law", "nfet_01v8", "--card", str(path)]) == 0
    out, err = capsys.readouterr()
    assert out.startswith("[law.l0p15]\nk_vgs = 1.015\n")
    assert "no law l0p5: L 0.5 to 1 um has 1 fitted width besides a held-out one (1), and a law needs 3" in err
    assert "has no held-out entry" not in err
    written = card.read(path)
    assert written["law"]["l0p15"]["widths"] == WIDTHS
    assert written["no_law"] == {"l0p5": law.reasons(written)["l0p5"]}
    assert "a geometry that is not fitted is refused" in written["no_law"]["l0p5"]


def test_flavour_without_a_held_out_width_records_no_law(tmp_path, capsys):
    path = tmp_path / "nfet_01v8_lvt.toml"
    path.write_text(CARD.read_text().replace('flavour = "nfet_01v8"', 'flavour = "nfet_01v8_lvt"', 1))
    assert cli.main(["--build", str(tmp_path / "build"), "law", "nfet_01v8_lvt", "--card", str(path)]) == 0
    written = card.read(path)
    assert "law" not in written
    assert set(written["no_law"]) == {"l0p15", "l0p5"}
    assert "no held-out width" in written["no_law"]["l0p15"]
    with pytest.raises(law.LawError, match="nfet_01v8_lvt has no scaling law"):
        law.predict(written, 0.5, 0.15)


def test_law_step_asks_for_the_held_out_fit(tmp_path, capsys):
    path = tmp_path / "nfet_01v8.toml"
    shutil.copy(CARD, path)
    lacking = card.read(path)["geometry"]
    del lacking["w0p84_l0p15"]
    path.write_text(card.render("nfet_01v8", "sky130A", lacking))
    assert cli.main(["--build", str(tmp_path / "build"), "law", "nfet_01v8", "--card", str(path)]) == 0
    err = capsys.readouterr().err
    assert "law l0p15 has no held-out entry: fit nfet_01v8 0.84/0.15 to measure its error" in err
    stored = card.read(path)["law"]["l0p15"]
    assert stored["widths"] == WIDTHS and "held_out_w" not in stored


def test_law_step_refuses_a_card_of_another_flavour(tmp_path, capsys):
    path = tmp_path / "pfet_01v8_hvt.toml"
    shutil.copy(CARD, path)
    assert cli.main(["--build", str(tmp_path / "build"), "law", "pfet_01v8_hvt", "--card", str(path)]) == 2
    assert capsys.readouterr().err == (f"swems: error: {path} is the card of nfet_01v8 on sky130A, not pfet_01v8_hvt "
                                       f"on sky130A\n")
    assert "law" not in card.read(path)


def test_law_step_refuses_a_missing_card(tmp_path, capsys):
    path = tmp_path / "nfet_01v8.toml"
    assert cli.main(["--build", str(tmp_path / "build"), "law", "nfet_01v8", "--card", str(path)]) == 2
    assert capsys.readouterr().err == f"swems: error: no parameter card at {path}\n"
    assert list(tmp_path.iterdir()) == []


def test_predict_with_law_refuses_before_any_run(tmp_path, path, capsys):
    build = tmp_path / "build"
    words = ["--build", str(build), "--quiet", "predict", "nfet_01v8", "1.2/0.15", "--card", str(path), "--law"]
    assert cli.main(words) == 2
    assert capsys.readouterr().err == ("swems: error: nfet_01v8 W/L = 1.2/0.15 is outside the law's fitted range, "
                                       f"W 0.42 to 1 um at L = 0.15 ({WIDTHS})\n")
    assert not (build / "runs").exists()


def test_predict_with_law_at_another_corner_refuses_before_any_run(tmp_path, path, monkeypatch, capsys):
    def refuse(*args, **options):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(Runner, "run", refuse)
    monkeypatch.setattr(Runner, "map", refuse)
    path.write_text(re.sub(r"^(\[geometry\.[^]]+\]\n)", r"\1vdd = 1.8\n", path.read_text(), flags=re.M))
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    build = tmp_path / "build"
    words = ["--build", str(build), "--quiet", "predict", "nfet_01v8", "0.84/0.15", "--card", str(path), "--law"]
    assert cli.main(words) == 2
    assert "fitted at vdd 1.8, and this corner asks for 1.95" in capsys.readouterr().err
    assert not (build / "runs").exists()


def test_predict_with_law_takes_the_law_and_the_fit_bias(tmp_path, path, monkeypatch, capsys):
    taken = {}

    def predicted(device, runner, entry, samples, seed, names, mirror_sources):
        taken.update(entry=entry, names=names)
        return {}

    monkeypatch.setattr(cli.Device, "bias", lambda device, runner: 0.777)
    monkeypatch.setattr(cli, "_predicted", predicted)
    mirror = tmp_path / "mirror.toml"
    mirror.write_text(CARD.read_text().replace('flavour = "nfet_01v8"', 'flavour = "pfet_01v8_hvt"', 1))
    words = ["--build", str(tmp_path / "build"), "--quiet", "predict", "nfet_01v8", "0.84/0.15", "--card", str(path),
             "--law", "--mirror-card", str(mirror)]
    assert cli.main(words) == 0
    entry = taken["entry"]
    assert (entry["vgs"], entry["law"]) == (0.777, True)
    assert entry["sigma_vgs_mv"] == pytest.approx(24.695, rel=1e-4)
    assert taken["names"] == ["cs_open", "cs_10k", "sf", "ota5"]


def test_predict_with_law_refuses_a_missing_mirror_card_before_any_run(tmp_path, path, monkeypatch, capsys):
    def refuse(*args, **options):
        raise AssertionError("an ngspice run was started")

    monkeypatch.setattr(Runner, "run", refuse)
    monkeypatch.setattr(Runner, "map", refuse)
    mirror = tmp_path / "none.toml"
    words = ["--build", str(tmp_path / "build"), "--quiet", "predict", "nfet_01v8", "0.84/0.15", "--card", str(path),
             "--law", "--benches", "ota5", "--mirror-card", str(mirror)]
    assert cli.main(words) == 2
    assert capsys.readouterr().err == ("swems: error: ota5 needs the card entry of its mirror, pfet_01v8_hvt W/L = "
                                       f"1/0.15: no parameter card at {mirror}\n")


# drain coupling

# a different coupling at each width, 0.84 held out
COUPLINGS = {"w0p42_l0p15": 0.4, "w0p64_l0p15": 0.32, "w0p65_l0p15": 0.3, "w0p84_l0p15": 0.25, "w1_l0p15": 0.2,
             "w1_l0p5": 0.1}


def with_couplings(target):
    lines, key = [], None
    for line in CARD.read_text().splitlines():
        lines.append(line)
        if line.startswith("[geometry."):
            key = line[len("[geometry."):-1]
        if key and line.startswith("sigma_id = "):
            lines.append(f"id_per_vgs = {COUPLINGS[key]}")
    target.write_text("\n".join(lines) + "\n")
    card.write_laws(target, "nfet_01v8", "sky130A", law.fit)
    return card.read(target)


@pytest.fixture
def coupled(tmp_path):
    return with_couplings(tmp_path / "nfet_01v8.toml")


def test_law_table_lists_a_coupling_per_width(coupled):
    assert coupled["law"]["l0p15"]["id_per_vgs"] == "0.4,0.32,0.3,0.2"


# checked by hand: 0.4 - 0.08 * 0.08 / 0.22 = 0.370909 in the first interval, 0.3 - 0.1 * 0.15 / 0.35 = 0.257143
# in the last, 0.32 - 0.02 * 0.005 / 0.01 = 0.31 between 0.64 and 0.65
@pytest.mark.parametrize("w, coupling", [(0.42, 0.4), (0.5, 0.370909), (0.645, 0.31), (0.8, 0.257143), (1.0, 0.2)])
def test_law_coupling_is_interpolated_in_width(coupled, w, coupling):
    entry = law.predict(coupled, w, 0.15)
    assert entry["id_per_vgs"] == pytest.approx(coupling, rel=1e-5)
    assert card.sources_of(entry).coupling == pytest.approx(coupling, rel=1e-5)


def test_held_out_width_reports_its_coupling(coupled):
    predicted, fitted = law.held_out(coupled)["l0p15"]
    # 0.3 - 0.1 * 0.19 / 0.35 = 0.245714 against the entry's 0.25
    assert predicted["id_per_vgs"] == pytest.approx(0.245714, rel=1e-5)
    assert fitted["id_per_vgs"] == 0.25


@pytest.mark.parametrize("text", ['"0.4,0.32,0.3"', '"0.4,0.32,0.3,high"', '"0.4,0.32,0.3,nan"', "0.3"])
def test_garbled_law_coupling_is_refused(tmp_path, coupled, text):
    target = tmp_path / "nfet_01v8.toml"
    target.write_text(target.read_text().replace('id_per_vgs = "0.4,0.32,0.3,0.2"', f"id_per_vgs = {text}", 1))
    with pytest.raises(CardError, match="law table l0p15 has id_per_vgs .*, not one finite number for each of its 4"):
        card.read(target)
