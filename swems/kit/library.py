"""Sections of the kit's combined model library and the run-time model file built from them."""

import dataclasses
import math
import os
import re
from pathlib import Path

from swems import SwemsError

LIBRARY = "libs.tech/combined/sky130.lib.spice"
SWITCHES = ("MC_MM_SWITCH", "MC_PR_SWITCH")

# Lowering lmin of the shortest bin lets a stand-in draw below the kit's minimum length find a model.
LMIN_MARGIN_UM = 0.03

BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")

# A bin holds from its lmin up to but not including its lmax, as ngspice picks bins, so a size at the kit's
# longest lmax or widest wmax finds no model. The relative tolerance only absorbs the rounding of um against metres.
EDGE = 1e-9


class KitError(SwemsError):
    pass


@dataclasses.dataclass
class Section:
    name: str
    params: dict
    includes: list

    @property
    def switches(self):
        return {name: self.params.get(name) for name in SWITCHES}


def kit_root(kit="sky130A", pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    root = Path(pdk_root, kit)
    if not (root / LIBRARY).is_file():
        raise KitError(f"kit {kit!r} has no {LIBRARY} under {pdk_root}")
    return root


def library_path(kit="sky130A", pdk_root=None):
    return kit_root(kit, pdk_root) / LIBRARY


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_sections(path):
    """Every .lib section of the library with its .param values and included files, in order."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    sections, current = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if current:
                raise KitError(f"{path}:{number}: section {words[1]} opens inside section {current.name}")
            current = Section(words[1], {}, [])
        elif keyword == ".endl":
            if not current:
                raise KitError(f"{path}:{number}: .endl outside a section")
            sections[current.name] = current
            current = None
        elif current and keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                current.params[name] = _number(value) if _number(value) is not None else value
        elif current and keyword in (".include", ".inc"):
            current.includes.append((path.parent / words[1].strip("\"'")).resolve())
    if current:
        raise KitError(f"{path}: section {current.name} has no .endl")
    if not sections:
        raise KitError(f"{path} holds no .lib section")
    return sections


def mismatch_pair(path, corner="tt"):
    """(mismatch section, nominal section) for one process corner, both read from the library."""
    sections = read_sections(path)
    nominal = sections.get(corner)
    if nominal is None:
        raise KitError(f"{path} has no section {corner!r}; it has {', '.join(sections)}")
    if any(value != 0 for value in nominal.switches.values()):
        raise KitError(f"section {corner} of {path} does not turn every switch off: {nominal.switches}")
    twins = [section for section in sections.values()
             if section.switches == {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 0} and section.includes == nominal.includes]
    if len(twins) != 1:
        found = ", ".join(section.name for section in twins) or "none"
        raise KitError(f"{path}: want exactly one section that turns mismatch on over the files of {corner}, found {found}")
    return twins[0], nominal


def _expand(path, seen=None):
    """The files that a file includes, depth first, itself last."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise KitError(f"included file {path} does not exist")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            found += _expand(path.parent / words[1].strip("\"'"), seen)
    return found + [path]


def _is_parameter_file(text):
    keywords = {line.split()[0].lower() for line in text.splitlines() if line.strip() and line.strip()[0] == "."}
    return bool(keywords) and keywords <= {".param", ".option", ".options"}


def subcircuit_text(files, flavour):
    name = f"sky130_fd_pr__{flavour}"
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\b[^\n]*", re.S | re.M | re.I)
    for path in files:
        text = path.read_text(errors="replace")
        if f"{name} " not in text:
            continue
        if found := pattern.search(text):
            return found[0]
    raise KitError(f"no subcircuit {name} in the kit's model files")


def shortest_lmin(subcircuit):
    values = [float(value) for value in re.findall(r"\blmin\s*=\s*([0-9.eE+-]+)", subcircuit)]
    if not values:
        raise KitError("the subcircuit has no binned model with lmin")
    return min(values)


@dataclasses.dataclass(frozen=True)
class Bin:
    """Length and width range of one binned model card, in um."""

    model: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        return _within(l, self.lmin, self.lmax) and _within(w, self.wmin, self.wmax)


def _within(value, low, high):
    return low * (1 - EDGE) <= value < high * (1 - EDGE)


