import json
import math
import re
import shutil
import types

import numpy as np
import pandas as pd
import pytest

from conftest import CASES, ROOT
from swems import SwemsError, benches, cli
from swems.kit import threshold
from swems.mismatch import card, law, seeds, switching
from swems.mismatch.card import CardError
from swems.mismatch.device import Device
from swems.mismatch.switching import SwitchingError

NAMES = [bias.name for bias in switching.BIASES]
SHARE = {"c0": 3.334, "c_u": -4.981, "c_uu": 1.239, "c_v": -0.01756, "c_t": -0.08484, "c_vv": -0.05305,
         "c_uv": 0.1747, "c_ut": -0.5343}


def entry(w=1.0, share=None, **fields):
    values = {"w": w, "l": 0.15, "vdd": 1.8, "temp": 25.0, "sigma_vgs_mv": 14.2,
              "sigma_from": "the kit's delvto expression", "draw": "delvto", "nominal_draw_mv": -14.0,
              "form": switching.FORM, "fit_biases": ",".join(bias.name for bias in switching.FIT),
              "judged_biases": ",".join(bias.name for bias in switching.JUDGED), "accept_pct": 3.5, "samples": 1000,
              "reference_seed": 5000, "run": "swems switch-fit pfet_01v8_hvt 1/0.15", "ngspice": "45",
              "share": dict(share or SHARE), "errors_pct": dict.fromkeys(NAMES, 0.5),
              "gate_only_pct": dict.fromkeys(NAMES, 10.0), "kit_sd_pct": dict.fromkeys(NAMES, 2.0)}
    return values | fields


def write(path, sets, misses=None, flavour="pfet_01v8_hvt"):
    path.write_text(card.render(flavour, "sky130A", {}, switching_tables=sets, switching_misses=misses))
    return path


# biases

def test_fit_and_judged_biases_are_the_plans():
    assert [bias.fractions for bias in switching.FIT[:12]] == [
        (gate, drain, 0) for gate in (1 / 2, 2 / 3, 5 / 6, 1) for drain in (1 / 6, 1 / 2, 1)]
    assert [bias.fractions for bias in switching.FIT[12:]] == [
        (2 / 3, 1 / 2, 1 / 6), (5 / 6, 1 / 3, 1 / 6), (1 / 2, 1 / 3, 1 / 3), (2 / 3, 1 / 2, 1 / 3)]
    assert [bias.fractions for bias in switching.JUDGED] == [
        (3 / 4, 3 / 4, 0), (11 / 12, 1 / 4, 0), (7 / 12, 1 / 4, 1 / 4), (3 / 4, 2 / 3, 1 / 4)]
    assert len(set(NAMES)) == 20


@pytest.mark.parametrize("polarity, expected", [
    ("n", {"gate": 1.2, "drain": 0.9, "source": 0.3, "body": 0.0}),
    ("p", {"gate": 0.6, "drain": 0.9, "source": 1.5, "body": 1.8})])
def test_terminals_of_a_stacked_bias(polarity, expected):
    assert switching.Bias(6, 4, 2).terminals(polarity, 1.8) == pytest.approx(expected)


@pytest.mark.parametrize("bias", [switching.Bias(12, 12, 1), switching.Bias(11, 2, 2), switching.Bias(6, -1, 0)])
def test_bias_outside_the_supply_is_refused(bias):
    with pytest.raises(SwitchingError, match=f"bias {bias.name} .* outside the 1.8 V supply"):
        bias.terminals("n", 1.8)


def test_bias_at_the_supply_is_taken():
    assert switching.Bias(10, 8, 2).terminals("p", 1.8)["gate"] == pytest.approx(0.0)


def test_fit_needs_twice_as_many_biases_as_coefficients():
    switching.check_count(switching.FIT[:16], switching.TERMS)
    with pytest.raises(SwitchingError, match="8 coefficients, so its fit needs 16 biases, not 15"):
        switching.check_count(switching.FIT[:15], switching.TERMS)


def test_unknown_bias_name():
    with pytest.raises(SwitchingError, match="no bias 'g5d5s5'"):
        switching.bias_named("g5d5s5")


# share

@pytest.mark.parametrize("polarity, drain, gate, source, body", [
    ("n", 0.9, 1.5, 0.3, 0.0), ("n", 1.8, 1.8, 0.0, 0.0), ("p", 0.9, 0.3, 1.5, 1.8), ("p", 0.0, 0.0, 1.8, 1.8)])
def test_share_reads_the_physical_terminals(polarity, drain, gate, source, body):
    named = switching.share_at(SHARE, polarity, 1.8, drain, gate, source, body)
    swapped = switching.share_at(SHARE, polarity, 1.8, source, gate, drain, body)
    assert named == pytest.approx(swapped, rel=1e-12)


def test_share_by_hand_at_the_on_state():
    # u = v = 1 and t = 0, less the smoothing of under 2e-4
    by_hand = SHARE["c0"] + SHARE["c_u"] + SHARE["c_uu"] + SHARE["c_v"] + SHARE["c_vv"] + SHARE["c_uv"]
    assert switching.share_at(SHARE, "p", 1.8, 0.0, 0.0, 1.8, 1.8) == pytest.approx(by_hand, abs=2e-3)


