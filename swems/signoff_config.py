"""Writes the signoff configurations and the card rows of signoff/pending from the committed cards."""

import math
import sys
from pathlib import Path

from swems import SwemsError, benches
from swems.mismatch import card, law, switching
from swems.mismatch.device import CELL_GEOMETRIES, FLAVOURS, Device, geometry_key

MONTE_CARLO_SAMPLES = 1000
CORNER_VDD = 1.8
# 1.1% sampling error of a predicted SD, beside the 2.2% of signoff's 1000-sample Monte Carlo
PREDICT_SAMPLES = 4000
CHECK_SAMPLES = 2000
GOAL_PCT = 10
OWN_PCT = 10

# bench geometries of the cell flavours; the release adds the scaling law's held-out geometry where it is not one
GEOMETRIES = {"nfet_01v8": ((0.42, 0.15), (0.64, 0.15), (0.65, 0.15), (1.0, 0.15), (1.0, 0.5)),
              "pfet_01v8_hvt": ((0.42, 0.15), (0.64, 0.15), (0.75, 0.15), (1.0, 0.15), (1.0, 0.5)),
              "nfet_01v8_lvt": ((0.42, 0.15), (0.7, 0.15), (1.0, 0.15), (1.0, 0.5)),
              "pfet_01v8": ((0.42, 0.15), (0.7, 0.15), (1.0, 0.15), (1.0, 0.5)),
              "nfet_g5v0d10v5": ((0.42, 0.5), (0.7, 0.5), (1.0, 0.5), (2.0, 1.0)),
              "special_nfet_01v8": ((0.36, 0.15),)}
# the geometry that CI refits, and the one of a later flavour that CI judges on its committed card
CI_SAMPLE = ("nfet_01v8", 1.0, 0.15)
# benches of the CI sample, those of the plan's CI decks that its card entry holds; the cells' validation needs the
# rest of CI's CPU, and the release runs every bench
CI_SAMPLE_BENCHES = ("cs_open", "cs_10k", "ota5")
CI_SECOND = ("nfet_g5v0d10v5", 0.42, 0.5)
# benches of the second CI geometry, in a deck and an own reference of their own, to keep CI inside its CPU budget;
# the release runs every bench of the full deck against the full own reference
CI_SECOND_BENCHES = ("cs_open", "cs_10k", "par4", "ota5")
CI_SECOND_REFERENCE = "build/reference/nfet_g5v0d10v5_w0p42_l0p5_ci.csv"
KIT = "sky130A"
# benches of the cheap own check, which the planted faults rerun
OWN_BENCHES = ("cs_open", "ota5")
UNITS = {"gm": "S", "rout": "Ohm", "av": "", "offset": "V"}
# fits that wrote no entry, with the worst miss that swems fit printed
FIT_ERRORS = {("pfet_01v8_hvt", "1/0.5"): "fit missed the acceptance on its cs fit bench after 60 evaluations: cs_open_av SD "
                                          "error +11.75% and cs_open_rout +5.23% against the own reference",
              ("special_nfet_01v8", "0.36/0.15"): "fit missed the acceptance on its cs fit bench after 60 evaluations: "
                                                  "cs_open_av SD error -21.86%, cs_open_rout +15.73% and cs_open_gm "
                                                  "-5.60% against the own reference, because the paired op vth does "
                                                  "not move with the kit's voff draw (review N2)"}

