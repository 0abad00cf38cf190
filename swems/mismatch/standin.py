"""The stand-in Monte Carlo: the nominal device with up to three Gaussian sources a transistor."""

import dataclasses

import numpy as np
import pandas as pd

from swems import SwemsError, benches
from swems.benches import FIGURES, Copy
from swems.mismatch import seeds

SOURCES = ("sigma_l", "sigma_vgs", "sigma_id")


@dataclasses.dataclass
class Sources:
    """Sigmas in card units: nm, mV and a share of the drain current."""

    sigma_l: float = 0.0
    sigma_vgs: float = 0.0
    sigma_id: float = 0.0

    def __post_init__(self):
        for name in SOURCES:
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise SwemsError(f"{name} must be a finite sigma of zero or more, not {value}")


def fresh_draws(seed, count):
    """{source: standard normal draws}, the same for every evaluation of one fit."""
    table = seeds.draws(seed, count, len(SOURCES))
    return {name: table[:, column] for column, name in enumerate(SOURCES)}


def copies_for(load, sources, draws, l_um, first, count, shortest_um=0.0):
    """Copies of one chunk with their drawn length, gate source and drain source."""
    copies = []
    for index in range(first, first + count):
        length = l_um + sources.sigma_l * 1e-3 * draws["sigma_l"][index]
        if length < shortest_um:
            raise SwemsError(f"sample {index} draws L = {length:.5f} um, below the widened bin's {shortest_um:.5f} um; "
                             f"sigma_l of {sources.sigma_l:g} nm is too large for this many samples")
        gate = sources.sigma_vgs * 1e-3 * draws["sigma_vgs"][index]
        drain = sources.sigma_id * draws["sigma_id"][index]
        copies.append(Copy(f"c{index - first}", load, round(float(length), 7), dvgs=float(f"{gate:.7g}"),
                           did=float(f"{drain:.7g}") if sources.sigma_id else None))
    return copies


def run(runner, device, vgs, loads, sources, draws, label="stand-in"):
    """DataFrame with a row per sample and load: load, sample, gm, rout, av."""
    models = device.models(False)
    jobs, owners = [], []
    for load in loads:
        benches.variant(load)
        count = len(draws[load]["sigma_vgs"])
        for first in range(0, count, benches.MAX_TRANSISTORS):
            size = min(benches.MAX_TRANSISTORS, count - first)
            copies = copies_for(load, sources, draws[load], device.l, first, size, device.lmin_um)
            deck = benches.render_cs(
                title=f"swems stand-in {device.label} cs R_D {load} samples {first}-{first + size - 1}",
                models_line=".include models.spice", flavour=device.flavour, w=device.w, vgs=vgs, copies=copies,
                vdd=device.vdd, temp=device.temp)
            jobs.append((deck, models, benches.measures(copies)))
            owners.append((load, first, copies))
    results = runner.map(jobs, label)
    rows = []
    for (load, first, copies), values in zip(owners, results):
        rows += [{"load": load, "sample": first + offset, **{figure: values[f"{copy.tag}_{figure}"] for figure in FIGURES}}
                 for offset, copy in enumerate(copies)]
    return pd.DataFrame(rows)


def spreads(frame):
    """{(load, figure): (SD, mean)}."""
    found = {}
    for load, part in frame.groupby("load", sort=False):
        for figure in FIGURES:
            values = part[figure].to_numpy(dtype=float)
            found[(load, figure)] = (float(np.std(values, ddof=1)), float(np.mean(values)))
    return found