def test_share_holds_below_the_floor():
    low = [switching.share_at(SHARE, "n", 1.8, 1.8, gate, 0.0, 0.0) for gate in (0.0, 0.2, 0.4)]
    assert max(low) - min(low) < 1e-3 * abs(low[0])
    high = [switching.share_at(SHARE, "n", 1.8, 1.8, gate, 0.0, 0.0) for gate in (1.44, 1.8)]
    assert abs(high[0] - high[1]) > 0.05
    assert switching.variables("n", 1.8, 1.8, 0.0, 0.0, 0.0)[0] == pytest.approx(switching.U_FLOOR, abs=1e-3)


def test_unknown_polarity():
    with pytest.raises(SwitchingError, match="polarity is n or p, not 'x'"):
        switching.share_at(SHARE, "x", 1.8, 1, 1, 0, 0)


# the share's least squares

def paired(shares, count=400, seed=3):
    """Gate-only currents and gate draws of a made-up device whose true currents follow the shares."""
    generator = np.random.Generator(np.random.PCG64(seed))
    gates = 0.02 * generator.standard_normal(count)
    slopes = np.linspace(-12, -1, len(switching.BIASES))
    gate_only = 1e-4 * np.exp(slopes[None, :] * gates[:, None])
    truth = gate_only * (1 + shares[None, :] * gates[:, None])
    return gate_only, gates, np.std(truth, axis=0, ddof=1)


def test_least_squares_finds_a_share_of_its_own_form():
    matrix = switching.bias_features("p", 1.8)
    gate_only, gates, target = paired(matrix @ np.array([SHARE[term] for term in switching.TERMS]))
    found = switching.fit_share(gate_only, gates, target, "p", 1.8)
    shares = matrix @ np.array([found[term] for term in switching.TERMS])
    errors = switching.sd_errors(gate_only * (1 + shares[None, :] * gates[:, None]), target)
    assert np.max(np.abs(errors)) < 1e-9


def test_least_squares_refuses_to_stop_short(monkeypatch):
    monkeypatch.setattr(switching, "FIT_STEPS", 1)
    gate_only, gates, target = paired(np.linspace(-1, 1, len(switching.BIASES)))
    with pytest.raises(SwitchingError, match="did not settle in 1 steps"):
        switching.fit_share(gate_only, gates, target, "n", 1.8)


# quadrature

@pytest.mark.parametrize("nodes", [8, 24])
def test_quadrature_moments_by_hand(nodes):
    points, weights = switching.quadrature(nodes)
    sd, mean = switching.moments(2.0 + 3.0 * points, weights)
    assert (sd, mean) == pytest.approx((3.0, 2.0), rel=1e-12)
    # a lognormal current, exp(0.5 x): mean exp(1/8), variance exp(1/2) - exp(1/4)
    sd, mean = switching.moments(np.exp(0.5 * points), weights)
    assert mean == pytest.approx(math.exp(0.125), rel=1e-6)
    assert sd == pytest.approx(math.sqrt(math.exp(0.5) - math.exp(0.25)), rel=1e-5 if nodes == 8 else 1e-10)


@pytest.mark.parametrize("nodes", [1, benches.MAX_TRANSISTORS + 1])
def test_quadrature_nodes_out_of_range(nodes):
    with pytest.raises(SwitchingError, match=f"2 to {benches.MAX_TRANSISTORS} nodes, not {nodes}"):
        switching.quadrature(nodes)


# worst bias

@pytest.mark.parametrize("errors, expected", [
    ({"g6d2s0": 0.01, "g8d2s0": -0.03}, ("g8d2s0", -0.03)),
    ({"g8d2s0": -0.03, "g6d2s0": 0.01}, ("g8d2s0", -0.03)),
    ({"g6d2s0": 0.02, "g8d2s0": -0.01}, ("g6d2s0", 0.02)),
    ({"g8d2s0": -0.01, "g6d2s0": 0.02}, ("g6d2s0", 0.02))])
def test_worst_bias_in_both_orders(errors, expected):
    assert switching.worst(errors) == expected


def test_worst_of_nothing():
    with pytest.raises(SwitchingError, match="no errors"):
        switching.worst({})


def result(errors):
    device = types.SimpleNamespace(label="pfet_01v8_hvt W/L = 1/0.15", w=1.0, l=0.15, vdd=1.8, temp=25.0,
                                   draw="delvto")
    return switching.Result(device, 14.2, "the kit's delvto expression", -14.0, dict(SHARE), errors,
                            dict.fromkeys(NAMES, 0.1), dict.fromkeys(NAMES, 2.0), 1000, 5000)


def test_acceptance_just_past_its_limit():
    inside = dict.fromkeys(NAMES, 0.0) | {"g9d9s0": -0.0349}
    assert result(inside).misses == []
    outside = inside | {"g9d9s0": -0.0351}
    assert result(outside).misses == [("g9d9s0", -0.0351)]
    with pytest.raises(SwitchingError, match=r"missed at g9d9s0 \(-3.51%\)"):
        switching.entry_of(result(outside), "run", "45")
    assert "1 of 20 biases" in switching.miss_text(result(outside))


def test_misses_worst_first():
    errors = dict.fromkeys(NAMES, 0.0) | {"g6d2s0": 0.04, "g12d12s0": -0.06}
    assert [name for name, _ in result(errors).misses] == ["g12d12s0", "g6d2s0"]


def test_entry_round_trips_through_the_card(tmp_path):
    values = switching.entry_of(result(dict.fromkeys(NAMES, 0.01)), "swems switch-fit pfet_01v8_hvt 1/0.15", "45")
    path = tmp_path / "card.toml"
    card.write_switching(path, "pfet_01v8_hvt", "sky130A", "w1_l0p15", values)
    key, found = card.switching_set(card.read(path), 1, 0.15)
    assert key == "w1_l0p15" and found["share"] == SHARE and found["errors_pct"]["g9d9s0"] == 1.0


