"""Parameter cards: the fitted sigmas of one flavour, a table a geometry."""

import math
import tomllib
from pathlib import Path

from swems import SwemsError, files
from swems.mismatch import law, switching
from swems.mismatch.device import geometry_key

REQUIRED = ("w", "l", "vgs", "sigma_l_nm", "sigma_vgs_mv", "sigma_id", "samples", "reference_seed", "draw_seed", "draws",
            "run", "ngspice")
LAW_REQUIRED = ("k_vgs", "a_l_nm_um", "sigma_id", "widths", "lmin_um", "lmax_um")
LAW_HELD_OUT = ("held_out_w", "held_out_sigma_vgs_mv", "held_out_fit_sigma_vgs_mv")
SWITCHING_REQUIRED = ("w", "l", "vdd", "temp", "sigma_vgs_mv", "sigma_from", "draw", "nominal_draw_mv", "form",
                      "fit_biases", "judged_biases", "accept_pct", "samples", "reference_seed", "run", "ngspice")
SWITCHING_TABLES = ("share", "errors_pct", "gate_only_pct", "kit_sd_pct")
# the bench set's errors at the switching biases, where the geometry has a bench entry, and the op vth shift of one
# sigma of each kit draw, where the draw is that vth
SWITCHING_OPTIONAL = ("bench_set_pct", "draw_steps_mv")


class CardError(SwemsError):
    pass


def pair_sigma(single, w, l):
    """A_vt in mV um of two matched devices, from one device's sigma in mV: sigma(dV) = A_vt / sqrt(W L)."""
    return single * math.sqrt(2.0) * math.sqrt(w * l)


def single_sigma(a_vt, w, l):
    """One device's sigma in mV from the pair coefficient A_vt in mV um."""
    return a_vt / math.sqrt(2.0) / math.sqrt(w * l)


def _value(value, digits=4):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CardError(f"can't write {value!r} into a card")
        text = f"{value:.{digits}g}"
        return text if any(mark in text for mark in ".e") else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    raise CardError(f"can't write {value!r} into a card")


def render(flavour, kit, entries, laws=None, no_law=None, switching_tables=None, switching_misses=None):
    """TOML text of a card; entries maps a geometry key to the bench set's flat values and error tables, laws a
    length key to its law table, no_law a length key to the reason it has none, switching_tables a geometry key to
    its switching set and switching_misses a geometry key to the reason it has none."""
    writers = ["swems fit"] * bool(entries) + ["swems law"] * bool(laws) + ["swems switch-fit"] * bool(
        switching_tables or switching_misses)
    lines = [f"# Parameter card of {flavour}, written by {' and '.join(writers)}. Sigmas in nm, mV and a share of drain "
             "current."]
    if switching_tables or switching_misses:
        lines.append("# [geometry] tables hold the bench sets, [switching] tables the switching sets.")
    lines += [f'flavour = "{flavour}"', f'kit = "{kit}"', ""]
    for key in sorted(entries):
        lines += _entry_lines(f"geometry.{key}", entries[key])
    lines += render_laws(laws or {})
    if no_law:
        lines += ["[no_law]"] + [f"{key} = {_value(text)}" for key, text in sorted(no_law.items())] + [""]
    for key in sorted(switching_tables or {}):
        lines += _entry_lines(f"switching.{key}", switching_tables[key], {"share": switching.DIGITS})
    if switching_misses:
        lines += (["[switching_misses]"] + [f"{key} = {_value(text)}" for key, text in sorted(switching_misses.items())]
                  + [""])
    return "\n".join(lines)


def _entry_lines(head, entry, digits=None):
    lines = [f"[{head}]"]
    lines += [f"{name} = {_value(value)}" for name, value in entry.items() if not isinstance(value, dict)]
    for name, table in entry.items():
        if isinstance(table, dict):
            places = (digits or {}).get(name, 4)
            lines += ["", f"[{head}.{name}]"] + [f"{field} = {_value(value, places)}" for field, value in table.items()]
    return lines + [""]


def render_laws(laws):
    """TOML lines of the law tables, shortest length first."""
    lines = []
    for key in sorted(laws, key=lambda name: laws[name]["lmin_um"]):
        lines.append(f"[law.{key}]")
        lines += [f"{name} = {_value(value)}" for name, value in laws[key].items()]
        lines.append("")
    return lines


