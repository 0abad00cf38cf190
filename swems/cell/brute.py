"""The brute force that the propagation replaces: the kit's own mismatch Monte Carlo of every grid point, each sample
a fresh parse of the kit's library."""

import time

import numpy as np

from swems.cell import netlist as cell_netlist, timing
from swems.cell.description import CellError
from swems.kit import library

SAMPLES = 200
BASE_SEED = 9100


def copies(cell, arc):
    """(copy, (slew index, load index)) of every node of the arc's index and output edge."""
    found = []
    slews, loads = cell.index(arc.name)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for edge in timing.EDGES:
                found.append((timing.Copy(f"g{i}_{j}{edge[0]}", arc, slew * 1e-9, load * 1e-12, (edge,), "kit_cell"),
                              (i, j)))
    return found


def run(runner, setup, arc, window, samples=SAMPLES, base_seed=BASE_SEED):
    """{(slew index, load index): {table: SD in seconds}} of the kit's mismatch Monte Carlo, with its CPU seconds and
    deck count."""
    if samples < 2:
        raise CellError(f"a Monte Carlo needs 2 or more samples, not {samples}")
    path = library.library_path(setup.kit)
    section = library.mismatch_pair(path, "tt")[0]
    points = copies(setup.cell, arc)
    chosen = [copy for copy, _ in points]
    where = {copy.tag: key for copy, key in points}
    text, starts = timing.render(setup.cell, setup.netlist, chosen, [cell_netlist.subcircuit(setup.netlist, "kit_cell")],
                                 window, title=f"swems brute force {setup.cell.name} {arc.name}",
                                 models_line=f".lib {path} {section.name}", vdd=setup.vdd, temp=setup.temp)
    head, _, rest = text.partition("\n")
    jobs = [(f"{head} seed {base_seed + number}\n.option seed={base_seed + number}\n{rest}", "",
             timing.wanted(chosen)) for number in range(samples)]
    cpu, decks, started = runner.cpu_seconds, runner.runs, time.time()
    results = runner.map(jobs, f"{setup.cell.name} {arc.name} brute force")
    figures = {}
    for values in results:
        for tag, found in timing.read(chosen, values, starts, setup.vdd).items():
            for table, value in found.items():
                figures.setdefault((where[tag], table), []).append(value)
    grid = {}
    for (key, table), values in figures.items():
        grid.setdefault(key, {})[table] = float(np.std(values, ddof=1))
    return grid, runner.cpu_seconds - cpu, runner.runs - decks, time.time() - started