# reference file

def frame(samples=200, draw="delvto", seed=5000):
    generator = np.random.Generator(np.random.PCG64(seed))
    data = {"sample": range(samples), "chunk": [index // 100 for index in range(samples)],
            "seed": [seed + index // 100 for index in range(samples)], draw: 0.014 * generator.standard_normal(samples)}
    data |= {f"id_{name}": 1e-4 * (1 + 0.02 * generator.standard_normal(samples)) for name in NAMES}
    return pd.DataFrame(data)


def saved(tmp_path, table, samples=None):
    path = tmp_path / "switching.csv"
    switching.save(table, path, {"flavour": "pfet_01v8_hvt", "w": 1.0, "l": 0.15, "seed": 5000,
                                 "samples": samples or len(table)})
    return path


DEVICE = types.SimpleNamespace(flavour="pfet_01v8_hvt", w=1.0, l=0.15)


def test_reference_round_trip(tmp_path):
    found, seed = switching.load(saved(tmp_path, frame()), DEVICE)
    assert seed == 5000 and len(found) == 200


def test_reference_one_sample_short(tmp_path):
    with pytest.raises(SwitchingError, match="holds 199 samples, and its run record says 200"):
        switching.load(saved(tmp_path, frame().iloc[:-1], samples=200), DEVICE)


def test_reference_cut_after_writing(tmp_path):
    path = saved(tmp_path, frame())
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SwitchingError, match="SHA-256"):
        switching.load(path, DEVICE)


def test_reference_of_another_device(tmp_path):
    with pytest.raises(SwitchingError, match="was run with w 1.0, and this run needs 0.42"):
        switching.load(saved(tmp_path, frame()), types.SimpleNamespace(flavour="pfet_01v8_hvt", w=0.42, l=0.15))


def test_reference_without_its_record(tmp_path):
    path = saved(tmp_path, frame())
    path.with_suffix(".json").unlink()
    with pytest.raises(SwitchingError, match="is missing, so the samples beside it can't be checked"):
        switching.load(path, DEVICE)


def test_reference_with_a_garbled_record(tmp_path):
    path = saved(tmp_path, frame())
    path.with_suffix(".json").write_text("{samples: 2")
    with pytest.raises(SwitchingError, match="is not a readable run record"):
        switching.load(path, DEVICE)


def test_reference_of_repeated_chunks():
    table = frame()
    table.loc[100:, "delvto"] = table["delvto"].to_numpy()[:100]
    with pytest.raises(SwitchingError, match="chunks 0 and 1 repeat each other"):
        switching.check(table)


def test_reference_without_spread():
    table = frame()
    table["id_g9d9s0"] = 1e-4
    with pytest.raises(SwitchingError, match="id_g9d9s0 .* has no spread"):
        switching.check(table)


@pytest.mark.parametrize("change, message", [
    (lambda table: table.drop(columns=["id_g6d2s0"]), "lacks the columns id_g6d2s0"),
    (lambda table: table.drop(columns=["delvto"]), "neither of delvto, vth"),
    (lambda table: table.assign(id_g6d2s0=["x"] * len(table)), "not a finite number")])
def test_reference_garbled(change, message):
    with pytest.raises(SwitchingError, match=message):
        switching.check(change(frame()))


def test_reference_file_name_must_end_in_csv(tmp_path):
    with pytest.raises(SwitchingError, match="ends in .csv"):
        switching.save(frame(), tmp_path / "switching.json", {})


# card

def test_card_keeps_both_sets(tmp_path):
    path = ROOT / "cards" / "pfet_01v8_hvt.toml"
    copy = tmp_path / "pfet_01v8_hvt.toml"
    copy.write_text(path.read_text())
    before = card.read(copy)
    card.write(copy, "pfet_01v8_hvt", "sky130A", "w1_l0p15", before["geometry"]["w1_l0p15"])
    after = card.read(copy)
    assert after["switching"] == before["switching"] and after["geometry"] == before["geometry"]
    card.write_switching(copy, "pfet_01v8_hvt", "sky130A", "w1_l0p15", entry())
    assert card.read(copy)["geometry"] == before["geometry"]


def test_card_of_switching_sets_alone(tmp_path):
    path = write(tmp_path / "card.toml", {"w0p36_l0p15": entry(0.36)}, flavour="special_nfet_01v8")
    read = card.read(path)
    assert read["geometry"] == {} and "[switching] tables" in path.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda values: values["share"].pop("c_ut"), "share table that is not one finite number for each of"),
    (lambda values: values["share"].update(c_u="x"), "share table that is not one finite number"),
    (lambda values: values["errors_pct"].pop("g9d9s0"), "errors_pct table that is not one finite number for each bias"),
    (lambda values: values["kit_sd_pct"].update(g9d9s0="2%"), "kit_sd_pct table"),
    (lambda values: values.update(fit_biases="g6d2s0"), "has fit_biases 'g6d2s0'"),
    (lambda values: values.update(form="cubic"), "share form 'cubic'"),
    (lambda values: values.update(draw="toxe"), "draw 'toxe'"),
    (lambda values: values.update(sigma_vgs_mv=-1.0), "not above zero"),
    (lambda values: values.update(sigma_vgs_mv="14"), "sigma_vgs_mv that is not a finite number"),
    (lambda values: values.pop("gate_only_pct"), "lacks gate_only_pct"),
    (lambda values: values.update(spare=1), "spare that is not a field")])
