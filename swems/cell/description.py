"""Cell descriptions in cells/CELL.toml: pins, functions, arcs in Liberty's names, the grid and the validation
points."""

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from swems import SwemsError

DIRECTIONS = ("input", "output")
PG_TYPES = {"primary_power": "vdd", "primary_ground": "0", "nwell": "vdd", "pwell": "0"}
SENSES = ("negative_unate", "positive_unate", "non_unate")
TIMING_TYPES = ("combinational",)
GRID_SIZE = 5


class CellError(SwemsError):
    pass


# Liberty function expressions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!&|^()*+'])|(\S))")


def _tokens(text):
    found = []
    for match in _TOKEN.finditer(text):
        if match[4]:
            raise CellError(f"function {text!r} has the character {match[4]!r}, which Liberty's functions do not use")
        found.append(match[1] or match[2] or match[3])
    return found


class Function:
    """A Liberty function: ! and postfix ' for not, & or * or a space for and, | or + for or, ^ for xor."""

    def __init__(self, text):
        if not isinstance(text, str) or not text.strip():
            raise CellError(f"a function is a non-empty Liberty expression, not {text!r}")
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CellError(f"function {text!r} has {self.tokens[self.position]!r} where it should end")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise CellError(f"function {self.text!r} ends too early")
        self.position += 1
        return token

    # precedence from the top: not, xor, and, or
    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", ")"):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise CellError(f"function {self.text!r} has an unclosed parenthesis")
            return node
        if token in ("0", "1"):
            return ("constant", token == "1")
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise CellError(f"function {self.text!r} has {token!r} where a pin or a parenthesis should be")

    @property
    def pins(self):
        found = set()

        def walk(node):
            if node[0] == "pin":
                found.add(node[1])
            elif node[0] != "constant":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise CellError(f"function {self.text!r} needs pin {node[1]}, which has no value")
                return bool(values[node[1]])
            if kind == "constant":
                return node[1]
            if kind == "not":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]

        return walk(self.tree)


# description

@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    name: str = ""

    def side_values(self, cell):
        """{input: level} of the side inputs that the arc's when sets; each input other than the related pin must be
        set exactly once."""
        values = {}
        for term in re.split(r"\s*&\s*|\s+", self.when.strip()) if self.when.strip() else []:
            found = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
            if not found:
                raise CellError(f"{cell.name} arc {self.name}: when {self.when!r} is not a product of pins and negated pins")
            values[found[2]] = not found[1]
        wanted = set(cell.inputs) - {self.related_pin}
        if set(values) != wanted:
            raise CellError(f"{cell.name} arc {self.name}: when {self.when!r} sets {', '.join(sorted(values)) or 'nothing'}, "
                            f"and the side inputs are {', '.join(sorted(wanted))}")
        return values


def _when_key(when):
    return re.sub(r"[^A-Za-z0-9]+", "", when.replace("!", "n").replace("&", "_"))


@dataclasses.dataclass
class Cell:
    name: str
    path: Path
    inputs: list
    outputs: dict
    pg_pins: dict
    arcs: list
    slews: list
    loads: list
    points: list

    def function(self, pin):
        return self.outputs[pin]

    def arc(self, name):
        for arc in self.arcs:
            if arc.name == name:
                return arc
        raise CellError(f"{self.name} has no arc {name!r}; its arcs are {', '.join(arc.name for arc in self.arcs)}")


def _numbers(value, what, path):
    if not isinstance(value, list) or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                               and math.isfinite(item) for item in value):
        raise CellError(f"{path}: {what} is not a list of numbers")
    return [float(item) for item in value]


