"""The kit's cell netlists, the range of its timing tables, and the cell with a switching set on every transistor."""

import dataclasses
import math
import os
import re
from pathlib import Path

from swems import benches
from swems.cell.description import CellError
from swems.kit import library
from swems.mismatch import switching

LIBRARY = "sky130_fd_sc_hd"
NETLIST = f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"
LIBERTY = f"libs.ref/{LIBRARY}/lib/{LIBRARY}__tt_025C_1v80.lib"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
          "mil": 25.4e-6}


def kit_file(relative, kit="sky130A", pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CellError("PDK_ROOT is not set, so the kit's cells can't be found")
    path = Path(pdk_root, kit, relative)
    if not path.is_file():
        raise CellError(f"kit {kit!r} has no {relative} under {pdk_root}")
    return path


def spice_number(text):
    # letters after the scale factor are a unit, which SPICE ignores
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise CellError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    flavour: str
    w: float
    l: float

    @property
    def polarity(self):
        if self.flavour.startswith(("nfet", "special_nfet")):
            return "n"
        if self.flavour.startswith("pfet"):
            return "p"
        raise CellError(f"transistor {self.name} is a {self.flavour}, whose polarity this version does not know")

    @property
    def label(self):
        return f"{self.name} ({self.flavour} W/L = {self.w:g}/{self.l:g})"


@dataclasses.dataclass
class Netlist:
    name: str
    ports: list
    transistors: list
    text: str

    @property
    def flavours(self):
        return sorted({transistor.flavour for transistor in self.transistors})


def read(name, path=None, kit="sky130A"):
    """The kit's transistor netlist of one cell."""
    path = Path(path) if path else kit_file(NETLIST, kit)
    if not path.is_file():
        raise CellError(f"no cell netlist at {path}")
    text = path.read_text(errors="replace")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    found = pattern.search(text)
    if not found:
        raise CellError(f"no subcircuit {name} in {path}")
    lines = library.logical_lines(found[0])
    ports = lines[0].split()[2:]
    transistors = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise CellError(f"{name} in {path} has a line that is not a kit transistor: {line!r}")
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[6:])))
        if not words[5].startswith("sky130_fd_pr__") or set(values) != {"w", "l"}:
            raise CellError(f"{name} in {path}: this version reads transistors with w and l only, not {line!r}")
        transistor = Transistor(words[0], *words[1:5], words[5][len("sky130_fd_pr__"):],
                                round(spice_number(values["w"]), 9), round(spice_number(values["l"]), 9))
        # a part that is no transistor has no polarity, and is refused here
        transistor.polarity
        transistors.append(transistor)
    if not transistors:
        raise CellError(f"{name} in {path} holds no transistor")
    return Netlist(name, ports, transistors, found[0])


def kit_range(name, path=None, kit="sky130A"):
    """(slew low, slew high in ns, load low, max_capacitance in pF) of the kit's own tables of a cell."""
    path = Path(path) if path else kit_file(LIBERTY, kit)
    text = path.read_text(errors="replace")
    start = text.find(f'cell ("{name}")')
    if start < 0:
        raise CellError(f"{path} has no cell {name}")
    following = re.compile(r'\n\s*cell \("').search(text, start + 1)
    block = text[start:following.start() if following else len(text)]
    caps = [float(value) for value in re.findall(r"max_capacitance\s*:\s*([0-9.eE+-]+)", block)]
    table = re.search(r"\bcell_(?:rise|fall)\s*\(", block)
    slews = re.search(r'index_1\("([^"]+)"\)\s*;\s*index_2\("([^"]+)"\)', block[table.end():]) if table else None
    if not caps or not slews:
        raise CellError(f"{path}: cell {name} has no max_capacitance or no timing table")
    index_1 = [float(value) for value in slews[1].split(",")]
    index_2 = [float(value) for value in slews[2].split(",")]
    return min(index_1), max(index_1), min(index_2), min(caps)


def check_grid(cell, bounds):
    """Refuses a grid outside the kit's range for the cell."""
    slow, shigh, lower, cap = bounds
    edge = 1e-9
    if cell.slews[0] < slow * (1 - edge) or cell.slews[-1] > shigh * (1 + edge):
        raise CellError(f"{cell.name}: the grid's slews {cell.slews[0]:g} to {cell.slews[-1]:g} ns leave the kit's range "
                        f"{slow:g} to {shigh:g} ns")
    if cell.loads[0] < lower * (1 - edge) or cell.loads[-1] > cap * (1 + edge):
        raise CellError(f"{cell.name}: the grid's loads {cell.loads[0]:g} to {cell.loads[-1]:g} pF leave the kit's range "
                        f"{lower:g} pF to the max_capacitance {cap:g} pF")


def port_nodes(cell, netlist, assigned, tag):
    """Nodes of an instance of the kit's cell in port order: assigned {pin: node} first, supply pins on their rails,
    other outputs on nodes of their own."""
    from swems.cell.description import PG_TYPES

    nodes = []
    for port in netlist.ports:
        if port in assigned:
            nodes.append(assigned[port])
        elif port in cell.pg_pins:
            nodes.append(PG_TYPES[cell.pg_pins[port]])
        elif port in cell.outputs:
            nodes.append(f"{port.lower()}_{tag}")
        else:
            raise CellError(f"{cell.name}: port {port} of the kit's netlist is not a pin of the description")
    return " ".join(nodes)


# the cell with its stand-in sources

def subcircuit(netlist, name, sets=None, gates=None):
    """The cell as subcircuit name: the kit's text where sets is None, else every transistor with a gate source (gates
    {transistor: volts}, zero where absent) and its switching set's drain share."""
    if sets is None:
        body = library.logical_lines(netlist.text)[1:-1]
        return "\n".join([f".subckt {name} {' '.join(netlist.ports)}", *body, f".ends {name}"])
    macro = benches._environment.get_template("switched.j2").module.device
    gates = gates or {}
    unknown = set(gates) - {transistor.name for transistor in netlist.transistors}
    if unknown:
        raise CellError(f"{netlist.name} has no transistor {', '.join(sorted(unknown))}")
    lines = [f".subckt {name} {' '.join(netlist.ports)}"]
    for transistor in netlist.transistors:
        entry = sets[transistor.name]
        gate = float(f"{gates.get(transistor.name, 0.0):.9g}")
        # The share multiplies the draw, so a transistor at zero draw gets no drain element. Each element costs
        # four B sources, and ngspice's load time grows faster than their count.
        part = switching.Part(transistor.name.lower(), transistor.flavour, transistor.w, transistor.l,
                              transistor.polarity, entry["vdd"], gate=gate, share=entry["share"] if gate else None)
        lines.append(str(macro(part.tag, transistor.drain, transistor.gate, transistor.source, transistor.body,
                               part)).strip())
    lines.append(f".ends {name}")
    return "\n".join(lines)


def sigma_volts(entry):
    sigma = entry["sigma_vgs_mv"] * 1e-3
    if not (math.isfinite(sigma) and sigma >= 0):
        raise CellError(f"a switching set has sigma_vgs_mv {entry['sigma_vgs_mv']!r}")
    return sigma