def test_garbled_switching_table_is_refused(tmp_path, change, message):
    values = entry()
    change(values)
    text = card.render("pfet_01v8_hvt", "sky130A", {}, switching_tables={"w1_l0p15": values})
    path = tmp_path / "card.toml"
    path.write_text(text)
    with pytest.raises(CardError, match=message):
        card.read(path)
    with pytest.raises(CardError, match=message):
        card.write_switching(tmp_path / "other.toml", "pfet_01v8_hvt", "sky130A", "w1_l0p15", values)


def test_switching_misses_are_named(tmp_path):
    path = write(tmp_path / "card.toml", {"w1_l0p15": entry()}, {"w0p42_l0p15": "missed at g9d9s0 -4.00%"})
    with pytest.raises(CardError, match="W/L = 0.42/0.15 has no switching set: missed at g9d9s0 -4.00%"):
        card.switching_set(card.read(path), 0.42, 0.15)
    with pytest.raises(CardError, match="no switching set at W/L = 0.5/0.15; fitted: 1/0.15"):
        card.switching_set(card.read(path), 0.5, 0.15)


def test_a_pass_replaces_a_miss(tmp_path):
    path = write(tmp_path / "card.toml", {}, {"w1_l0p15": "missed"})
    card.write_switching(path, "pfet_01v8_hvt", "sky130A", "w1_l0p15", entry())
    assert card.read(path).get("switching_misses", {}) == {}
    with pytest.raises(CardError, match="either its entry or the reason"):
        card.write_switching(path, "pfet_01v8_hvt", "sky130A", "w1_l0p15")


def test_committed_cards_read_with_their_switching_sets():
    for flavour, sizes in switching.geometries(benches_cells(), law.HELD_OUT).items():
        read = card.read(ROOT / "cards" / f"{flavour}.toml")
        for w, l in sizes:
            key, values = card.switching_set(read, w, l)
            assert max(abs(error) for error in values["errors_pct"].values()) <= 100 * switching.ACCEPT


def benches_cells():
    from swems.mismatch.device import CELL_GEOMETRIES

    return CELL_GEOMETRIES


def test_switching_geometries_add_the_held_out_width():
    found = switching.geometries(benches_cells(), law.HELD_OUT)
    assert found["nfet_01v8"] == [(0.42, 0.15), (0.64, 0.15), (0.65, 0.15), (0.84, 0.15), (1.0, 0.15)]
    assert found["pfet_01v8_hvt"] == [(0.42, 0.15), (0.64, 0.15), (0.75, 0.15), (1.0, 0.15)]
    assert found["special_nfet_01v8"] == [(0.36, 0.15)]


# law

def law_card(widths=(0.42, 0.64, 0.75, 1.0)):
    sets = {f"w{w:g}_l0p15".replace(".", "p"): entry(w, {term: value * (1 + w) for term, value in SHARE.items()})
            for w in widths}
    return {"flavour": "pfet_01v8_hvt", "kit": "sky130A", "switching": sets}


def law_of(table, w, l=0.15):
    return switching.law_entry(table, w, l, law.HELD_OUT["pfet_01v8_hvt"], law.MIN_WIDTHS,
                               lambda length: law.length_bin("pfet_01v8_hvt", length),
                               lambda width, length: law.sigma_kit("pfet_01v8_hvt", width, length))


def test_law_interpolates_in_width_and_leaves_the_held_out_width_out():
    found = law_of(law_card(), 0.9)
    assert found["widths"] == [0.42, 0.75, 1.0]
    share = (0.9 - 0.75) / 0.25
    for term, value in SHARE.items():
        assert found["share"][term] == pytest.approx(value * (1 + 0.75 + share * 0.25), rel=1e-12)
    assert found["sigma_vgs_mv"] == pytest.approx(law.sigma_kit("pfet_01v8_hvt", 0.9, 0.15))


def test_law_at_the_held_out_width_comes_from_its_neighbours():
    found = law_of(law_card(), 0.64)
    share = (0.64 - 0.42) / (0.75 - 0.42)
    assert found["share"]["c0"] == pytest.approx(SHARE["c0"] * (1.42 + share * 0.33), rel=1e-12)


@pytest.mark.parametrize("w", [0.41, 1.01])
def test_law_width_just_outside_its_range(w):
    with pytest.raises(SwitchingError, match="outside the switching law's fitted range, W 0.42 to 1 um"):
        law_of(law_card(), w)


@pytest.mark.parametrize("w", [0.42, 1.0])
def test_law_width_at_its_ends(w):
    assert law_of(law_card(), w)["share"]["c0"] == pytest.approx(SHARE["c0"] * (1 + w))


def test_law_needs_three_widths_besides_the_held_out_one():
    with pytest.raises(SwitchingError, match="2 fitted widths at L = 0.15 besides the held-out one"):
        law_of(law_card((0.42, 0.64, 1.0)), 0.8)


def test_law_of_a_flavour_without_a_held_out_width():
    with pytest.raises(SwitchingError, match="special_nfet_01v8 has no switching law"):
        switching.law_entry({"flavour": "special_nfet_01v8", "switching": {}}, 0.4, 0.15, None, 3, None, None)


# signoff configuration

def test_committed_switching_decks_are_the_generators():
    from swems import signoff_config

    for path, text in signoff_config.switching_decks(signoff_config.read_whole_cards(ROOT)).items():
        assert (ROOT / path).read_text() == text, path