# Parts that a run of signoff/release.toml found outside their bounds: on the cards of c2f2759 for nfet_01v8 and
# pfet_01v8_hvt, and on those of 67d09d7 for the later flavours. They are left out of both configurations and stand in
# signoff/pending with the measured error until a refit passes.
RELEASE_MISSES = {
    ("nfet_01v8", "1/0.5", "ota5"): "ota5_av SD error +18.62% against signoff's 1000-sample Monte Carlo (goal 10%), "
                                    "+18.84% against the own reference",
    ("pfet_01v8_hvt", "1/0.15", "ota5"): "ota5_av SD error +31.17% against signoff's 1000-sample Monte Carlo (goal "
                                         "10%), +28.57% against the own reference",
    ("nfet_01v8", "1/0.5", "pair"): "the card's pair sigma is -10.97% off the own reference's delvto pairs (own check "
                                    "10%)",
    ("pfet_01v8_hvt", "0.42/0.15", "pair"): "the card's pair sigma is -23.23% off the own reference's delvto pairs "
                                            "(own check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("pfet_01v8_hvt", "0.64/0.15", "pair"): "the card's pair sigma is -40.68% off the own reference's delvto pairs "
                                            "(own check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("pfet_01v8_hvt", "0.75/0.15", "pair"): "the card's pair sigma is -17.20% off the own reference's delvto pairs "
                                            "(own check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("pfet_01v8_hvt", "0.64/0.15", "law"): "the law's prediction of the held-out width misses signoff's Monte Carlo: "
                                           "par1_av +69.50%, par2_av +61.44%, cs_open_av +49.38% (goal 10%), so the card "
                                           "holds no law of this bin",
    ("nfet_01v8_lvt", "0.42/0.15", "ota5"): "ota5_av SD error -11.18% against signoff's 1000-sample Monte Carlo (goal "
                                            "10%), ota5_av -12.93% against the own reference",
    ("nfet_01v8_lvt", "0.42/0.15", "pair"): "the card's pair sigma is -16.94% off the own reference's delvto pairs "
                                            "(own check 10%), because the fit traded sigma_vgs against the drain "
                                            "coupling",
    ("nfet_01v8_lvt", "0.7/0.15", "ota5"): "ota5_offset SD error -19.61% against signoff's 1000-sample Monte Carlo "
                                           "(goal 10%), ota5_av -16.41% against the own reference",
    ("nfet_01v8_lvt", "0.7/0.15", "pair"): "the card's pair sigma is -34.72% off the own reference's delvto pairs (own"
                                           " check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("nfet_01v8_lvt", "1/0.15", "cs_open"): "cs_open_av SD error -11.81% against signoff's 1000-sample Monte Carlo "
                                            "(goal 10%), while the fit had it within 3% of the own reference",
    ("nfet_01v8_lvt", "1/0.15", "ota5"): "ota5_offset SD error -14.01% against signoff's 1000-sample Monte Carlo (goal"
                                         " 10%)",
    ("nfet_01v8_lvt", "1/0.15", "pair"): "the card's pair sigma is -32.00% off the own reference's delvto pairs (own "
                                         "check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("nfet_01v8_lvt", "1/0.5", "ota5"): "ota5_av SD error +12.89% against signoff's 1000-sample Monte Carlo (goal "
                                        "10%), ota5_av +14.57% against the own reference",
    ("pfet_01v8", "0.42/0.15", "ota5"): "ota5_offset SD error -17.52% against signoff's 1000-sample Monte Carlo (goal "
                                        "10%), ota5_offset -15.96% against the own reference",
    ("pfet_01v8", "0.42/0.15", "pair"): "the card's pair sigma is -50.97% off the own reference's delvto pairs (own "
                                        "check 10%), because the fit traded sigma_vgs against the drain coupling",
    ("pfet_01v8", "0.7/0.15", "ota5"): "ota5_av SD error +42.29% against signoff's 1000-sample Monte Carlo (goal 10%),"
                                       " ota5_av +35.63% against the own reference",
    ("pfet_01v8", "1/0.15", "ota5"): "ota5_av SD error +39.20% against signoff's 1000-sample Monte Carlo (goal 10%), "
                                     "ota5_av +30.54% against the own reference",
}

# switching sets that CI judges, and the one that it refits; the other is judged on its committed card
SWITCHING_CI = (("nfet_01v8", 0.65, 0.15), ("pfet_01v8_hvt", 1.0, 0.15))
SWITCHING_CI_REFIT = ("pfet_01v8_hvt", 1.0, 0.15)
# CI's deck: the CI sample's bench deck with one device of each CI switching geometry after its own, which alter
# steps through every bias. In signoff sim of 100 samples the bench deck took 0.60 s of CPU a sample, the stepped
# switching deck alone 0.51 s and the two in one deck 0.74 s, and every bench figure of its 100 samples was that of
# the bench deck alone within 3e-9.
CI_DECK = "signoff/decks/ci.sp"
CI_KEY = f"{CI_SAMPLE[0]}_{geometry_key(*CI_SAMPLE[1:])}"
# the CI sample's bench deck of its CI benches, written by swems deck, which CI's deck holds
CI_BENCH_DECK = f"signoff/decks/{CI_KEY}_ci.sp"

# cells and the arcs of CI's fixed sample; the release runs every arc
CELLS = ("sky130_fd_sc_hd__nor3_2", "sky130_fd_sc_hd__einvp_1")
# TE to Z enable carries the planted sign fault: its NMOS and PMOS push the rise delay opposite ways
CI_CELL_ARCS = {"sky130_fd_sc_hd__nor3_2": ("A_Y",), "sky130_fd_sc_hd__einvp_1": ("TE_Z_enable",)}
# the cards that the cell rows read: CI's refits, or the committed cards in the release
CI_CELL_CARDS = "build/cards"
FAULT_PLAYBACK_ROW = "einvp_1_playback.te_z_enable_cell_rise_slope"
CELL_GOAL_PCT = 15
CELL_GOAL_PS = 0.2
# validated sigmas, delay or transition, that a run of signoff/release.toml found outside their goal: {(cell, figure):
# measured error}. An arc with such a figure leaves the tables that a Liberty writes and stands in signoff/pending with
# the error. The figure stays in both configurations without a bound, so each run shows where it stands, and the
# arc's other figures keep theirs.
CELL_MISSES = {
    ("sky130_fd_sc_hd__nor3_2", "a_y_p2_fall_transition"):
        "1.269 ps against 1.529 ps from the 200-sample Monte Carlo of the release deck (-17.0%, 1.13 of its bound); the "
        "stand-in run at the point gives 1.205 ps, so the table adds +5.3% and the first-order stand-in -21.2%",
    ("sky130_fd_sc_hd__nor3_2", "b_y_p2_fall_transition"):
        "1.245 ps against 1.411 ps from the release deck (-11.7%, 0.78 of its bound) and 1.507 ps from a deck without "
        "A to Y (-17.4%, 1.16); the stand-in run at the point gives 1.289 ps",
    ("sky130_fd_sc_hd__nor3_2", "c_y_p2_fall_transition"):
        "1.315 ps against 1.449 ps from the release deck (-9.3%, 0.62 of its bound) and 1.561 ps from a deck without "
        "A to Y (-15.8%, 1.05); the stand-in run at the point gives 1.300 ps",
    ("sky130_fd_sc_hd__einvp_1", "a_z_p2_fall_transition"):
        "7.649 ps against 6.517 ps from the 200-sample Monte Carlo of the release deck (+17.4%, 1.16 of its bound); the "
        "stand-in run at the point gives 6.157 ps, so the table adds +24.2% and the first-order stand-in -5.5%",
}