def load(path):
    """The cell description at path, refused where a key is missing, unknown or garbled."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"no cell description at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"{path} is not a readable cell description: {error}") from None
    unknown = set(data) - {"cell", "pins", "pg_pins", "arc", "grid", "validation"}
    if unknown:
        raise CellError(f"{path} has keys that a cell description does not use: {', '.join(sorted(unknown))}")
    for key in ("cell", "pins", "pg_pins", "arc", "grid", "validation"):
        if key not in data:
            raise CellError(f"{path} lacks {key}")
    name = data["cell"]
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise CellError(f"{path}: cell is a cell name, not {name!r}")
    if path.stem != name:
        raise CellError(f"{path} describes {name}; the file must be named {name}.toml")

    pins = data["pins"]
    if not isinstance(pins, dict) or not pins:
        raise CellError(f"{path}: pins is not a table of pins")
    inputs, outputs = [], {}
    for pin, table in pins.items():
        if not isinstance(table, dict) or table.get("direction") not in DIRECTIONS:
            raise CellError(f"{path}: pin {pin} needs a direction, one of {', '.join(DIRECTIONS)}")
        if set(table) - {"direction", "function"}:
            raise CellError(f"{path}: pin {pin} has keys {', '.join(sorted(set(table) - {'direction', 'function'}))}, "
                            "and a pin takes direction and function")
        if table["direction"] == "input":
            if "function" in table:
                raise CellError(f"{path}: input pin {pin} has a function")
            inputs.append(pin)
        else:
            if "function" not in table:
                raise CellError(f"{path}: output pin {pin} has no function")
            outputs[pin] = Function(table["function"])
    for pin, function in outputs.items():
        strangers = function.pins - set(inputs)
        if strangers:
            raise CellError(f"{path}: the function of {pin} reads {', '.join(sorted(strangers))}, which is no input")

    pg_pins = data["pg_pins"]
    if not isinstance(pg_pins, dict) or not pg_pins or not all(kind in PG_TYPES for kind in pg_pins.values()):
        raise CellError(f"{path}: pg_pins maps each supply pin to one of {', '.join(PG_TYPES)}")

    grid = data["grid"]
    if not isinstance(grid, dict) or set(grid) != {"index_1", "index_2"}:
        raise CellError(f"{path}: grid holds index_1 (input slew in ns) and index_2 (load in pF)")
    slews, loads = (_numbers(grid[key], f"grid {key}", path) for key in ("index_1", "index_2"))
    for values, what in ((slews, "index_1"), (loads, "index_2")):
        if len(values) != GRID_SIZE or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise CellError(f"{path}: grid {what} must hold {GRID_SIZE} rising positive values, not {values}")

    validation = data["validation"]
    if not isinstance(validation, dict) or set(validation) != {"points"} or not isinstance(validation["points"], list):
        raise CellError(f"{path}: validation holds points, a list of [slew in ns, load in pF]")
    points = [tuple(_numbers(point, "a validation point", path)) for point in validation["points"]]
    for point in points:
        if len(point) != 2 or not (slews[0] <= point[0] <= slews[-1] and loads[0] <= point[1] <= loads[-1]):
            raise CellError(f"{path}: validation point {list(point)} is not [slew, load] inside the grid")

    arcs = []
    if not isinstance(data["arc"], list) or not data["arc"]:
        raise CellError(f"{path}: arc is a list of arcs")
    for table in data["arc"]:
        if not isinstance(table, dict):
            raise CellError(f"{path}: an arc is a table")
        wanted = {"pin", "related_pin", "timing_sense", "timing_type"}
        missing, extra = wanted - set(table), set(table) - wanted - {"when"}
        if missing or extra:
            raise CellError(f"{path}: an arc needs {', '.join(sorted(wanted))} and may have when; "
                            f"this one lacks {', '.join(sorted(missing)) or 'nothing'} and has {', '.join(sorted(extra)) or 'nothing more'}")
        arc = Arc(table["pin"], table["related_pin"], table["timing_sense"], table["timing_type"], table.get("when", ""),
                  f"{table['related_pin']}_{table['pin']}")
        if arc.pin not in outputs or arc.related_pin not in inputs:
            raise CellError(f"{path}: arc {arc.related_pin} to {arc.pin} needs an input related_pin and an output pin")
        if arc.timing_sense not in SENSES or arc.timing_type not in TIMING_TYPES:
            raise CellError(f"{path}: arc {arc.name} has timing_sense {arc.timing_sense!r} and timing_type "
                            f"{arc.timing_type!r}; this version takes {', '.join(SENSES)} and {', '.join(TIMING_TYPES)}")
        arcs.append(arc)
    # A_Y, or A_Y_nBnC where another arc shares the pins
    pairs = [(arc.related_pin, arc.pin) for arc in arcs]
    arcs = [dataclasses.replace(arc, name=f"{arc.related_pin}_{arc.pin}" + (
        f"_{_when_key(arc.when)}" if pairs.count((arc.related_pin, arc.pin)) > 1 and arc.when else ""))
        for arc in arcs]
    names = [arc.name for arc in arcs]
    if len(set(names)) != len(names):
        raise CellError(f"{path}: two arcs share a name among {', '.join(names)}")
    cell = Cell(name, path, inputs, outputs, pg_pins, arcs, slews, loads, points)
    for arc in arcs:
        arc.side_values(cell)
        sense = edges(cell, arc)
        if arc.timing_sense != "non_unate" and sense["timing_sense"] != arc.timing_sense:
            raise CellError(f"{path}: arc {arc.name} is {sense['timing_sense']} by the function of {arc.pin}, and the "
                            f"file says {arc.timing_sense}")
    return cell


def edges(cell, arc):
    """How the output moves when the related pin rises: {timing_sense, low, high}, the output level with the
    related pin low and high and the side inputs as when sets them."""
    side = arc.side_values(cell)
    low = cell.function(arc.pin)({**side, arc.related_pin: False})
    high = cell.function(arc.pin)({**side, arc.related_pin: True})
    if low == high:
        raise CellError(f"{cell.name} arc {arc.name}: {arc.pin} does not switch with {arc.related_pin} when {arc.when}")
    return {"timing_sense": "positive_unate" if high else "negative_unate", "low": low, "high": high}


def cell_path(name, folder="cells"):
    if not name.startswith("sky130_fd_sc_hd__"):
        name = "sky130_fd_sc_hd__" + name
    return Path(folder) / f"{name}.toml"
