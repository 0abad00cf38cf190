"""SPICE deck templates of the benches and the figures they print."""

import dataclasses
from pathlib import Path

import jinja2

FIGURES = ("gm", "rout", "av")
# R_D of the cs bench; None is open
CS_LOADS = {"100": 100.0, "1k": 1e3, "10k": 1e4, "100k": 1e5, "1meg": 1e6, "open": None}
FIT_LOADS = ("open", "10k")
MAX_TRANSISTORS = 100

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=False)


@dataclasses.dataclass
class Copy:
    tag: str
    load: str
    l: float
    dvgs: float = None
    did: float = None

    @property
    def rd(self):
        return CS_LOADS[self.load]

    @property
    def rd_text(self):
        return "open" if self.rd is None else f"{self.rd:g} ohm"


def variant(load):
    if load not in CS_LOADS:
        raise ValueError(f"the cs bench has no load {load!r}; it has {', '.join(CS_LOADS)}")
    return f"cs_{load}"


def render_cs(*, title, models_line, flavour, w, vgs, copies, vdd=1.8, temp=25, seed=None, read_delvto=False):
    return _environment.get_template("cs.sp.j2").render(
        title=title, models_line=models_line, flavour=flavour, w=f"{w:g}", vgs=f"{vgs:.6g}", copies=copies, vdd=f"{vdd:g}",
        temp=temp, seed=seed, read_delvto=read_delvto)


def measures(copies, read_delvto=False):
    names = [f"{copy.tag}_{figure}" for copy in copies for figure in FIGURES]
    return names + [f"{copy.tag}_delvto" for copy in copies] * read_delvto