HEADER = "# Generated by python -m swems.signoff_config; edit the generator, not this file."
PENDING_START = "# benches left out of the card: generated by python -m swems.signoff_config"
PENDING_END = "# end of generated rows"
CI_PATH = Path("signoff", "swems.toml")
RELEASE_PATH = Path("signoff", "release.toml")
PENDING_PATH = Path("signoff", "pending")


class _Sized:
    """W/L of a flavour, as the configurations name it."""

    @property
    def geometry(self):
        return f"{self.w:g}/{self.l:g}"

    @property
    def held_out(self):
        w, l = law.HELD_OUT.get(self.flavour, (None, None))
        return w is not None and math.isclose(self.w, w) and math.isclose(self.l, l)


class Geometry(_Sized):
    """One flavour and geometry of the configurations, with its committed card entry, if any."""

    def __init__(self, flavour, w, l, cards, only=None, own_reference=None):
        self.flavour, self.w, self.l = flavour, w, l
        self.own_reference = own_reference
        self.device = Device(flavour, w, l)
        self.key = f"{flavour}_{geometry_key(w, l)}"
        self.deck = f"signoff/decks/{self.key}{'_ci' if only else ''}.sp"
        self.entry = cards[flavour].get(geometry_key(w, l)) if cards[flavour] else None
        self.left_out = dict(self.entry.get("left_out", {})) if self.entry else {}
        self.unmirrored = []
        self.names = list(benches.BENCHES)
        if self.entry:
            if not self.entry.get("benches"):
                raise SwemsError(f"the card entry of {self.device.label} names no benches; fit it again")
            self.names = self.entry["benches"].split(",")
            mirror = self.device.mirror
            # predict and check stop at a bench whose mirror has no entry, and every other figure would go with it
            if mirror and not (cards[mirror.flavour] and geometry_key(mirror.w, mirror.l) in cards[mirror.flavour]):
                self.unmirrored = [name for name in self.names if benches.bench(name).mirror]
                self.names = [name for name in self.names if name not in self.unmirrored]
        self.missed = {item: text for (name, size, item), text in RELEASE_MISSES.items()
                       if name == flavour and size == self.geometry}
        if self.entry:
            self.names = [name for name in self.names if name not in self.missed]
        if only:
            self.names = [name for name in self.names if name in only]
        # An ideal mirror holds each input device at half the tail current, so the OTA's gm, Rout and Av carry no
        # first-order mismatch and only its offset is judged.
        self.unjudged = ([f"ota5_{figure}" for figure in benches.FIGURES]
                         if self.entry and self.device.mirror is None and "ota5" in self.names else [])
        self.pair = "pair" not in self.missed
        self.law = "law" not in self.missed

    def own_split(self):
        """Benches of the two own-check commands; the first holds at least one bench."""
        first = [name for name in self.names if name in OWN_BENCHES] or self.names[:1]
        return first, [name for name in self.names if name not in first]


def read_cards(root=Path(".")):
    """{flavour: {geometry key: bench set}}, or None for a flavour without a committed bench set."""
    return {flavour: (known["geometry"] or None) if known else None for flavour, known in read_whole_cards(root).items()}


def read_whole_cards(root=Path(".")):
    """{flavour: card}, or None for a flavour without a committed card."""
    found = {}
    for flavour in GEOMETRIES:
        path = Path(root, "cards", f"{flavour}.toml")
        found[flavour] = card.read_own(path, flavour, KIT) if path.is_file() else None
    return found


def sizes(flavour):
    """W/L of the flavour's geometries, the law's held-out one last where the cells do not use it."""
    chosen = list(GEOMETRIES[flavour])
    held = law.HELD_OUT.get(flavour)
    if held and not any(math.isclose(w, held[0]) and math.isclose(l, held[1]) for w, l in chosen):
        chosen.append(held)
    return chosen


def geometries(cards):
    return [Geometry(flavour, w, l, cards) for flavour in GEOMETRIES for w, l in sizes(flavour)]


def _table(kind, **values):
    lines = [f"[[{kind}]]"]
    for name, value in values.items():
        if value is None or value == "":
            continue
        if isinstance(value, dict):
            lines.append(f"{name} = {{{', '.join(f'{key} = {item:g}' for key, item in value.items())}}}")
        elif isinstance(value, bool):
            lines.append(f"{name} = {'true' if value else 'false'}")
        elif isinstance(value, (int, float)):
            lines.append(f"{name} = {value:g}")
        else:
            lines.append(f'{name} = "{value}"')
    return lines + [""]


def _swems(step, geometry, card_path, *options):
    return " ".join(["python -m swems --quiet", step, geometry.flavour, geometry.geometry, "--card", card_path, *options])