def test_switching_decks_print_every_bias():
    from swems import signoff_config

    for geometry in signoff_config.switching_geometries(signoff_config.read_whole_cards(ROOT)):
        printed = {word for line in (ROOT / geometry.deck).read_text().splitlines() if line.startswith("print ")
                   for word in line.split()[1:]}
        assert {f"{geometry.prefix}id_{name}" for name in NAMES} <= printed


def test_ci_deck_is_the_bench_deck_with_the_stepped_copies_after_it():
    from swems import signoff_config

    text = (ROOT / signoff_config.CI_DECK).read_text()
    assert text == signoff_config.generated_decks(ROOT)[signoff_config.CI_DECK]
    bench = (ROOT / signoff_config.CI_BENCH_DECK).read_text().splitlines()
    lines = text.splitlines()
    # the bench devices come first and in their order, and the bench's analyses before the steps
    start = bench.index(".control")
    assert lines[1:start] == bench[1:start]
    control = lines.index(".control")
    assert lines[control:control + len(bench) - start - 2] == bench[start:-2]
    added = [line for line in lines[start:control] if line.startswith("x_")]
    assert [line.split()[0] for line in added] == ["x_nfet_01v8_w0p65_l0p15", "x_pfet_01v8_hvt_w1_l0p15"]
    printed = {word for line in lines if line.startswith("print ") for word in line.split()[1:]}
    for geometry in signoff_config.switching_geometries(signoff_config.read_whole_cards(ROOT),
                                                        signoff_config.SWITCHING_CI):
        assert geometry.deck == signoff_config.CI_DECK
        assert {f"{geometry.prefix}id_{name}" for name in NAMES} <= printed


def _bench_and_stepped():
    from swems import signoff_config

    stepped = signoff_config.ci_switching_deck(signoff_config.read_whole_cards(ROOT))
    return (ROOT / signoff_config.CI_BENCH_DECK).read_text(), stepped


@pytest.mark.parametrize("which, change", [
    (0, lambda text: text.replace(".control\n", "", 1)),
    (1, lambda text: text.replace(".endc\n", ".endc\n.control\nop\n.endc\n", 1)),
    (0, lambda text: text.replace(".end\n", "")),
    (1, lambda text: text.replace(".option reltol=1e-6", ".option reltol=1e-4")),
    (0, lambda text: ""),
], ids=["no control block", "two control blocks", "no end", "other options", "empty"])
def test_ci_deck_refuses_a_garbled_deck(which, change):
    from swems import signoff_config

    texts = list(_bench_and_stepped())
    texts[which] = change(texts[which])
    with pytest.raises(SwemsError, match="is not a generated deck|other models or options"):
        signoff_config.ci_deck(*texts)


def test_ci_deck_needs_the_bench_deck(tmp_path):
    from swems import signoff_config

    shutil.copytree(ROOT / "cards", tmp_path / "cards")
    with pytest.raises(SwemsError, match="no bench deck at .*nfet_01v8_w1_l0p15_ci.sp; write it with swems deck "
                                         "nfet_01v8 1/0.15 --benches cs_open,cs_10k,ota5"):
        signoff_config.generated_decks(tmp_path)


@pytest.mark.spice
def test_ci_deck_reads_what_the_bench_deck_and_the_decks_of_one_device_a_bias_read(runner):
    from swems import signoff_config

    models = Device("nfet_01v8", 0.65, 0.15).models(False)
    decks = signoff_config.generated_decks(ROOT)
    line = '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm'
    text = decks[signoff_config.CI_DECK].replace(line, ".include models.spice")
    names = [word for row in text.splitlines() if row.startswith("print ") for word in row.split()[1:]]
    together = runner.run(text, models, names)
    for key in ("nfet_01v8_w0p65_l0p15", "pfet_01v8_hvt_w1_l0p15"):
        single_text = decks[f"signoff/decks/switching_{key}.sp"]
        wanted = [f"{key}_id_{name}" for name in NAMES]
        single = runner.run(single_text.replace(line, ".include models.spice"), models, wanted)
        assert [together[name] for name in wanted] == pytest.approx([single[name] for name in wanted], rel=1e-6)
    bench_text = (ROOT / signoff_config.CI_BENCH_DECK).read_text()
    figures = benches.figure_names(signoff_config.CI_SAMPLE_BENCHES)
    alone = runner.run(bench_text.replace(line, ".include models.spice"), models, figures)
    assert [together[name] for name in figures] == pytest.approx([alone[name] for name in figures], rel=1e-6)


