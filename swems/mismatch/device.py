"""A device flavour at one geometry, with its kit sections, model files and bench bias."""

import dataclasses
import functools
import re

import numpy as np

from swems import SwemsError, benches
from swems.kit import library, threshold

# flavours with benches so far: polarity and supply
FLAVOURS = {"nfet_01v8": ("n", 1.8)}
TARGET_SPREAD = 0.2
GATE_STEP = 0.005


class DeviceError(SwemsError):
    pass


def geometry_key(w, l):
    return f"w{w:g}_l{l:g}".replace(".", "p")


@dataclasses.dataclass(frozen=True)
class Device:
    flavour: str
    w: float
    l: float
    kit: str = "sky130A"
    corner: str = "tt"
    temp: float = 25

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise DeviceError(f"no benches for flavour {self.flavour!r} yet; built: {', '.join(FLAVOURS)}")
        if not (self.w > 0 and self.l > 0):
            raise DeviceError(f"W and L must be positive, not {self.w}/{self.l}")

    @property
    def key(self):
        return geometry_key(self.w, self.l)

    @property
    def vdd(self):
        return FLAVOURS[self.flavour][1]

    @property
    def label(self):
        return f"{self.flavour} W/L = {self.w:g}/{self.l:g}"

    @functools.cached_property
    def path(self):
        return library.library_path(self.kit)

    @functools.cached_property
    def sections(self):
        return library.mismatch_pair(self.path, self.corner)

    def models(self, mismatch):
        return _models(self.path, self.sections[0 if mismatch else 1].name, self.flavour)

    @functools.cached_property
    def sigma_vth(self):
        """Kit's threshold sigma in volts, from its delvto expression."""
        return threshold.sigma_vth(self.path, self.sections[0], self.flavour, self.w, self.l)

    def nominal_delvto(self, runner):
        """delvto in volts of the nominal device, which the kit's own expression need not set to zero."""
        return threshold.nominal_delvto(runner, self.models(False), self.flavour, self.w, self.l, vdd=self.vdd,
                                        temp=self.temp)

    @functools.cached_property
    def lmin_um(self):
        """Shortest length that the run-time model file's bins accept."""
        return library.shortest_lmin(self.models(False)) * 1e6

    def bias(self, runner):
        """Gate voltage at which gm/Id times the kit's threshold sigma is TARGET_SPREAD, on the nominal device."""
        gates = np.round(np.arange(0.2, self.vdd + 1e-9, GATE_STEP), 4)
        deck = benches._environment.get_template("bias.sp.j2").render(
            title=f"bias sweep {self.label}", temp=self.temp, vdd=f"{self.vdd:g}", gates=gates, flavour=self.flavour,
            w=f"{self.w:g}", l=f"{self.l:g}")
        values = runner.run(deck, self.models(False), [f"id{index}" for index in range(len(gates))])
        current = np.abs([values[f"id{index}"] for index in range(len(gates))])
        ratio = np.gradient(np.log(current), gates) * self.sigma_vth
        peak = int(np.argmax(ratio))
        above = np.nonzero(ratio[peak:] < TARGET_SPREAD)[0]
        if ratio[peak] < TARGET_SPREAD or not above.size:
            raise DeviceError(f"{self.label}: (gm/Id) sigma_vth never crosses {TARGET_SPREAD} in strong inversion")
        index = peak + int(above[0])
        share = (ratio[index - 1] - TARGET_SPREAD) / (ratio[index - 1] - ratio[index])
        return round(float(gates[index - 1] + share * (gates[index] - gates[index - 1])), 3)


@functools.cache
def _models(path, section_name, flavour):
    sections = library.read_sections(path)
    return library.model_file(path, sections[section_name], [flavour])


def parse_geometry(text):
    size = r"([+-]?(?:\d+(?:\.\d*)?|\.\d+))"
    found = re.fullmatch(rf"\s*{size}\s*/\s*{size}\s*", text or "")
    if not found:
        raise DeviceError(f"a geometry is W/L in um, such as 1/0.15, not {text!r}")
    w, l = float(found[1]), float(found[2])
    if not (w > 0 and l > 0):
        raise DeviceError(f"W and L must be positive, not {text!r}")
    return w, l