def _benches(geometry, card_path, with_law):
    key = geometry.key
    lines = _table("bench", name=key, deck=geometry.deck)
    if not geometry.entry:
        return lines
    every = ",".join(geometry.names)
    lines += _table("bench", name=f"{key}_predict",
                    command=_swems("predict", geometry, card_path, "--benches", every, "--samples", str(PREDICT_SAMPLES)),
                    minutes=30)
    first, rest = geometry.own_split()
    no_corners = "it compares the card with the own reference at the fitted corner, which the card names"
    reference = ("--reference", geometry.own_reference) if geometry.own_reference else ()
    lines += _table("bench", name=f"{key}_own",
                    command=_swems("check", geometry, card_path, "--figures", *(() if geometry.pair else ("--no-pair",)),
                                   "--benches", ",".join(first), "--samples", str(CHECK_SAMPLES), *reference),
                    no_corners=no_corners, minutes=30)
    if rest:
        lines += _table("bench", name=f"{key}_own_rest",
                        command=_swems("check", geometry, card_path, "--figures", "--no-pair", "--benches", ",".join(rest),
                                       "--samples", str(CHECK_SAMPLES), *reference),
                        no_corners=no_corners, minutes=30)
    if with_law and geometry.held_out and geometry.law:
        lines += _table("bench", name=f"{key}_law",
                        command=_swems("predict", geometry, card_path, "--law", "--benches", every,
                                       "--samples", str(PREDICT_SAMPLES)),
                        minutes=30)
    return lines


def _rows(geometry, with_law):
    key, lines = geometry.key, []
    # a flavour of another supply runs its rows at that supply, which its card also names
    at = {"vdd": geometry.device.vdd} if not math.isclose(geometry.device.vdd, CORNER_VDD) else None
    first, _ = geometry.own_split()
    for name in geometry.names:
        own = f"{key}_own" if name in first else f"{key}_own_rest"
        for figure in benches.bench(name).figures:
            row, unit = f"{key}.{name}_{figure}", UNITS[figure]
            for statistic, label in (("sigma", "mc_sd"), ("mean", "mc_mean")):
                lines += _table("spec", name=f"{row}.{label}", figure=f"{key}.{name}_{figure}",
                                samples=MONTE_CARLO_SAMPLES, statistic=statistic, stretch=True, unit=unit, at=at)
            if not geometry.entry or f"{name}_{figure}" in geometry.unjudged:
                continue
            for label in ("sd", "mean"):
                lines += _table("spec", name=f"{row}.{label}", figure=f"{key}_predict.{name}_{figure}_{label}",
                                stretch=True, unit=unit, at=at)
            if with_law and geometry.held_out and geometry.law:
                lines += _table("spec", name=f"{row}.law_sd", figure=f"{key}_law.{name}_{figure}_sd", stretch=True,
                                unit=unit, at=at)
            lines += _table("spec", name=f"{row}.own_error", figure=f"{own}.{name}_{figure}_own_error_pct",
                            min=-OWN_PCT, max=OWN_PCT, unit="%",
                            about=f"SD error of {CHECK_SAMPLES} stand-in samples of the card against the fresh own reference",
                            at=at)
    if geometry.entry and geometry.pair:
        lines += _table("spec", name=f"{key}.pair.own_error", figure=f"{key}_own.pair_own_error_pct",
                        min=-OWN_PCT, max=OWN_PCT, unit="%",
                        about="pair sigma of the card, through the pair conversion, against the own reference's delvto pairs",
                        at=at)
    return lines


def _error(row, predicted, measured):
    return f"abs(spec.{row}.{predicted} / spec.{row}.{measured} - 1) * 100"


def _goals(geometry, with_law):
    if not geometry.entry:
        return []
    key, lines, means, worst = geometry.key, [], [], []
    for name in geometry.names:
        for figure in benches.bench(name).figures:
            if f"{name}_{figure}" in geometry.unjudged:
                continue
            row = f"{key}.{name}_{figure}"
            lines += _table("goal", figure=f"{row}.sd_error_pct", value=_error(row, "sd", "mc_sd"), max=GOAL_PCT)
            worst.append(f"{row}.sd_error_pct")
            if with_law and geometry.held_out and geometry.law:
                lines += _table("goal", figure=f"{row}.law_sd_error_pct", value=_error(row, "law_sd", "mc_sd"),
                                max=GOAL_PCT)
            means += _table("goal", figure=f"{row}.mean_error_pct", value=_error(row, "mean", "mc_mean"))
    return (lines + means + ["# worst SD error, against the paper's 5% second stage"]
            + _table("goal", figure=f"{key}.worst_sd_error_pct", value=f"max({', '.join(worst)})"))


