"""SPICE deck templates of the benches and the figures they print."""

import dataclasses
import math
from pathlib import Path

import jinja2

from swems import counted

FIGURES = ("gm", "rout", "av")
OFFSET = "offset"
# R_D of the cs bench; None is open
CS_LOADS = {"100": 100.0, "1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6, "open": None}
PARALLEL = (1, 2, 4, 8)
FIT_BENCHES = ("cs_open", "cs_10k", "sf", "cg")
MAX_TRANSISTORS = 100
# instance parameters that read a reference device's threshold draw
DRAWS = ("delvto", "vth")

# gate of sf and cg, and the OTA's input common mode, sit this far past the bench bias, which leaves the
# source (or the tail) about this far from its rail
SOURCE_LIFT = 0.3
TAIL_LIFT = 0.2

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=False)


class BenchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    """One bench variant: its circuit, its devices of the flavour under test, and whether it has a mirror."""

    name: str
    kind: str
    units: int = 1
    rd: float = None
    mirror: bool = False

    @property
    def figures(self):
        return FIGURES + ((OFFSET,) if self.kind == "ota5" else ())

    @property
    def transistors(self):
        return self.units + 2 * self.mirror

    @property
    def text(self):
        if self.kind == "cs":
            return "common source, R_D " + ("open" if self.rd is None else f"{self.rd:g} ohm")
        if self.kind == "par":
            return f"common source of {self.units} unit devices in parallel"
        return {"sf": "source follower, ideal current-source load", "cg": "common gate, source on an ideal current source",
                "ota5": "five-transistor OTA, DC unity-gain follower, open loop at AC"}[self.kind]


BENCHES = {
    **{f"cs_{load}": Bench(f"cs_{load}", "cs", rd=rd) for load, rd in CS_LOADS.items()},
    "sf": Bench("sf", "sf"),
    "cg": Bench("cg", "cg"),
    "ota5": Bench("ota5", "ota5", units=2, mirror=True),
    **{f"par{count}": Bench(f"par{count}", "par", units=count) for count in PARALLEL},
}


def bench(name):
    if name not in BENCHES:
        raise BenchError(f"no bench {name!r}; the benches are {', '.join(BENCHES)}")
    return BENCHES[name]


def figure_names(names=None):
    """BENCH_FIGURE of every figure of the named benches, in bench order."""
    return [f"{name}_{figure}" for name in (names or BENCHES) for figure in bench(name).figures]


@dataclasses.dataclass
class Part:
    """One transistor of a copy, with its drawn length and its stand-in gate and drain sources."""

    flavour: str
    w: float
    l: float
    dvgs: float = None
    did: float = None


@dataclasses.dataclass
class Copy:
    tag: str
    bench: str
    parts: list
    mirror: list = dataclasses.field(default_factory=list)
    # the OTA's mirror is an ideal current mirror, with the diode side held at the input common mode
    ideal: bool = False

    @property
    def spec(self):
        return bench(self.bench)


@dataclasses.dataclass(frozen=True)
class Bias:
    """DC bias of every bench of one device, and the polarity it is wired for."""

    polarity: str
    vdd: float
    vgs: float
    current: float
    ota_current: float

    def __post_init__(self):
        if self.polarity not in ("n", "p"):
            raise BenchError(f"polarity is n or p, not {self.polarity!r}")
        values = (self.vdd, self.vgs, self.current, self.ota_current)
        if not (all(math.isfinite(value) for value in values) and 0 < self.vgs < self.vdd and self.current > 0
                and self.ota_current > 0):
            raise BenchError(f"a bias needs 0 < VGS < VDD and positive currents, not {self.vgs} V, {self.current} A "
                             f"and {self.ota_current} A")

    def _from_rail(self, volts):
        return volts if self.polarity == "n" else self.vdd - volts

    @property
    def values(self):
        rail, far = ("0", "vdd") if self.polarity == "n" else ("vdd", "0")
        return {
            "rail": rail, "far": far, "vdd": f"{self.vdd:g}",
            "gate": f"{self._from_rail(self.vgs):.6g}",
            "lifted": f"{self._from_rail(self.vgs + SOURCE_LIFT):.6g}",
            "vcm": f"{self._from_rail(self.vgs + TAIL_LIFT):.6g}",
            "current": f"{self.current:.6g}", "tail": f"{2 * self.ota_current:.6g}",
        }


def render(*, title, models_line, copies, bias, temp=25, seed=None, read_delvto=False, draw="delvto"):
    """Deck of the copies; read_delvto prints each device's threshold draw, the instance parameter draw (delvto, or
    vth of the operating point)."""
    if draw not in DRAWS:
        raise BenchError(f"a threshold draw is read as one of {', '.join(DRAWS)}, not {draw!r}")
    for copy in copies:
        spec = copy.spec
        mirrors = 0 if copy.ideal else 2 * spec.mirror
        if copy.ideal and not spec.mirror:
            raise BenchError(f"copy {copy.tag} of {spec.name} asks for an ideal mirror, and the bench has no mirror")
        if len(copy.parts) != spec.units or len(copy.mirror) != mirrors:
            raise BenchError(f"copy {copy.tag} of {spec.name} has {counted(len(copy.parts), 'device')} and "
                             f"{counted(len(copy.mirror), 'mirror device')}, and the bench takes {spec.units} and "
                             f"{mirrors}")
    return _environment.get_template("bench.sp.j2").render(
        title=title, models_line=models_line, copies=copies, bias=bias.values, temp=temp, seed=seed,
        read_delvto=read_delvto, draw=draw)


def draw_names(copy, draw="delvto"):
    return [f"{copy.tag}_{draw}{index}" for index in range(len(copy.parts) + len(copy.mirror))]


def measures(copies, read_delvto=False, draw="delvto"):
    names = [f"{copy.tag}_{figure}" for copy in copies for figure in copy.spec.figures]
    if read_delvto:
        names += [name for copy in copies for name in draw_names(copy, draw)]
    return names
