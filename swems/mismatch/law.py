"""Scaling law of a card's sigmas over width, one law a length bin of the kit.

sigma_vgs(W, L) = k_vgs * sigma_kit(W, L), with sigma_kit the flavour's own threshold sigma from its delvto
expression, and sigma_l(W, L) = A_l / sqrt(W). Both factors are least-squares fits on the bin's fitted entries.
"""

import functools
import math

from swems import SwemsError
from swems.kit import library, threshold

# Held out of the law's fit and predicted by it, so that the law has a measured error. The width of nfet_01v8 sits
# in the middle of its widest gap, because 0.64 lies next to the fitted 0.65 and would only measure that entry again.
HELD_OUT = {"nfet_01v8": (0.84, 0.15), "pfet_01v8_hvt": (0.64, 0.15)}
MIN_WIDTHS = 3
SIGMA_ID_NOTE = "mean of the law widths' fitted sigma_id; sigma_id has no scaling law"

# The card keeps four digits, so a law refitted from the card's own entries agrees with its table to this share.
AGREE = 2e-3
EDGE = 1e-9


class LawError(SwemsError):
    pass


def length_key(lmin):
    return f"l{lmin:g}".replace(".", "p")


@functools.cache
def _library(kit):
    path = library.library_path(kit)
    return path, library.mismatch_pair(path)


@functools.cache
def sigma_kit(flavour, w, l, kit="sky130A"):
    """The kit's threshold sigma in mV at W/L, from the flavour's delvto expression with mismatch on."""
    path, (mismatch, _) = _library(kit)
    return threshold.sigma_vth(path, mismatch, flavour, w, l) * 1e3


@functools.cache
def length_bins(flavour, kit="sky130A"):
    """Length ranges [lmin, lmax) in um of the flavour's bins, shortest first."""
    _, (_, nominal) = _library(kit)
    return sorted({(edges.lmin, edges.lmax) for edges in library.flavour_bins(nominal, flavour)})


def length_bin(flavour, l, kit="sky130A"):
    for lmin, lmax in length_bins(flavour, kit):
        if lmin * (1 - library.EDGE) <= l < lmax * (1 - library.EDGE):
            return lmin, lmax
    raise LawError(f"no length bin of {flavour} in {kit} holds L = {l:g}")


def _is_held_out(flavour, entry):
    w, l = HELD_OUT.get(flavour, (None, None))
    return w is not None and math.isclose(entry["w"], w) and math.isclose(entry["l"], l)


def groups(card):
    """The card's fitted entries by length bin, {(lmin, lmax): [entry, ...]}."""
    found = {}
    for key in sorted(card["geometry"]):
        entry = card["geometry"][key]
        found.setdefault(length_bin(card["flavour"], entry["l"], card["kit"]), []).append(entry)
    return found


def split(flavour, entries):
    """(held-out entry or None, entries of the law's fit)."""
    held = [entry for entry in entries if _is_held_out(flavour, entry)]
    return (held[0] if held else None), [entry for entry in entries if not _is_held_out(flavour, entry)]


def widths_of(entries):
    return sorted({round(entry["w"], 9) for entry in entries})


def _widths_text(widths):
    return ",".join(f"{w:g}" for w in widths)


def couplings(table):
    """(widths, drain couplings) of a law table; a table without couplings gives none."""
    if "id_per_vgs" not in table:
        return [], []
    return [float(word) for word in table["widths"].split(",")], [float(word) for word in table["id_per_vgs"].split(",")]


def sources(table, flavour, w, l, kit="sky130A"):
    """sigma_l_nm, sigma_vgs_mv, sigma_id and id_per_vgs of one law table at W/L, without a range check."""
    # The drain coupling follows the bias, which differs per width, and has no law of its own, so it is
    # interpolated in W between the law's widths.
    widths, values = couplings(table)
    return {"sigma_l_nm": table["a_l_nm_um"] / math.sqrt(w),
            "sigma_vgs_mv": table["k_vgs"] * sigma_kit(flavour, w, l, kit), "sigma_id": table["sigma_id"],
            "id_per_vgs": _interpolate(w, widths, values)}


def _interpolate(w, widths, values):
    if not widths:
        return 0.0
    if w <= widths[0]:
        return values[0]
    for (low, high), (left, right) in zip(zip(widths, widths[1:]), zip(values, values[1:])):
        if w <= high:
            return left + (right - left) * (w - low) / (high - low)
    return values[-1]


def fit_bin(flavour, kit, lmin, lmax, entries):
    """Law table of one length bin; entries may hold the held-out one, which stays out of the fit."""
    held, used = split(flavour, entries)
    kit_sigmas = [sigma_kit(flavour, entry["w"], entry["l"], kit) for entry in used]
    k_vgs = (sum(entry["sigma_vgs_mv"] * sigma for entry, sigma in zip(used, kit_sigmas))
             / sum(sigma * sigma for sigma in kit_sigmas))
    a_l = sum(entry["sigma_l_nm"] / math.sqrt(entry["w"]) for entry in used) / sum(1 / entry["w"] for entry in used)
    table = {"k_vgs": k_vgs, "a_l_nm_um": a_l, "sigma_id": sum(entry["sigma_id"] for entry in used) / len(used),
             "sigma_id_note": SIGMA_ID_NOTE, "widths": _widths_text(widths_of(used)), "lmin_um": lmin, "lmax_um": lmax}
    by_width = {round(entry["w"], 9): entry.get("id_per_vgs", 0.0) for entry in used}
    if any(by_width.values()):
        table["id_per_vgs"] = ",".join(f"{by_width[width]:.6g}" for width in widths_of(used))
    if held is not None:
        predicted = sources(table, flavour, held["w"], held["l"], kit)
        table |= {"held_out_w": held["w"], "held_out_sigma_vgs_mv": predicted["sigma_vgs_mv"],
                  "held_out_fit_sigma_vgs_mv": held["sigma_vgs_mv"]}
    return table