def _faults():
    key = CI_KEY
    geometry = f"{CI_SAMPLE[1]:g}/{CI_SAMPLE[2]:g}"
    return (_table("fault", name="seed_reused", patch="tests/faults/seed_reused.patch",
                   fails=f"spec:{key}.cs_open_*.own_error")
            + ["# the same bug, where it sits in the reference: chunks of one seed must be refused"]
            + _table("fault", name="seed_reused_reference", patch="tests/faults/seed_reused.patch",
                     command=f"python -m swems --quiet --build build/fault reference {CI_SAMPLE[0]} {geometry} --samples 200",
                     says="repeat each other")
            + ["# and in the switching reference, whose chunks of one seed must be refused as well"]
            + _table("fault", name="seed_reused_switching", patch="tests/faults/seed_reused.patch",
                     command=f"python -m swems --quiet --build build/fault switch-reference {SWITCHING_CI[0][0]} "
                             f"{SWITCHING_CI[0][1]:g}/{SWITCHING_CI[0][2]:g} --samples 200",
                     says="repeat each other")
            + _table("fault", name="gate_source_dropped", patch="tests/faults/gate_source_dropped.patch",
                     fails=f"spec:{key}.cs_open_gm.own_error")
            + _table("fault", name="pair_difference_sigma", patch="tests/faults/pair_difference_sigma.patch",
                     fails=f"spec:{key}.pair.own_error")
            + ["# the plan's catcher of the pair fault: the OTA draws each matched pair's difference at the pair sigma"]
            + _table("fault", name="pair_difference_sigma_ota", patch="tests/faults/pair_difference_sigma.patch",
                     fails=f"spec:{key}.ota5_offset.own_error")
            + ["# on einvp_1 TE to Z rise the inverting NMOS and the output PMOS push the delay opposite ways"]
            + _table("fault", name="nmos_pmos_signs_swapped", patch="tests/faults/nmos_pmos_signs_swapped.patch",
                     fails=f"spec:{FAULT_PLAYBACK_ROW}"))


class SwitchingGeometry(_Sized):
    """One switching set of the configurations, with its committed card entry or the reason it has none."""

    def __init__(self, flavour, w, l, cards, ci=False):
        self.flavour, self.w, self.l = flavour, w, l
        self.key = f"{flavour}_{geometry_key(w, l)}"
        self.vdd = FLAVOURS[flavour][1]
        self.polarity = FLAVOURS[flavour][0]
        known = cards.get(flavour) or {}
        self.entry = known.get("switching", {}).get(geometry_key(w, l))
        self.miss = known.get("switching_misses", {}).get(geometry_key(w, l))
        self.bench = CI_KEY if ci else f"switching_{self.key}"
        self.deck = CI_DECK if ci else f"signoff/decks/{self.bench}.sp"
        self.prefix = f"{self.key}_"

    @property
    def label(self):
        return f"{self.flavour} W/L = {self.geometry}"

    def group(self):
        """What the signoff deck template takes of this geometry."""
        return {"label": self.label, "prefix": self.prefix, "flavour": self.flavour, "w": f"{self.w:g}",
                "l": f"{self.l:g}", "biases": switching.deck_biases(self.polarity, self.vdd)}


def switching_geometries(cards, chosen=None):
    sizes = chosen or [(flavour, w, l) for flavour, found in switching.geometries(CELL_GEOMETRIES, law.HELD_OUT).items()
                       for w, l in found]
    return [SwitchingGeometry(flavour, w, l, cards, ci=chosen is not None) for flavour, w, l in sizes]


def switching_deck(chosen, title, stepped=False):
    """A signoff deck of the geometries' biases: one kit device a bias, or, stepped, one device a geometry that
    alter steps through every bias, as the own reference does."""
    return benches._environment.get_template("switching_signoff.sp.j2").render(
        title=title, models_line='.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm',
        groups=[geometry.group() for geometry in chosen], stepped=stepped)


def switching_decks(cards):
    """{path: text} of the release's switching decks, one a geometry."""
    found = {}
    for geometry in switching_geometries(cards):
        found[geometry.deck] = switching_deck([geometry], f"swems switching biases {geometry.label}, one copy a bias; "
                                                         "generated by python -m swems.signoff_config")
    return found


def ci_switching_deck(cards):
    """The stepped deck of the CI switching geometries: one kit device a geometry, stepped through every bias."""
    ci = switching_geometries(cards, SWITCHING_CI)
    return switching_deck(ci, "swems switching biases of " + " and ".join(geometry.label for geometry in ci)
                          + ", one copy a geometry stepped through every bias", stepped=True)


def _deck_parts(text, what):
    """(title, models and option lines, netlist lines, control lines) of a generated deck, refused unless it has one
    control block, at its end."""
    lines = text.rstrip("\n").splitlines()
    if (len(lines) < 6 or not lines[0].startswith("* ") or not lines[1].startswith(".lib ")
            or not lines[2].startswith(".option ") or lines.count(".control") != 1 or lines.count(".endc") != 1
            or lines[-2:] != [".endc", ".end"]):
        raise SwemsError(f"{what} is not a generated deck with its title, models, options and one control block at "
                         "its end")
    start = lines.index(".control")
    return lines[0], lines[1:3], lines[3:start], lines[start + 1:-2]


def ci_deck(bench_text, stepped_text):
    """CI's deck: the bench deck with the stepped deck's devices after its own and its control lines after its
    analyses."""
    title, head, netlist, control = _deck_parts(bench_text, "the CI sample's bench deck")
    stepped_title, stepped_head, stepped_netlist, stepped_control = _deck_parts(stepped_text, "the stepped switching deck")
    if stepped_head != head:
        raise SwemsError("the CI sample's bench deck and the stepped switching deck name other models or options: "
                         f"{head} against {stepped_head}")
    title = (f"* swems CI deck: the {title[2:].split(';')[0].removeprefix('swems ')}, then the "
             f"{stepped_title[2:].removeprefix('swems ')}; generated by python -m "
             f"swems.signoff_config from {CI_BENCH_DECK}")
    return "\n".join([title, *head, *netlist, *stepped_netlist, "", ".control", *control, *stepped_control, ".endc",
                      ".end"]) + "\n"


