"""A device flavour at one geometry, with its kit sections, model files and bench bias."""

import dataclasses
import functools
import re

import numpy as np

from swems import SwemsError, benches
from swems.kit import library, threshold

# flavours with benches: polarity, supply, and the complement that mirrors it in the OTA (None: an ideal mirror)
FLAVOURS = {"nfet_01v8": ("n", 1.8, "pfet_01v8_hvt"), "pfet_01v8_hvt": ("p", 1.8, "nfet_01v8"),
            "nfet_01v8_lvt": ("n", 1.8, "pfet_01v8_hvt"), "pfet_01v8": ("p", 1.8, "nfet_01v8"),
            "nfet_g5v0d10v5": ("n", 5.0, None), "special_nfet_01v8": ("n", 1.8, "pfet_01v8_hvt")}
# geometries that the first cells use, whose fits must reach the tighter acceptance
CELL_GEOMETRIES = {"nfet_01v8": ((0.42, 0.15), (0.64, 0.15), (0.65, 0.15), (1.0, 0.15)),
                   "pfet_01v8_hvt": ((0.42, 0.15), (0.64, 0.15), (0.75, 0.15), (1.0, 0.15)),
                   "special_nfet_01v8": ((0.36, 0.15),)}
# W/L of the complement that mirrors each flavour in the OTA. pfet_01v8_hvt runs the OTA at about a thirtieth of
# nfet_01v8's bench current, so its mirror is the long nfet_01v8, whose (gm/Id) sigma stays under 0.2 that far down.
# pfet_01v8 takes the long nfet_01v8 for the same reason; nfet_01v8_lvt and special_nfet_01v8 take the mirror of
# nfet_01v8.
MIRROR_GEOMETRY = {"nfet_01v8": (1.0, 0.15), "pfet_01v8_hvt": (1.0, 0.5), "nfet_01v8_lvt": (1.0, 0.15),
                   "pfet_01v8": (1.0, 0.5), "special_nfet_01v8": (1.0, 0.15)}
TARGET_SPREAD = 0.2
# A device of small threshold sigma would reach TARGET_SPREAD only in weak inversion, or never, so gm/Id stops
# here and the spread stays under a fifth.
GM_ID_CAP = 15.0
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
            raise DeviceError(f"no benches for flavour {self.flavour!r}; the flavours are {', '.join(FLAVOURS)}")
        if not (self.w > 0 and self.l > 0):
            raise DeviceError(f"W and L must be positive, not {self.w}/{self.l}")

    @property
    def key(self):
        return geometry_key(self.w, self.l)

    @property
    def vdd(self):
        return FLAVOURS[self.flavour][1]

    @property
    def polarity(self):
        return FLAVOURS[self.flavour][0]

    @property
    def complement(self):
        return FLAVOURS[self.flavour][2]

    @property
    def in_cells(self):
        return any(abs(w - self.w) < 1e-9 and abs(l - self.l) < 1e-9 for w, l in CELL_GEOMETRIES.get(self.flavour, ()))

    @functools.cached_property
    def mirror(self):
        """The complement device that mirrors this one in the OTA, or None for an ideal mirror."""
        if self.complement is None:
            return None
        return Device(self.complement, *MIRROR_GEOMETRY[self.flavour], kit=self.kit, corner=self.corner, temp=self.temp)

    @property
    def mirror_label(self):
        return self.mirror.label if self.mirror else "an ideal current mirror"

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
        """Run-time model file of this flavour and its complement, with mismatch on or off."""
        flavours = (self.flavour,) + ((self.complement,) if self.complement else ())
        return _models(self.path, self.sections[0 if mismatch else 1].name, flavours)

    @functools.cached_property
    def varied(self):
        """Parameters that the kit's mismatch draws for this flavour, such as delvto, or vth0, voff and toxe."""
        return threshold.varied(self.path, self.sections[0], self.flavour)

    @property
    def draw(self):
        """Instance parameter that reads a reference device's threshold draw: delvto where the kit draws it, else the
        operating point's vth, whose shift from the nominal device is the draw."""
        return "delvto" if "delvto" in self.varied else "vth"

    @functools.cached_property
    def sigma_vth(self):
        """Kit's threshold sigma in volts, from its delvto expression, or from the vth0 of its model card."""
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
        """Gate voltage at which gm/Id times the kit's threshold sigma is TARGET_SPREAD, or gm/Id is GM_ID_CAP where
        that comes first, on the nominal device."""
        gates = np.round(np.arange(0.2, self.vdd + 1e-9, GATE_STEP), 4)
        deck = benches._environment.get_template("bias.sp.j2").render(
            title=f"bias sweep {self.label}", temp=self.temp, vdd=f"{self.vdd:g}", vdd_value=self.vdd, gates=gates,
            flavour=self.flavour, polarity=self.polarity, w=f"{self.w:g}", l=f"{self.l:g}")
        values = runner.run(deck, self.models(False), [f"id{index}" for index in range(len(gates))])
        current = np.abs([values[f"id{index}"] for index in range(len(gates))])
        ratio = np.gradient(np.log(current), gates) * self.sigma_vth
        target = min(TARGET_SPREAD, GM_ID_CAP * self.sigma_vth)
        peak = int(np.argmax(ratio))
        above = np.nonzero(ratio[peak:] < target)[0]
        if ratio[peak] < target or not above.size:
            raise DeviceError(f"{self.label}: (gm/Id) sigma_vth never crosses {target:.3g} in strong inversion")
        index = peak + int(above[0])
        share = (ratio[index - 1] - target) / (ratio[index - 1] - ratio[index])
        return round(float(gates[index - 1] + share * (gates[index] - gates[index - 1])), 3)


    def current(self, runner, vgs):
        """Nominal drain current in A at |VGS| = vgs and |VDS| = VDD, which feeds sf, cg and the OTA's tail."""
        deck = benches._environment.get_template("bias.sp.j2").render(
            title=f"bias current {self.label}", temp=self.temp, vdd=f"{self.vdd:g}", vdd_value=self.vdd, gates=[vgs],
            flavour=self.flavour, polarity=self.polarity, w=f"{self.w:g}", l=f"{self.l:g}")
        return abs(runner.run(deck, self.models(False), ["id0"])["id0"])

    def bench_bias(self, runner, vgs):
        """Bias of every bench. The OTA runs at the smaller of this device's bench current and its mirror's, because
        pfet_01v8_hvt carries about a thirtieth of the current of nfet_01v8 at the same spread."""
        current = self.current(runner, vgs)
        ota = current if self.mirror is None else min(current, self.mirror.current(runner, self.mirror.bias(runner)))
        return benches.Bias(self.polarity, self.vdd, vgs, current, ota)


@functools.cache
def _models(path, section_name, flavours):
    sections = library.read_sections(path)
    return library.model_file(path, sections[section_name], list(flavours))


def parse_geometry(text):
    size = r"([+-]?(?:\d+(?:\.\d*)?|\.\d+))"
    found = re.fullmatch(rf"\s*{size}\s*/\s*{size}\s*", text or "")
    if not found:
        raise DeviceError(f"a geometry is W/L in um, such as 1/0.15, not {text!r}")
    w, l = float(found[1]), float(found[2])
    if not (w > 0 and l > 0):
        raise DeviceError(f"W and L must be positive, not {text!r}")
    return w, l
