"""Parameter cards: the fitted sigmas of one flavour, a table a geometry."""

import math
import tomllib
from pathlib import Path

from swems import SwemsError, files
from swems.mismatch.standin import Sources

REQUIRED = ("w", "l", "vgs", "sigma_l_nm", "sigma_vgs_mv", "sigma_id", "samples", "reference_seed", "draw_seed", "draws",
            "run", "ngspice")


class CardError(SwemsError):
    pass


def pair_sigma(single, w, l):
    """A_vt in mV um of two matched devices, from one device's sigma in mV: sigma(dV) = A_vt / sqrt(W L)."""
    return single * math.sqrt(2.0) * math.sqrt(w * l)


def single_sigma(a_vt, w, l):
    """One device's sigma in mV from the pair coefficient A_vt in mV um."""
    return a_vt / math.sqrt(2.0) / math.sqrt(w * l)


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CardError(f"can't write {value!r} into a card")
        text = f"{value:.4g}"
        return text if any(mark in text for mark in ".e") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise CardError(f"can't write {value!r} into a card")


def render(flavour, kit, entries):
    """TOML text of a card; entries maps a geometry key to its flat values and error tables."""
    lines = [f"# Parameter card of {flavour}, written by swems fit. Sigmas in nm, mV and a share of drain current.",
             f'flavour = "{flavour}"', f'kit = "{kit}"', ""]
    for key in sorted(entries):
        entry = entries[key]
        lines.append(f"[geometry.{key}]")
        lines += [f"{name} = {_value(value)}" for name, value in entry.items() if not isinstance(value, dict)]
        for name, table in entry.items():
            if isinstance(table, dict):
                lines += ["", f"[geometry.{key}.{name}]"] + [f"{field} = {_value(value)}" for field, value in table.items()]
        lines.append("")
    return "\n".join(lines)


def entry_of(result, run):
    """Flat card values of one accepted fit."""
    device, two = result.device, result.stage_two
    if result.misses:
        raise CardError(f"{device.label} missed, so it gets no card entry: {result.misses[0]}")
    sources = two.sources
    entry = {
        "w": float(device.w), "l": float(device.l), "vdd": float(device.vdd), "temp": float(device.temp), "vgs": result.vgs,
        "sigma_l_nm": sources.sigma_l, "sigma_vgs_mv": sources.sigma_vgs, "sigma_id": sources.sigma_id,
        "sigma_vth_kit_mv": device.sigma_vth * 1e3, "a_vt_mv_um": pair_sigma(sources.sigma_vgs, device.w, device.l),
        "samples": result.samples, "reference_seed": result.reference_seed, "draw_seed": result.draw_seed,
        "draws": "paired" if result.paired else "fresh", "evaluations": result.evaluations,
        "sigma_id_used": result.used_sigma_id, "sigma_id_reason": result.drain_reason or "two sources held every bench",
        "stage_one_note": result.stage_one.note or "reached 10% on Av", "stage_two_note": result.stage_two.note or "converged",
        "run": run, "ngspice": result.ngspice,
    }
    if result.paired:
        # the paired gate draw is minus (delvto less this), read in the nominal section
        entry["nominal_delvto_mv"] = result.nominal_delvto_mv
    entry["stage_one_pct"] = {f"cs_{load}_{figure}": round(100 * error, 2) for (load, figure), error in result.checked["one"].items()}
    entry["stage_two_pct"] = {f"cs_{load}_{figure}": round(100 * error, 2) for (load, figure), error in result.checked["two"].items()}
    return entry


def write(path, flavour, kit, key, entry):
    """Adds or replaces one geometry and keeps the others."""
    path = Path(path)
    with files.locked(path):
        entries = {}
        if path.is_file():
            entries = read_own(path, flavour, kit)["geometry"]
        entries[key] = entry
        files.write_atomic(path, render(flavour, kit, entries))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"no parameter card at {path}")
    try:
        card = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CardError(f"{path} is not a readable card: {error}") from None
    for name in ("flavour", "kit", "geometry"):
        if name not in card:
            raise CardError(f"{path} lacks the key {name}")
    if not isinstance(card["geometry"], dict) or not all(isinstance(entry, dict) for entry in card["geometry"].values()):
        raise CardError(f"{path}: geometry is not a table of geometry tables")
    for key, entry in card["geometry"].items():
        missing = [name for name in REQUIRED if name not in entry]
        if missing:
            raise CardError(f"{path}: geometry {key} lacks {', '.join(missing)}")
    return card


def read_own(path, flavour, kit):
    """The card at path, refused when it belongs to another flavour or kit."""
    card = read(path)
    if card["flavour"] != flavour or card["kit"] != kit:
        raise CardError(f"{path} is the card of {card['flavour']} on {card['kit']}, not {flavour} on {kit}")
    return card


def sources_of(entry):
    return Sources(sigma_l=entry["sigma_l_nm"], sigma_vgs=entry["sigma_vgs_mv"], sigma_id=entry["sigma_id"])


def geometry(card, w, l):
    for key, entry in card["geometry"].items():
        if math.isclose(entry["w"], w) and math.isclose(entry["l"], l):
            return key, entry
    fitted = ", ".join(f"{entry['w']:g}/{entry['l']:g}" for entry in card["geometry"].values()) or "none"
    raise CardError(f"the card of {card['flavour']} has no fit at W/L = {w:g}/{l:g}; fitted: {fitted}")