def generated_decks(root=Path(".")):
    """{path: text} of every deck that this module writes: the release's switching decks and CI's deck, which reads
    the committed bench deck of the CI sample."""
    cards = read_whole_cards(root)
    bench = Path(root, CI_BENCH_DECK)
    if not bench.is_file():
        raise SwemsError(f"no bench deck at {bench}; write it with swems deck {CI_SAMPLE[0]} "
                         f"{CI_SAMPLE[1]:g}/{CI_SAMPLE[2]:g} --benches {','.join(CI_SAMPLE_BENCHES)} --out {bench}")
    return switching_decks(cards) | {CI_DECK: ci_deck(bench.read_text(), ci_switching_deck(cards))}


def _switching_predictions(geometry, card_path, with_law):
    if not geometry.entry:
        return []
    command = " ".join(["python -m swems --quiet switch-predict", geometry.flavour, geometry.geometry, "--card",
                        card_path(geometry)])
    lines = _table("bench", name=f"{geometry.key}_switch_predict", command=command, minutes=30)
    if with_law and geometry.held_out:
        lines += _table("bench", name=f"{geometry.key}_switch_law", command=command + " --law", minutes=30)
    return lines


def _switching_rows(geometry, with_law):
    lines, goals, means, worst = [], [], [], []
    law_rows = with_law and geometry.held_out and geometry.entry
    for bias in switching.BIASES:
        row = f"switching.{geometry.key}.{bias.name}"
        figure = f"{geometry.bench}.{geometry.prefix}id_{bias.name}"
        about = f"drain current of {geometry.label} at {bias.text(geometry.vdd)}"
        for statistic, label in (("sigma", "mc_sd"), ("mean", "mc_mean")):
            lines += _table("spec", name=f"{row}.{label}", figure=figure, samples=MONTE_CARLO_SAMPLES,
                            statistic=statistic, stretch=True, unit="A", about=about)
        if not geometry.entry:
            continue
        for label in ("sd", "mean"):
            lines += _table("spec", name=f"{row}.{label}", figure=f"{geometry.key}_switch_predict.id_{bias.name}_{label}",
                            stretch=True, unit="A")
        goals += _table("goal", figure=f"{row}.sd_error_pct", value=_error(row, "sd", "mc_sd"), max=GOAL_PCT)
        worst.append(f"{row}.sd_error_pct")
        if law_rows:
            lines += _table("spec", name=f"{row}.law_sd", figure=f"{geometry.key}_switch_law.id_{bias.name}_sd",
                            stretch=True, unit="A")
            goals += _table("goal", figure=f"{row}.law_sd_error_pct", value=_error(row, "law_sd", "mc_sd"), max=GOAL_PCT)
        means += _table("goal", figure=f"{row}.mean_error_pct", value=_error(row, "mean", "mc_mean"))
    if worst:
        goals += means + [f"# worst SD error of the switching set of {geometry.label}"] + _table(
            "goal", figure=f"switching.{geometry.key}.worst_sd_error_pct", value=f"max({', '.join(worst)})")
    return lines + goals


def _switching_configuration(chosen, card_path, with_law, written=()):
    """Benches, rows and goals of the switching sets; a deck in written has its bench already."""
    lines, decks = [], set(written)
    for geometry in chosen:
        if geometry.deck not in decks:
            decks.add(geometry.deck)
            lines += _table("bench", name=geometry.bench, deck=geometry.deck)
        lines += _switching_predictions(geometry, card_path, with_law) + _switching_rows(geometry, with_law)
    return lines


def cell_deck_path(name, ci):
    return f"signoff/decks/cell_{name}{'_ci' if ci else ''}.sp"


def _arc_misses(cell, arc):
    """{figure: measured error} of the arc's validated sigmas that the release found outside their goal."""
    from swems.cell import validation

    names = {figure for figure, _, _, _ in validation.figures(cell, [arc])}
    return {figure: text for (name, figure), text in CELL_MISSES.items() if name == cell.name and figure in names}


def served_arcs(cell):
    """The arcs of a cell whose sigma tables passed the release run, which a Liberty writes."""
    return [arc for arc in cell.arcs if not _arc_misses(cell, arc)]


def _cell_arcs(cell, ci):
    return [cell.arc(name) for name in CI_CELL_ARCS[cell.name]] if ci else list(cell.arcs)


def cell_decks(root=Path("."), build="build"):
    """{path: text} of every cell's validation deck, the release's and CI's, with the window of the cell's own nominal
    runs."""
    from swems.cell import description, propagate, validation
    from swems.spice.runner import Runner

    runner = Runner(Path(root, build), progress=False)
    decks = {}
    for name in CELLS:
        cell = description.load(description.cell_path(name, Path(root, "cells")))
        setup = propagate.setup(cell, Path(root, "cards"))
        window = propagate.window(runner, setup, cell.arcs)
        for ci in (False, True):
            decks[cell_deck_path(name, ci)] = validation.deck(cell, setup.netlist, _cell_arcs(cell, ci), window,
                                                              setup.vdd, "generated by python -m swems.signoff_config")
    return decks