def test_switching_rows_and_goals_of_the_ci_sample():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "swems.toml").read_text())
    goals = {goal["figure"]: goal for goal in config["goal"]}
    for flavour, w, l in (("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15)):
        key = f"{flavour}_w{w:g}_l{l:g}".replace(".", "p")
        for name in NAMES:
            assert goals[f"switching.{key}.{name}.sd_error_pct"]["max"] == 10
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["switching.pfet_01v8_hvt_w1_l0p15.g12d12s0.mc_sd"]["samples"] == 1000
    assert rows["switching.pfet_01v8_hvt_w1_l0p15.g12d12s0.mc_sd"]["statistic"] == "sigma"


def test_pending_lists_a_switching_miss(tmp_path):
    from swems import signoff_config

    (tmp_path / "cards").mkdir()
    for path in (ROOT / "cards").glob("*.toml"):
        (tmp_path / "cards" / path.name).write_text(path.read_text())
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    card.write_switching(tmp_path / "cards" / "pfet_01v8_hvt.toml", "pfet_01v8_hvt", "sky130A", "w0p42_l0p15",
                         miss="switching set missed the 3.5% acceptance at 1 of 20 biases: g9d9s0 -4.00%")
    rows = dict(signoff_config.pending_rows(tmp_path))
    assert rows["switch:pfet_01v8_hvt:w0p42_l0p15"].endswith("g9d9s0 -4.00%")
    release = signoff_config.render_release(tmp_path)
    assert "pfet_01v8_hvt_w0p42_l0p15_switch_predict" not in release
    assert "switching.pfet_01v8_hvt_w0p42_l0p15.g9d9s0.mc_sd" in release


# ngspice

SWAPPED = "switched_device.sp.j2"


def device_deck(polarity, flavour, w, swapped, gate, share, volts):
    part = switching.Part("m", flavour, w, 0.15, polarity, 1.8, gate=gate, share=share)
    text = (CASES / SWAPPED).read_text()
    return benches._environment.from_string(text).render(part=part, swapped=swapped, volts=volts)


@pytest.mark.spice
@pytest.mark.parametrize("polarity, flavour, w, volts", [
    ("n", "nfet_01v8", 0.65, {"drain": 1.2, "gate": 1.5, "source": 0.3, "body": 0.0}),
    ("p", "pfet_01v8_hvt", 1.0, {"drain": 0.3, "gate": 0.2, "source": 1.5, "body": 1.8})])
def test_swapped_terminals_give_the_same_share(runner, polarity, flavour, w, volts):
    models = Device(flavour, w, 0.15).models(False)
    found = {}
    for swapped in (False, True):
        deck = device_deck(polarity, flavour, w, swapped, 0.02, SHARE, volts)
        found[swapped] = runner.run(deck, models, ["total", "device"])
    assert found[True]["total"] == pytest.approx(found[False]["total"], rel=1e-7)
    # the share that the deck applied, against the function
    share = (found[False]["total"] / found[False]["device"] - 1) / 0.02
    expected = switching.share_at(SHARE, polarity, 1.8, volts["drain"], volts["gate"], volts["source"], volts["body"])
    assert share == pytest.approx(float(expected), rel=1e-6)


def vth0_step_deck(models, flavour, step):
    """The nominal model file with the kit's own vth0 switch of the flavour stepped by step volts."""
    name = f"sw_vth0_sky130_fd_pr__{flavour}_mc"
    stepped, count = re.subn(rf"(\b{name}\s*=\s*)0\b", rf"\g<1>{step:.9g}", models)
    assert count == 1, name
    return stepped


@pytest.fixture(scope="module")
def hand_check(runner):
    """pfet_01v8_hvt 1/0.15 at (VDD, VDD): the card's switching set against the kit's vth0 switch stepped."""
    device = Device("pfet_01v8_hvt", 1.0, 0.15)
    _, values = card.switching_set(card.read(ROOT / "cards" / "pfet_01v8_hvt.toml"), 1.0, 0.15)
    sigma = values["sigma_vgs_mv"] * 1e-3
    bias = switching.bias_named("g12d12s0")
    nominal = device.models(False)
    index = switching.BIASES.index(bias)

    def kit(step):
        # the switch moves delvto through the kit's size factors, so the step is read back as delvto
        deck = switching.render(title="kit vth0 step", models_line=".include models.spice",
                                copies=switching._plain(device, 1), polarity="p", vdd=1.8, draw="delvto")
        done = runner.run(deck, vth0_step_deck(nominal, "pfet_01v8_hvt", step),
                          switching.measures(switching._plain(device, 1), "delvto"))
        return done[f"{bias.name}_c0"], done["delvto_c0"]

    _, base = kit(0.0)
    _, moved = kit(0.001)
    factor = (moved - base) / 0.001
    # minus delvto is the gate draw, so a draw of plus one sigma lowers delvto by sigma
    up, up_delvto = kit(-sigma / factor)
    down, down_delvto = kit(sigma / factor)
    currents = switching.run_set(runner, device, np.array([sigma, -sigma]), "hand check", share=values["share"])
    alone = switching.run_set(runner, device, np.array([sigma, -sigma]), "hand check, gate source alone")
    return types.SimpleNamespace(device=device, values=values, sigma=sigma, kit=(up - down) / 2,
                                 steps=(up_delvto - base, down_delvto - base), change=(currents[0, index] - currents[1, index]) / 2,
                                 alone=(alone[0, index] - alone[1, index]) / 2)


@pytest.mark.spice
def test_hand_check_of_the_share_against_the_kits_vth0_switch(hand_check):
    assert hand_check.steps == pytest.approx((-hand_check.sigma, hand_check.sigma), rel=1e-6)
    assert hand_check.change == pytest.approx(hand_check.kit, rel=0.03)
    # the share carries about a fifth of the draw's effect, so a share of the other sign or twice the size misses
    share = hand_check.change - hand_check.alone
    assert 0.1 < share / hand_check.change < 0.35
    assert abs((hand_check.alone - share) / hand_check.kit - 1) > 0.03
    assert abs((hand_check.change + share) / hand_check.kit - 1) > 0.03


@pytest.mark.spice
def test_hand_check_of_the_predicted_sd(runner, hand_check):
    chosen = (switching.bias_named("g12d12s0"),)
    values = hand_check.values
    found = switching.predict(runner, hand_check.device, values["sigma_vgs_mv"], values["share"], chosen=chosen)
    drawn = switching.monte_carlo(runner, hand_check.device, values["sigma_vgs_mv"], values["share"], 2000,
                                  chosen=chosen)
    assert found["g12d12s0"][0] == pytest.approx(drawn["g12d12s0"][0], rel=0.03)
    # and the first order of the plus and minus one sigma runs, which the spread of 2.3% leaves almost exact
    assert found["g12d12s0"][0] == pytest.approx(abs(hand_check.change), rel=0.01)


# commands

def run_swems(tmp_path, capsys, *words):
    status = cli.main(["--build", str(tmp_path / "build"), "--quiet", *words])
    return status, capsys.readouterr()


def test_predict_of_a_geometry_without_a_set_is_one_line(tmp_path, capsys):
    path = write(tmp_path / "card.toml", {"w1_l0p15": entry()}, {"w0p42_l0p15": "missed at g9d9s0 -4.00%"})
    status, said = run_swems(tmp_path, capsys, "switch-predict", "pfet_01v8_hvt", "0.42/0.15", "--card", str(path))
    assert status == 2
    assert said.err == ("swems: error: pfet_01v8_hvt W/L = 0.42/0.15 has no switching set: missed at g9d9s0 "
                        "-4.00%\n")


def test_predict_by_law_of_a_flavour_without_one(tmp_path, capsys):
    path = write(tmp_path / "card.toml", {"w0p36_l0p15": entry(0.36)}, flavour="special_nfet_01v8")
    status, said = run_swems(tmp_path, capsys, "switch-predict", "special_nfet_01v8", "0.36/0.15", "--card", str(path),
                             "--law")
    assert status == 2 and "special_nfet_01v8 has no switching law" in said.err


def test_predict_at_another_corner_is_refused(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "card.toml", {"w1_l0p15": entry()})
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    status, said = run_swems(tmp_path, capsys, "switch-predict", "pfet_01v8_hvt", "1/0.15", "--card", str(path))
    assert status == 2 and "fitted at vdd 1.8, and this corner asks for 1.6" in said.err


def test_law_at_another_corner_is_refused(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "card.toml", {"w0p42_l0p15": entry(0.42), "w1_l0p15": entry()})
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    status, said = run_swems(tmp_path, capsys, "switch-predict", "pfet_01v8_hvt", "0.75/0.15", "--card", str(path),
                             "--law")
    assert status == 2 and "fitted at temp 25, and this corner asks for 85" in said.err


def test_fit_into_a_card_of_another_flavour_is_refused_before_any_run(tmp_path, capsys):
    path = write(tmp_path / "card.toml", {"w1_l0p15": entry()})
    status, said = run_swems(tmp_path, capsys, "switch-fit", "nfet_01v8", "1/0.15", "--card", str(path))
    assert status == 2 and "is the card of pfet_01v8_hvt on sky130A, not nfet_01v8" in said.err
    assert not (tmp_path / "build" / "reference").exists()


def test_bench_reference_of_an_unknown_bench_is_one_line(tmp_path, capsys):
    status, said = run_swems(tmp_path, capsys, "reference", "nfet_g5v0d10v5", "0.42/0.5", "--benches", "cs_open,cs_2k")
    assert status == 2 and said.err.startswith("swems: error: no bench 'cs_2k'") and len(said.err.splitlines()) == 1


def test_reference_file_must_end_in_csv(tmp_path, capsys):
    status, said = run_swems(tmp_path, capsys, "switch-reference", "nfet_01v8", "0.65/0.15", "--reference",
                             str(tmp_path / "samples.txt"))
    assert status == 2 and "ends in .csv, not 'samples.txt'" in said.err


@pytest.mark.spice
def test_predict_prints_every_bias_and_names_its_set(tmp_path, capsys):
    status, said = run_swems(tmp_path, capsys, "-j", "2", "switch-predict", "pfet_01v8_hvt", "1/0.15", "--card",
                             str(ROOT / "cards" / "pfet_01v8_hvt.toml"), "--nodes", "8")
    assert status == 0
    printed = dict(line.split(" = ") for line in said.out.splitlines())
    assert sorted(printed) == sorted(f"id_{name}_{field}" for name in NAMES for field in ("sd", "mean"))
    assert "switching set of pfet_01v8_hvt W/L = 1/0.15 from its entry in" in said.err


# report

def report_json(tmp_path, figures, verdict="PASS"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "release", "verdict": verdict, "figures": figures}))
    return path


