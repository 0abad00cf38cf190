"""The stand-in Monte Carlo: the nominal device with up to three Gaussian sources a transistor."""

import dataclasses
import math

import numpy as np
import pandas as pd

from swems import SwemsError, benches
from swems.benches import Copy, Part
from swems.mismatch import card, seeds

SOURCES = ("sigma_l", "sigma_vgs", "sigma_id")


@dataclasses.dataclass
class Sources:
    """Sigmas in card units (nm, mV and a share of the drain current), and the drain share that follows the gate
    source, per volt of it."""

    sigma_l: float = 0.0
    sigma_vgs: float = 0.0
    sigma_id: float = 0.0
    coupling: float = 0.0

    def __post_init__(self):
        for name in SOURCES:
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise SwemsError(f"{name} must be a finite sigma of zero or more, not {value}")
        if not np.isfinite(self.coupling):
            raise SwemsError(f"the drain coupling must be finite, not {self.coupling}")


def fresh_draws(seed, count, devices=1):
    """{source: standard normal draws, a row a sample and a column a device}, the same for every evaluation."""
    table = seeds.draws(seed, count, len(SOURCES) * devices)
    return {name: table[:, column * devices:(column + 1) * devices] for column, name in enumerate(SOURCES)}


def bench_draws(name, seed, count):
    """Fresh draws of one bench: its devices of the flavour under test, and its mirror under 'mirror'."""
    spec = benches.bench(name)
    drawn = fresh_draws(seed, count, spec.units)
    if spec.mirror:
        drawn["mirror"] = fresh_draws(seed + 7919, count, 2)
    return drawn


def pair_gates(single_mv, w, l, common, difference):
    """Gate sources in volts of the two devices of a matched pair. The difference is drawn at the pair sigma, through
    the pair conversion, and the common part at the single sigma over root two, so each device keeps the single
    sigma and the two are independent."""
    pair_mv = card.pair_sigma(single_mv, w, l) / math.sqrt(w * l)
    shared = common * single_mv / math.sqrt(2.0)
    half = difference * pair_mv / 2
    return (shared + half) * 1e-3, (shared - half) * 1e-3


def _parts(flavour, w, l, sources, draws, index, shortest_um, gates=None):
    parts = []
    for device in range(draws["sigma_l"].shape[1]):
        length = l + sources.sigma_l * 1e-3 * draws["sigma_l"][index, device]
        if length < shortest_um:
            raise SwemsError(f"sample {index} draws L = {length:.5f} um, below the widened bin's {shortest_um:.5f} um; "
                             f"sigma_l of {sources.sigma_l:g} nm is too large for this many samples")
        gate = gates[device] if gates is not None else sources.sigma_vgs * 1e-3 * draws["sigma_vgs"][index, device]
        gate = float(f"{gate:.7g}")
        # the kit's threshold also moves mobility, which a gate source alone misses in strong inversion, so a drain
        # share follows the gate source
        drain = sources.sigma_id * draws["sigma_id"][index, device] + sources.coupling * gate
        parts.append(Part(flavour, w, round(float(length), 7), dvgs=gate,
                          did=float(f"{drain:.7g}") if sources.sigma_id or sources.coupling else None))
    return parts


def copies_for(device, name, sources, draws, first, count, mirror_sources=None):
    """Copies of one chunk with their drawn lengths, gate sources and drain sources."""
    spec = benches.bench(name)
    copies = []
    for index in range(first, first + count):
        gates = mirror_gates = None
        mirror = []
        ideal = spec.mirror and device.mirror is None
        if ideal:
            gates = pair_gates(sources.sigma_vgs, device.w, device.l, *draws["sigma_vgs"][index])
        elif spec.mirror:
            if mirror_sources is None:
                raise SwemsError(f"{name} needs the card entry of its mirror, {device.mirror.label}")
            gates = pair_gates(sources.sigma_vgs, device.w, device.l, *draws["sigma_vgs"][index])
            mirror_gates = pair_gates(mirror_sources.sigma_vgs, device.mirror.w, device.mirror.l,
                                      *draws["mirror"]["sigma_vgs"][index])
            mirror = _parts(device.mirror.flavour, device.mirror.w, device.mirror.l, mirror_sources, draws["mirror"],
                            index, device.mirror.lmin_um, mirror_gates)
        parts = _parts(device.flavour, device.w, device.l, sources, draws, index, device.lmin_um, gates)
        copies.append(Copy(f"c{index - first}", name, parts, mirror, ideal=ideal))
    return copies


def run(runner, device, bias, names, sources, draws, label="stand-in", mirror_sources=None):
    """DataFrame with a row per sample and bench: bench, sample and the bench's figures."""
    models = device.models(False)
    jobs, owners = [], []
    for name in names:
        spec = benches.bench(name)
        count = len(draws[name]["sigma_vgs"])
        per_chunk = max(1, benches.MAX_TRANSISTORS // spec.transistors)
        for first in range(0, count, per_chunk):
            size = min(per_chunk, count - first)
            copies = copies_for(device, name, sources, draws[name], first, size, mirror_sources)
            deck = benches.render(
                title=f"swems stand-in {device.label} {name} samples {first}-{first + size - 1}",
                models_line=".include models.spice", copies=copies, bias=bias, temp=device.temp)
            jobs.append((deck, models, benches.measures(copies)))
            owners.append((name, first, copies))
    results = runner.map(jobs, label)
    rows = []
    for (name, first, copies), values in zip(owners, results):
        rows += [{"bench": name, "sample": first + offset,
                  **{figure: values[f"{copy.tag}_{figure}"] for figure in copy.spec.figures}}
                 for offset, copy in enumerate(copies)]
    return pd.DataFrame(rows)


def spreads(frame):
    """{(bench, figure): (SD, mean)}."""
    found = {}
    for name, part in frame.groupby("bench", sort=False):
        for figure in benches.bench(name).figures:
            values = part[figure].to_numpy(dtype=float)
            found[(name, figure)] = (float(np.std(values, ddof=1)), float(np.mean(values)))
    return found