def _cell_configuration(root, ci):
    """Benches, rows and goals of the cells' validation: signoff's 200-sample Monte Carlo of each point against the
    sigma that swems cell-sigma interpolates from the tables that this run built."""
    from swems.cell import description, playback, validation

    lines = []
    for name in CELLS:
        cell = description.load(description.cell_path(name, Path(root, "cells")))
        short = name.split("__")[-1]
        arcs = _cell_arcs(cell, ci)
        lines += _table("bench", name=short, deck=cell_deck_path(name, ci))
        names = ",".join(arc.name for arc in arcs)
        lines += _table("bench", name=f"{short}_sigma",
                        command=f"python -m swems --quiet cell-sigma {name} --arcs {names}", minutes=10)
        # the playback's own Monte Carlo reads each draw from instance names that signoff's runs renumber
        lines += _table("bench", name=f"{short}_playback",
                        command=f"python -m swems --quiet cell-playback {name} --arcs {names} --cards "
                                f"{CI_CELL_CARDS if ci else 'cards'}",
                        no_corners="it runs its own Monte Carlo of the kit's tt mismatch section at the corner of the "
                                   "switching sets, which the cards name", minutes=20)
        for arc in arcs:
            for table in playback.DELAYS:
                lines += _table("spec", name=f"{short}_playback.{arc.name.lower()}_{table}_slope",
                                figure=f"{short}_playback.{arc.name.lower()}_{table}_slope", min=playback.LIMITS[0],
                                max=playback.LIMITS[1],
                                about=f"regression slope of the kit's Monte Carlo {table} on the signed linear "
                                      f"prediction, {arc.name} at the grid point")
        goals = []
        for figure, table, arc, number in validation.figures(cell, arcs):
            row = f"{short}.{figure}"
            slew, load = cell.points[number]
            about = f"{arc.name} {table} at {slew:g} ns and {load:g} pF"
            lines += _table("spec", name=f"{row}.mc_sd", figure=f"{short}.{figure}", samples=validation.SAMPLES,
                            statistic="sigma", stretch=True, unit="s", about=about)
            lines += _table("spec", name=f"{row}.mc_mean", figure=f"{short}.{figure}", samples=validation.SAMPLES,
                            statistic="mean", stretch=True, unit="s")
            lines += _table("spec", name=f"{row}.nominal", figure=f"{short}.{figure}", stretch=True, unit="s")
            lines += _table("spec", name=f"{row}.sd", figure=f"{short}_sigma.{figure}_sd", stretch=True, unit="s")
            lines += _table("spec", name=f"{row}.table_nominal", figure=f"{short}_sigma.{figure}_nominal",
                            stretch=True, unit="s")
            error = f"abs(spec.{row}.sd - spec.{row}.mc_sd)"
            bound = f"max({CELL_GOAL_PCT / 100:g} * spec.{row}.mc_sd, {CELL_GOAL_PS * 1e-12:g})"
            goals += _table("goal", figure=f"{row}.sd_error_pct", value=f"(spec.{row}.sd / spec.{row}.mc_sd - 1) * 100")
            # a figure that the release found outside its goal is reported until it passes
            if (name, figure) in CELL_MISSES:
                goals += _table("goal", figure=f"{row}.sd_error_of_bound", value=f"{error} / {bound}")
            else:
                goals += _table("goal", figure=f"{row}.sd_error_of_bound", value=f"{error} / {bound}", max=1)
        lines += goals
    return lines


def _head():
    return ([HEADER, 'include = "signoff/swems.limits.toml"', ""] + _table("corner", name="tt", process="tt", vdd=CORNER_VDD,
                                                                            temp=25)
            + ["[models]", 'no_liberty = "no Liberty yet: spec rows judge the device benches and the cells\' sigma tables, and the Liberty comes in a later step"',
               ""])


def _configuration(chosen, card_path, with_law):
    lines = _head()
    for geometry in chosen:
        lines += _benches(geometry, card_path(geometry), with_law) + _rows(geometry, with_law) + _goals(geometry, with_law)
    return lines


def render(root=Path(".")):
    """signoff/swems.toml: the CI sample, judged on the card that CI fits into build/cards, and a few benches of a later
    flavour, judged on its committed card."""
    whole = read_whole_cards(root)
    cards = read_cards(root)
    chosen = [Geometry(*CI_SAMPLE, cards, only=CI_SAMPLE_BENCHES),
              Geometry(*CI_SECOND, cards, only=CI_SECOND_BENCHES, own_reference=CI_SECOND_REFERENCE)]
    chosen[0].deck = CI_DECK
    if not chosen[1].entry:
        raise SwemsError(f"the second CI geometry {chosen[1].device.label} has no committed card entry")

    def card_path(geometry):
        return f"build/cards/{geometry.flavour}.toml" if geometry is chosen[0] else f"cards/{geometry.flavour}.toml"

    lines = _configuration(chosen, card_path, with_law=False)
    ci = switching_geometries(whole, SWITCHING_CI)
    missing = [geometry.label for geometry in ci if not geometry.entry]
    if missing:
        raise SwemsError(f"the CI switching geometries {', '.join(missing)} have no committed switching set")
    def switching_card(geometry):
        refit = (geometry.flavour, geometry.w, geometry.l) == SWITCHING_CI_REFIT
        return f"build/cards/{geometry.flavour}.toml" if refit else f"cards/{geometry.flavour}.toml"

    lines += _switching_configuration(ci, switching_card, with_law=False, written={CI_DECK})
    lines += _cell_configuration(root, ci=True)
    refitted = dict.fromkeys([CI_SAMPLE[0], SWITCHING_CI_REFIT[0]])
    for flavour in refitted:
        lines += _table("rebuilt", committed=f"cards/{flavour}.toml", built=f"build/cards/{flavour}.toml")
    return "\n".join(lines + _faults())