def rows_of(key, sd=1.05e-6, mc=1e-6, law_sd=None):
    found = {}
    for name in NAMES:
        row = f"spec.switching.{key}.{name}"
        found |= {f"{row}.mc_sd": mc, f"{row}.sd": sd}
        if law_sd is not None:
            found[f"{row}.law_sd"] = law_sd
    return found


def test_signoff_errors_carry_their_sign(tmp_path):
    from swems import switching_report

    figures = rows_of("pfet_01v8_hvt_w1_l0p15", sd=0.95e-6, law_sd=1.08e-6)
    found = switching_report.signoff_errors(figures, "pfet_01v8_hvt_w1_l0p15", "report.json")
    assert found["g9d9s0"] == pytest.approx((-5.0, 8.0))
    assert switching_report.signoff_errors(figures, "nfet_01v8_w1_l0p15", "report.json") is None


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures.pop("spec.switching.k.g9d9s0.sd"), "without"),
    (lambda figures: figures.pop("spec.switching.k.g9d9s0.mc_sd") and figures.pop("spec.switching.k.g9d9s0.sd"),
     "without g9d9s0"),
    (lambda figures: figures.update({"spec.switching.k.g9d9s0.mc_sd": 0.0}), "not positive finite numbers"),
    (lambda figures: figures.update({"spec.switching.k.g9d9s0.sd": "1e-6"}), "not positive finite numbers")])