def logical_lines(subcircuit):
    """Logical lines of a subcircuit, with continuation lines joined and comment lines dropped."""
    cards = []
    for line in subcircuit.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def bins(subcircuit):
    """Every binned model card of a subcircuit, in um; the cards give their limits in metres."""
    head = subcircuit.split(maxsplit=2)
    name = head[1] if len(head) > 1 else "the subcircuit"
    found = []
    for card in logical_lines(subcircuit):
        words = card.split()
        if words[0].lower() != ".model":
            continue
        model = words[1] if len(words) > 1 else "without a name"
        limits = re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([^\s()]*)", card, re.I)
        if not limits:
            continue
        keys = [key.lower() for key, _ in limits]
        if sorted(keys) != sorted(BIN_LIMITS):
            raise KitError(f"model {model} of {name} has bin limits {', '.join(keys)}; "
                           f"a bin needs each of {', '.join(BIN_LIMITS)} once")
        values = {key.lower(): _number(value) for key, value in limits}
        if any(value is None or not math.isfinite(value) for value in values.values()):
            text = " ".join(f"{key}={value}" for key, value in limits)
            raise KitError(f"model {model} of {name} has a bin limit that is not a number: {text}")
        edges = Bin(model, *(values[key] * 1e6 for key in BIN_LIMITS))
        if not (0 < edges.lmin < edges.lmax and 0 < edges.wmin < edges.wmax):
            raise KitError(f"model {model} of {name} has an empty or negative bin: "
                           f"L {edges.lmin:g} to {edges.lmax:g} um, W {edges.wmin:g} to {edges.wmax:g} um")
        found.append(edges)
    if not found:
        raise KitError(f"{name} has no binned model card with {', '.join(BIN_LIMITS)}")
    return found


def flavour_bins(section, flavour):
    """The kit's own bins of a flavour, before any run-time widening."""
    files = [file for include in section.includes for file in _expand(include)]
    return bins(subcircuit_text(files, flavour))


def check_geometry(section, flavour, w, l):
    """Refuses a W/L that no bin of the flavour holds, naming the kit's range."""
    found = flavour_bins(section, flavour)
    if any(edges.holds(w, l) for edges in found):
        return
    lengths = min(edges.lmin for edges in found), max(edges.lmax for edges in found)
    widths = min(edges.wmin for edges in found), max(edges.wmax for edges in found)
    raise KitError(f"no bin of {flavour} in the kit holds W/L = {w:.12g}/{l:.12g}; its bins take W from {widths[0]:g} "
                   f"to under {widths[1]:g} um and L from {lengths[0]:g} to under {lengths[1]:g} um")


def lower_lmin(subcircuit, margin_um=LMIN_MARGIN_UM):
    """Lowers lmin of every bin at the shortest length; the model cards give lengths in metres."""
    low = shortest_lmin(subcircuit)
    lowered = low - margin_um * 1e-6
    if lowered <= 0:
        raise KitError(f"a margin of {margin_um} um takes lmin {low} below zero")

    def swap(match):
        return f"{match[1]}{lowered:.6g}" if math.isclose(float(match[2]), low, rel_tol=1e-9) else match[0]

    return re.sub(r"(\blmin\s*=\s*)([0-9.eE+-]+)", swap, subcircuit)


def model_file(path, section, flavours, widen=True):
    """Text of the run-time model file: the section's switches and parameter files, then only the named flavours."""
    files = [file for include in section.includes for file in _expand(include)]
    lines = [f"* run-time models: section {section.name} of {path}, flavours {' '.join(flavours)}"]
    lines += [f".param {name}={value:g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in section.params.items()]
    for file in files:
        text = file.read_text(errors="replace")
        if _is_parameter_file(text):
            lines += [f"* from {file}", text]
    for flavour in flavours:
        text = subcircuit_text(files, flavour)
        lines += [f"* {flavour} from the kit" + ", shortest bin's lmin lowered" * widen, lower_lmin(text) if widen else text]
    return "\n".join(lines) + "\n"


def full_library_lines(path, section):
    """The lines that load the whole section, for comparing against the run-time file."""
    return [f".lib {path} {section.name}"]