def render_release(root=Path(".")):
    """signoff/release.toml: every geometry of both cards, judged on the committed cards."""
    lines = _configuration(geometries(read_cards(root)), lambda geometry: f"cards/{geometry.flavour}.toml",
                           with_law=True)
    lines += _switching_configuration(switching_geometries(read_whole_cards(root)),
                                      lambda geometry: f"cards/{geometry.flavour}.toml", with_law=True)
    lines += _cell_configuration(root, ci=False)
    return "\n".join(lines + _faults())


def pending_rows(root=Path(".")):
    """(key, reason) of each bench that a card entry leaves out and each geometry without an entry."""
    rows = []
    for geometry in geometries(read_cards(root)):
        where = f"fit:{geometry.flavour}:{geometry_key(geometry.w, geometry.l)}"
        if not geometry.entry:
            rows.append((where, FIT_ERRORS.get((geometry.flavour, geometry.geometry), "not fitted yet")))
            continue
        rows += [(f"{where}:{name}", f"left out of the card: {text}") for name, text in geometry.left_out.items()]
        rows += [(f"{where}:{name}", f"its mirror {geometry.device.mirror.label} has no card entry yet, so it is not predicted")
                 for name in geometry.unmirrored]
        rows += [(f"{where}:{item}", f"left out after the release run: {text}") for item, text in geometry.missed.items()]
        if geometry.unjudged:
            rows.append((f"{where}:ota5_gain", f"{', '.join(geometry.unjudged)} are not judged: the ideal mirror holds "
                                               "each input device at half the tail current, so they carry no "
                                               "first-order mismatch; only the offset is (review N1)"))
    for geometry in switching_geometries(read_whole_cards(root)):
        if not geometry.entry:
            rows.append((f"switch:{geometry.flavour}:{geometry_key(geometry.w, geometry.l)}",
                         geometry.miss or "switching set not fitted yet, so cells that use it are refused"))
    rows += cell_rows(root)
    return rows


def cell_rows(root=Path(".")):
    """(key, reason) of each arc that a Liberty leaves out, with its figures outside their goal."""
    from swems.cell import description

    known = {name for name, _ in CELL_MISSES}
    unknown = known - set(CELLS)
    if unknown:
        raise SwemsError(f"CELL_MISSES names {', '.join(sorted(unknown))}, which is not among the cells")
    rows, placed = [], set()
    for name in CELLS:
        cell = description.load(description.cell_path(name, Path(root, "cells")))
        for arc in cell.arcs:
            found = _arc_misses(cell, arc)
            placed |= {(name, figure) for figure in found}
            if found:
                rows.append((f"cell:{name.split('__')[-1]}:{arc.name}",
                             "left out of a Liberty's tables after the release run: " + "; ".join(
                                 f"{figure} {text}" for figure, text in sorted(found.items()))))
    if set(CELL_MISSES) - placed:
        raise SwemsError(f"CELL_MISSES names figures that no arc validates: "
                         f"{', '.join(figure for _, figure in sorted(set(CELL_MISSES) - placed))}")
    return rows


def render_pending(text, rows):
    """The pending list with its generated block replaced, or added at the end."""
    block = [PENDING_START] + [f"{key:<33} {reason}" for key, reason in rows] + [PENDING_END]
    lines = text.splitlines()
    if PENDING_START in lines:
        start = lines.index(PENDING_START)
        if PENDING_END not in lines[start:]:
            raise SwemsError(f"{PENDING_PATH} has the line {PENDING_START!r} and no {PENDING_END!r} after it")
        end = lines.index(PENDING_END, start)
        lines[start:end + 1] = block
    else:
        lines += [""] * bool(lines and lines[-1].strip()) + block
    return "\n".join(lines) + "\n"


def reference_commands(root=Path("."), build="build"):
    """swems reference command of each card entry whose own reference is not under build, for the release's own
    checks."""
    from swems.mismatch import reference

    commands = []
    for geometry in geometries(read_cards(root)):
        if not geometry.entry:
            continue
        seed, samples = int(geometry.entry["reference_seed"]), int(geometry.entry["samples"])
        path = Path(build, "reference", reference.file_name(geometry.flavour, geometry_key(geometry.w, geometry.l), seed,
                                                             samples))
        if not path.is_file():
            commands.append(["reference", geometry.flavour, geometry.geometry, "--seed", str(seed), "--samples",
                             str(samples)])
    return commands


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv == ["--references"]:
        from swems import cli

        for command in reference_commands():
            print(f"swems {' '.join(command)}", flush=True)
            if cli.main(["--quiet", *command]):
                return 1
        return 0
    if argv:
        print("usage: python -m swems.signoff_config [--references]", file=sys.stderr)
        return 2
    for path, text in {**generated_decks(), **cell_decks()}.items():
        Path(path).write_text(text)
    CI_PATH.write_text(render())
    RELEASE_PATH.write_text(render_release())
    PENDING_PATH.write_text(render_pending(PENDING_PATH.read_text(), pending_rows()))
    print(f"wrote the switching decks, {CI_DECK}, {CI_PATH}, {RELEASE_PATH} and the card rows of {PENDING_PATH}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