def entry_of(result, run):
    """Flat card values of one accepted fit."""
    device, two = result.device, result.stage_two
    if not result.fitted:
        raise CardError(f"{device.label} kept no fit bench, so it gets no card entry")
    if result.failed:
        raise CardError(f"{device.label} missed on a bench that it kept, so it gets no card entry: {result.misses[0]}")
    sources = two.sources
    entry = {
        "w": float(device.w), "l": float(device.l), "vdd": float(device.vdd), "temp": float(device.temp), "vgs": result.vgs,
        "sigma_l_nm": sources.sigma_l, "sigma_vgs_mv": sources.sigma_vgs, "sigma_id": sources.sigma_id,
        "id_per_vgs": sources.coupling,
        "sigma_vth_kit_mv": device.sigma_vth * 1e3, "a_vt_mv_um": pair_sigma(sources.sigma_vgs, device.w, device.l),
        "samples": result.samples, "reference_seed": result.reference_seed, "draw_seed": result.draw_seed,
        "draws": "paired" if result.paired else "fresh", "evaluations": result.evaluations,
        "sigma_id_used": result.used_sigma_id, "sigma_id_reason": result.drain_reason or "two sources held every bench kept",
        "stage_one_note": result.stage_one.note or "reached 10% on Av", "stage_two_note": result.stage_two.note or "converged",
        "run": run, "ngspice": result.ngspice,
    }
    if result.kit_varies:
        entry["kit_varies"] = ",".join(result.kit_varies)
    if result.paired and result.draw_sigma_mv is not None:
        # the paired gate draw is minus (op vth less the nominal device's), over this SD
        entry["draw"] = "vth"
        entry["draw_sigma_mv"] = result.draw_sigma_mv
    elif result.paired:
        # the paired gate draw is minus (delvto less this), read in the nominal section
        entry["draw"] = "delvto"
        entry["nominal_delvto_mv"] = result.nominal_delvto_mv
    entry["accept_pct"] = round(100 * result.accept, 2)
    left_out = result.left_out
    entry["fit_benches"] = ",".join(result.fitted)
    # the OTA needs its mirror's entry, so the own check and signoff judge it, not the fit
    names = [*dict.fromkeys(key[0] for key in result.checked["two"]), "ota5"]
    entry["benches"] = ",".join(name for name in names if name not in left_out)
    entry["left_out"] = {name: f"{name}_{figure} {100 * error:+.2f}%" for name, (figure, error) in left_out.items()}
    entry["stage_one_pct"] = {f"{name}_{figure}": round(100 * error, 2) for (name, figure), error in result.checked["one"].items()}
    entry["stage_two_pct"] = {f"{name}_{figure}": round(100 * error, 2) for (name, figure), error in result.checked["two"].items()}
    return entry


def _parts(known):
    return {"entries": known.get("geometry", {}), "laws": known.get("law", {}), "no_law": known.get("no_law", {}),
            "switching_tables": known.get("switching", {}), "switching_misses": known.get("switching_misses", {})}


def _rewrite(path, flavour, kit, change):
    """Reads the card under its lock, lets change(parts) alter its tables and writes it back."""
    path = Path(path)
    with files.locked(path):
        parts = _parts(read_own(path, flavour, kit)) if path.is_file() else _parts({})
        change(parts)
        files.write_atomic(path, render(flavour, kit, **parts))


def write(path, flavour, kit, key, entry):
    """Adds or replaces one geometry's bench set and keeps every other table."""
    _rewrite(path, flavour, kit, lambda parts: parts["entries"].__setitem__(key, entry))


def write_switching(path, flavour, kit, key, entry=None, miss=None):
    """Adds or replaces one geometry's switching set, or records why it has none, and keeps every other table."""
    if (entry is None) == (miss is None):
        raise CardError("a switching table is written with either its entry or the reason it has none")

    def change(parts):
        parts["switching_tables"].pop(key, None)
        parts["switching_misses"].pop(key, None)
        if entry is not None:
            problem = _switching_problem(entry)
            if problem:
                raise CardError(f"switching set {key} {problem}")
            parts["switching_tables"][key] = entry
        else:
            parts["switching_misses"][key] = miss

    _rewrite(path, flavour, kit, change)