def test_garbled_signoff_rows_are_refused(change, message):
    from swems import switching_report

    figures = rows_of("k")
    change(figures)
    with pytest.raises(switching_report.SwitchingReportError, match=message):
        switching_report.signoff_errors(figures, "k", "report.json")


def test_garbled_signoff_report_is_refused(tmp_path):
    from swems import switching_report

    path = tmp_path / "report.json"
    path.write_text('{"name": "release", "figures": ')
    with pytest.raises(switching_report.SwitchingReportError, match="not a readable signoff report"):
        switching_report.read_signoff(path)
    path.write_text('{"name": "release", "figures": {}}')
    with pytest.raises(switching_report.SwitchingReportError, match="lacks verdict"):
        switching_report.read_signoff(path)


def test_section_shows_both_sets_and_the_share_by_hand(tmp_path):
    from swems import switching_report

    values = entry() | {"bench_set_pct": dict.fromkeys(NAMES, -90.0)}
    table = {"pfet_01v8_hvt": {"flavour": "pfet_01v8_hvt", "switching": {"w1_l0p15": values},
                               "switching_misses": {"w0p42_l0p15": "missed at g9d9s0 -4.00%"}}}
    path = report_json(tmp_path, rows_of("pfet_01v8_hvt_w1_l0p15", sd=1.03e-6))
    text = "\n".join(switching_report.lines(table, path, "commit 830d673"))
    assert "`signoff run signoff/release.toml` on commit 830d673 (verdict PASS)" in text
    row = next(line for line in text.splitlines() if line.startswith("| g12d12s0 |"))
    by_hand = SHARE["c0"] + SHARE["c_u"] + SHARE["c_uu"] + SHARE["c_v"] + SHARE["c_vv"] + SHARE["c_uv"]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[4]) == pytest.approx(by_hand, abs=2e-3)
    assert cells[5:] == ["+0.50", "+10.00", "-90.00", "+3.00"]
    assert "| pfet_01v8_hvt | w0p42_l0p15 | - | missed: missed at g9d9s0 -4.00% |" in text
    assert "nfet_01v8 0.42/0.15" in text and "special_nfet_01v8 0.36/0.15" in text


@pytest.mark.parametrize("before, after", [
    ("# Report\n\n## Switching sets\n\nold\n\n## Runs\n\nruns\n", "# Report\n\nNEW\n\n## Runs\n\nruns\n"),
    ("# Report\n\n## Runs\n\nruns\n", "# Report\n\nNEW\n\n## Runs\n\nruns\n"),
    ("# Report\n\ntext\n", "# Report\n\ntext\n\nNEW\n")])
def test_section_replaced_or_put_before_the_runs(before, after):
    from swems import switching_report

    assert switching_report.replace_section(before, ["NEW", ""]) == after


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_on_state_worst_in_both_orders(order):
    from swems import switching_report

    sets = [entry(0.42) | {"gate_only_pct": dict.fromkeys(NAMES, -20.0), "bench_set_pct": dict.fromkeys(NAMES, 5.0)},
            entry(1.0) | {"gate_only_pct": dict.fromkeys(NAMES, 10.0) | {"g12d2s0": -31.0},
                          "bench_set_pct": dict.fromkeys(NAMES, -1.0) | {"g12d6s0": -92.0}}]
    table = {"pfet_01v8_hvt": {"switching": {f"s{index}": sets[index] for index in order}}}
    text = switching_report.on_state_lines(table)[0]
    assert "off by -31.0% at worst (pfet_01v8_hvt 1/0.15 at g12d2s0)" in text
    assert "bench set by -92.0% (pfet_01v8_hvt 1/0.15 at g12d6s0)" in text


# special_nfet_01v8's gate sigma from the kit's own steps

@pytest.fixture(scope="module")
def special():
    return Device("special_nfet_01v8", 0.36, 0.15)


def test_step_of_an_undrawn_parameter_is_refused(special):
    with pytest.raises(threshold.KitError, match="draws no mismatch on 'nokit'"):
        threshold.stepped(special.models(True), special.flavour, "nokit", 1.0)


def test_step_needs_the_mismatch_switch_on(special):
    with pytest.raises(threshold.KitError, match="needs a model file that sets MC_MM_SWITCH to 1"):
        threshold.stepped(special.models(False), special.flavour, "vth0", 1.0)


def test_step_fixes_every_draw(special):
    text = threshold.stepped(special.models(True), special.flavour, "voff", -1.0)
    assert text.count("MC_MM_SWITCH*(-1)") == 2 and text.count("MC_MM_SWITCH*(0)") == 4


@pytest.mark.spice
def test_vth0_step_of_special_is_the_kits_vth0_sigma(runner, special):
    steps = switching.draw_steps(runner, special)
    assert sorted(steps) == ["toxe", "voff", "vth0"]
    # at VSB = 0 the op vth moves one to one with vth0, whose sigma the model card's expression gives
    assert steps["vth0"] == pytest.approx(special.sigma_vth, rel=0.01)
    assert abs(steps["voff"]) < 1e-6 and steps["toxe"] > 0.01
    _, values = card.switching_set(card.read(ROOT / "cards" / "special_nfet_01v8.toml"), 0.36, 0.15)
    assert values["sigma_vgs_mv"] == pytest.approx(1e3 * math.sqrt(sum(step ** 2 for step in steps.values())),
                                                   rel=1e-3)