def fit(card):
    """Law tables of the card's length bins that have MIN_WIDTHS fitted widths besides the held-out one."""
    flavour, kit = card["flavour"], card["kit"]
    laws = {}
    if flavour not in HELD_OUT:
        return laws
    for (lmin, lmax), entries in groups(card).items():
        if len(widths_of(split(flavour, entries)[1])) >= MIN_WIDTHS:
            laws[length_key(lmin)] = fit_bin(flavour, kit, lmin, lmax, entries)
    return laws


def short_bins(card):
    """Length bins of the card without a law, {(lmin, lmax): widths of the law's fit}."""
    found = {}
    for edges, entries in groups(card).items():
        widths = widths_of(split(card["flavour"], entries)[1])
        if len(widths) < MIN_WIDTHS:
            found[edges] = widths
    return found


def reasons(card):
    """{length key: why the bin has no law}, so that the card says it and refuses new geometries there."""
    found = {}
    if card["flavour"] not in HELD_OUT:
        for lmin, lmax in groups(card):
            found[length_key(lmin)] = (f"L {lmin:g} to {lmax:g} um: the flavour has no held-out width, so a law's error "
                                       "could not be measured, and a geometry that is not fitted is refused")
        return found
    for (lmin, lmax), widths in short_bins(card).items():
        count = f"{len(widths)} fitted width" + "s" * (len(widths) != 1)
        found[length_key(lmin)] = (f"L {lmin:g} to {lmax:g} um has {count} besides a held-out one "
                                   f"({_widths_text(widths) or 'none'}), and a law needs {MIN_WIDTHS}, so a geometry "
                                   "that is not fitted is refused")
    return found


def held_out(card):
    """Per law key, the held-out entry's sigmas from the law against its own fitted ones, as (predicted, fitted)."""
    flavour, kit = card["flavour"], card["kit"]
    found = {}
    for key, table in fit(card).items():
        held = split(flavour, groups(card)[(table["lmin_um"], table["lmax_um"])])[0]
        if held is not None:
            fitted = {name: held.get(name, 0.0) for name in ("sigma_l_nm", "sigma_vgs_mv", "sigma_id", "id_per_vgs")}
            found[key] = sources(table, flavour, held["w"], held["l"], kit), fitted
    return found


def _agrees(stored, fresh):
    if stored.get("widths") != fresh["widths"] or ("held_out_w" in stored) != ("held_out_w" in fresh):
        return False
    names = ("k_vgs", "a_l_nm_um", "sigma_id", "lmin_um", "lmax_um")
    same = all(math.isclose(stored[name], fresh[name], rel_tol=AGREE, abs_tol=1e-9) for name in names)
    return same and all(math.isclose(old, new, rel_tol=AGREE, abs_tol=1e-9)
                        for old, new in zip(couplings(stored)[1], couplings(fresh)[1]))


def predict(card, w, l):
    """Entry-like sigmas of W/L from the card's law table, refused outside the law's fitted range."""
    flavour, kit = card["flavour"], card["kit"]
    label = f"{flavour} W/L = {w:g}/{l:g}"
    if flavour not in HELD_OUT:
        raise LawError(f"{label}: {flavour} has no scaling law, because no held-out width measures a law's error; "
                       "only its fitted geometries are served")
    lengths = sorted({entry["l"] for entry in card["geometry"].values()})
    if not any(math.isclose(l, length) for length in lengths):
        fitted = ", ".join(f"{length:g}" for length in lengths) or "none"
        raise LawError(f"{label}: the card has no entries of L = {l:g}, and the law serves only fitted lengths "
                       f"(fitted: {fitted})")

    lmin, lmax = length_bin(flavour, l, kit)
    entries = groups(card)[(lmin, lmax)]
    widths = widths_of(split(flavour, entries)[1])
    if len(widths) < MIN_WIDTHS:
        count = f"{len(widths)} fitted width" + "s" * (len(widths) != 1)
        raise LawError(f"{label} has no law: its length bin {lmin:g} to {lmax:g} um has {count} besides the held-out "
                       f"one ({_widths_text(widths) or 'none'}), and a law needs {MIN_WIDTHS}")

    key = length_key(lmin)
    table = card.get("law", {}).get(key)
    if table is None:
        raise LawError(f"{label}: the card has no law table {key}; run swems law {flavour}")
    if not _agrees(table, fit_bin(flavour, kit, lmin, lmax, entries)):
        raise LawError(f"{label}: the card's law table {key} does not match its fitted entries; "
                       f"run swems law {flavour}")

    if not widths[0] * (1 - EDGE) <= w <= widths[-1] * (1 + EDGE):
        raise LawError(f"{label} is outside the law's fitted range, W {widths[0]:g} to {widths[-1]:g} um at "
                       f"L = {l:g} ({_widths_text(widths)})")
    entry = {"w": float(w), "l": float(l), **sources(table, flavour, w, l, kit), "law": True}
    used = split(flavour, entries)[1]
    if all(item.get("benches") for item in used):
        # the law's entry serves a bench only when every entry of its fit serves it
        served = [item["benches"].split(",") for item in used]
        entry["benches"] = ",".join(name for name in served[0] if all(name in names for names in served))
    return entry