def write_laws(path, flavour, kit, fit, reasons=None):
    """Replaces the law tables by fit(card) of the card's entries as they are under the lock, and the reasons of the
    length bins without a law by reasons(card), and returns the laws."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"no parameter card at {path}")
    with files.locked(path):
        known = read_own(path, flavour, kit)
        laws = fit(known)
        parts = _parts(known) | {"laws": laws, "no_law": reasons(known) if reasons else None}
        files.write_atomic(path, render(flavour, kit, **parts))
    return laws


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"no parameter card at {path}")
    try:
        text = path.read_text()
        card = tomllib.loads(text)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CardError(f"{path} is not a readable card: {error}") from None
    # an empty file reads as a card without entries, which a card never is
    if not text.strip():
        raise CardError(f"{path} is empty, and a card holds its flavour, its kit and its tables")
    for name in ("flavour", "kit"):
        if name not in card:
            raise CardError(f"{path} lacks the key {name}")
    if not any(name in card for name in ("geometry", "switching", "switching_misses")):
        raise CardError(f"{path} has no geometry, switching or switching_misses tables")
    card.setdefault("geometry", {})
    if not isinstance(card["geometry"], dict) or not all(isinstance(entry, dict) for entry in card["geometry"].values()):
        raise CardError(f"{path}: geometry is not a table of geometry tables")
    sets = card.get("switching", {})
    if not isinstance(sets, dict) or not all(isinstance(entry, dict) for entry in sets.values()):
        raise CardError(f"{path}: switching is not a table of switching sets")
    for key, entry in sets.items():
        problem = _switching_problem(entry)
        if problem:
            raise CardError(f"{path}: switching set {key} {problem}")
    misses = card.get("switching_misses", {})
    if not isinstance(misses, dict) or not all(isinstance(text, str) and text for text in misses.values()):
        raise CardError(f"{path}: switching_misses is not a table of reasons")
    for key, entry in card["geometry"].items():
        missing = [name for name in REQUIRED if name not in entry]
        if missing:
            raise CardError(f"{path}: geometry {key} lacks {', '.join(missing)}")
        if "id_per_vgs" in entry and not _is_number(entry["id_per_vgs"]):
            raise CardError(f"{path}: geometry {key} has id_per_vgs {entry['id_per_vgs']!r}, not a finite number")
    no_law = card.get("no_law", {})
    if not isinstance(no_law, dict) or not all(isinstance(text, str) and text for text in no_law.values()):
        raise CardError(f"{path}: no_law is not a table of reasons")
    laws = card.get("law", {})
    if not isinstance(laws, dict) or not all(isinstance(table, dict) for table in laws.values()):
        raise CardError(f"{path}: law is not a table of law tables")
    for key, table in laws.items():
        problem = _law_problem(key, table)
        if problem:
            raise CardError(f"{path}: law table {key} {problem}")
    return card


def _switching_problem(entry):
    """What is wrong with one switching set, or None."""
    missing = [name for name in SWITCHING_REQUIRED + SWITCHING_TABLES if name not in entry]
    if missing:
        return f"lacks {', '.join(missing)}"
    known = set(SWITCHING_REQUIRED + SWITCHING_TABLES + SWITCHING_OPTIONAL + ("draw_bias",))
    unknown = [name for name in entry if name not in known]
    if unknown:
        return f"has {', '.join(unknown)} that is not a field of a switching set"
    numbers = ("w", "l", "vdd", "temp", "sigma_vgs_mv", "nominal_draw_mv", "accept_pct")
    garbled = [name for name in numbers if not _is_number(entry[name])]
    if garbled:
        return f"has {', '.join(garbled)} that is not a finite number"
    if entry["w"] <= 0 or entry["l"] <= 0 or entry["vdd"] <= 0 or entry["sigma_vgs_mv"] <= 0:
        return f"has W {entry['w']}, L {entry['l']}, VDD {entry['vdd']} or sigma_vgs_mv {entry['sigma_vgs_mv']} not above zero"
    if entry["form"] != switching.FORM:
        return f"has the share form {entry['form']!r}, and this version knows {switching.FORM!r}"
    if entry["draw"] not in ("delvto", "vth"):
        return f"has the draw {entry['draw']!r}, not delvto or vth"
    share = entry["share"]
    if not isinstance(share, dict) or sorted(share) != sorted(switching.TERMS) or not all(
            _is_number(value) for value in share.values()):
        return f"has a share table that is not one finite number for each of {', '.join(switching.TERMS)}"
    names = [bias.name for bias in switching.BIASES]
    for field, chosen in (("fit_biases", switching.FIT), ("judged_biases", switching.JUDGED)):
        if entry[field] != ",".join(bias.name for bias in chosen):
            return f"has {field} {entry[field]!r}, and this version uses {','.join(bias.name for bias in chosen)}"
    steps = entry.get("draw_steps_mv", {})
    if not isinstance(steps, dict) or not all(_is_number(value) for value in steps.values()):
        return "has a draw_steps_mv table that is not a finite number for each parameter"
    for name in SWITCHING_TABLES[1:] + tuple(table for table in SWITCHING_OPTIONAL[:1] if table in entry):
        table = entry[name]
        if not isinstance(table, dict) or sorted(table) != sorted(names) or not all(
                _is_number(value) for value in table.values()):
            return f"has a {name} table that is not one finite number for each bias"
    return None


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _law_problem(key, table):
    """What is wrong with one law table, or None."""
    missing = [name for name in LAW_REQUIRED if name not in table]
    if missing:
        return f"lacks {', '.join(missing)}"
    unknown = [name for name in table if name not in (*LAW_REQUIRED, *LAW_HELD_OUT, "sigma_id_note", "id_per_vgs")]
    if unknown:
        return f"has {', '.join(unknown)} that is not a field of a law table"
    if not isinstance(table.get("sigma_id_note", ""), str):
        return "has a sigma_id_note that is not text"
    held = [name for name in LAW_HELD_OUT if name in table]
    if held and len(held) < len(LAW_HELD_OUT):
        return f"has {', '.join(held)} but not every one of {', '.join(LAW_HELD_OUT)}"
    numbers = [name for name in LAW_REQUIRED if name != "widths"] + held
    garbled = [name for name in numbers if not _is_number(table[name])]
    if garbled:
        return f"has {', '.join(garbled)} that is not a finite number"
    if table["k_vgs"] <= 0 or table["a_l_nm_um"] < 0 or table["sigma_id"] < 0:
        return (f"has a factor out of range: k_vgs {table['k_vgs']} must be above zero, a_l_nm_um "
                f"{table['a_l_nm_um']} and sigma_id {table['sigma_id']} not below it")
    if not 0 < table["lmin_um"] < table["lmax_um"]:
        return f"has an empty length bin {table['lmin_um']} to {table['lmax_um']} um"
    if key != law.length_key(table["lmin_um"]):
        return f"holds the length bin from {table['lmin_um']:g} um, whose key is {law.length_key(table['lmin_um'])}"
    words = table["widths"].split(",") if isinstance(table["widths"], str) else []
    widths = [_number(word) for word in words]
    if len(widths) < law.MIN_WIDTHS or any(width is None or width <= 0 for width in widths):
        return f"has widths {table['widths']!r}, not {law.MIN_WIDTHS} or more positive widths such as \"0.42,0.65,1\""
    if "id_per_vgs" in table:
        words = table["id_per_vgs"].split(",") if isinstance(table["id_per_vgs"], str) else []
        if len(words) != len(widths) or any(_number(word) is None for word in words):
            return f"has id_per_vgs {table['id_per_vgs']!r}, not one finite number for each of its {len(widths)} widths"
    return None


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_own(path, flavour, kit):
    """The card at path, refused when it belongs to another flavour or kit."""
    card = read(path)
    if card["flavour"] != flavour or card["kit"] != kit:
        raise CardError(f"{path} is the card of {card['flavour']} on {card['kit']}, not {flavour} on {kit}")
    return card


def sources_of(entry):
    from swems.mismatch.standin import Sources

    return Sources(sigma_l=entry["sigma_l_nm"], sigma_vgs=entry["sigma_vgs_mv"], sigma_id=entry["sigma_id"],
                   coupling=entry.get("id_per_vgs", 0.0))


def switching_set(card, w, l):
    """(key, entry) of the switching set of W/L, refused with the reason where the geometry has none."""
    for key, entry in card.get("switching", {}).items():
        if math.isclose(entry["w"], w) and math.isclose(entry["l"], l):
            return key, entry
    label = f"{card['flavour']} W/L = {w:g}/{l:g}"
    for key, reason in card.get("switching_misses", {}).items():
        if key == geometry_key(w, l):
            raise CardError(f"{label} has no switching set: {reason}")
    fitted = ", ".join(f"{entry['w']:g}/{entry['l']:g}" for entry in card.get("switching", {}).values()) or "none"
    raise CardError(f"the card of {card['flavour']} has no switching set at W/L = {w:g}/{l:g}; fitted: {fitted}")


def geometry(card, w, l):
    for key, entry in card["geometry"].items():
        if math.isclose(entry["w"], w) and math.isclose(entry["l"], l):
            return key, entry
    fitted = ", ".join(f"{entry['w']:g}/{entry['l']:g}" for entry in card["geometry"].values()) or "none"
    raise CardError(f"the card of {card['flavour']} has no bench set at W/L = {w:g}/{l:g}; fitted: {fitted}")


