"""The kit's mismatch Monte Carlo played back through the signed sensitivities. Each sample's delvto draws become
stand-in gate sources, the linear model predicts the sample's delay change, and the regression of the simulated
change on the prediction shows whether the model has the right sign and size."""

import math
import time
from pathlib import Path

import numpy as np

from swems.cell import netlist as cell_netlist, propagate, timing
from swems.cell.description import CellError
from swems.kit import library
from swems.spice.runner import ngspice_version

SCHEMA = 1
SAMPLES = 200
BASE_SEED = 9300
LIMITS = (0.8, 1.2)
# the delay of each output edge, which the playback judges
DELAYS = tuple(timing.TABLES[edge][0] for edge in timing.EDGES)
SHOW = "show m : delvto"
# ngspice's show prints at most this many characters of a device name
NAME_WIDTH = 21
SUBCIRCUIT = "kit_cell"


def copies(arcs, point):
    """One copy of the kit's cell for each arc and output edge at point (slew in ns, load in pF)."""
    slew, load = point
    found = []
    for arc in arcs:
        for edge in timing.EDGES:
            found.append(timing.Copy(f"k{len(found)}", arc, slew * 1e-9, load * 1e-12, (edge,), SUBCIRCUIT,
                                     text=f"{arc.name} output {edge} at {slew:g} ns and {load:g} pF"))
    return found


def instance(copy, transistor):
    return f"m.x_{copy.tag}.{transistor.name.lower()}.msky130_fd_pr__{transistor.flavour}"


def draw_keys(netlist, chosen):
    """{(copy tag, transistor): runner key of its delvto draw}. The names come cut to NAME_WIDTH, so a deck whose cut
    names would coincide is refused."""
    keys, seen = {}, {}
    for copy in chosen:
        for transistor in netlist.transistors:
            name = instance(copy, transistor)
            key = f"delvto:{name[:NAME_WIDTH]}"
            if key in seen:
                raise CellError(f"{seen[key]} and {name} both show as {name[:NAME_WIDTH]}, so their draws can't "
                                "be told apart")
            seen[key] = name
            keys[copy.tag, transistor.name] = key
    return keys


def deck(setup, chosen, window, label):
    """(deck, starts) of the kit's cell copies, with every transistor's delvto shown after the measures."""
    text, starts = timing.render(setup.cell, setup.netlist, chosen,
                                 [cell_netlist.subcircuit(setup.netlist, SUBCIRCUIT)], window,
                                 title=f"swems playback {label}", models_line=".include models.spice",
                                 vdd=setup.vdd, temp=setup.temp)
    lines = text.splitlines(keepends=True)
    ends = [number for number, line in enumerate(lines) if line.strip() == ".endc"]
    if len(ends) != 1:
        raise CellError(f"the deck of {label} has {len(ends)} .endc lines, not one")
    lines.insert(ends[0], SHOW + "\n")
    return "".join(lines), starts


def seeded(text, seed):
    head, _, rest = text.partition("\n")
    return f"{head} seed {seed}\n.option seed={seed}\n{rest}"


def model_files(setup):
    """(mismatch, nominal) model files of the cell's flavours, from the kit's tt pair."""
    path = library.library_path(setup.kit)
    mismatch, nominal = library.mismatch_pair(path, "tt")
    flavours = setup.netlist.flavours
    return library.model_file(path, mismatch, flavours), library.model_file(path, nominal, flavours)


def gate_sources(draws, nominals):
    """{transistor: stand-in gate source in volts} of one copy's delvto draws. BSIM4 adds delvto to the signed vth0,
    so for either polarity the source is minus the draw less the nominal section's delvto of the same instance."""
    found = {}
    for name, draw in draws.items():
        if name not in nominals:
            raise CellError(f"transistor {name} has no nominal delvto")
        nominal = nominals[name]
        if not (math.isfinite(draw) and math.isfinite(nominal)):
            raise CellError(f"transistor {name} has delvto {draw!r} against a nominal {nominal!r}")
        found[name] = -(draw - nominal)
    return found


def read_run(setup, chosen, keys, values, starts, what):
    """({tag: {table: seconds}}, {tag: {transistor: delvto}}) of one run; a missing or not finite draw raises."""
    try:
        figures = timing.read(chosen, values, starts, setup.vdd)
    except CellError as error:
        raise CellError(f"{what}: {error}") from None
    draws = {}
    for copy in chosen:
        draws[copy.tag] = {}
        for transistor in setup.netlist.transistors:
            key = keys[copy.tag, transistor.name]
            if key not in values:
                raise CellError(f"{what}: transistor {transistor.name} of copy {copy.tag} ({copy.arc.name}) has no "
                                "delvto draw")
            if not math.isfinite(values[key]):
                raise CellError(f"{what}: transistor {transistor.name} of copy {copy.tag} ({copy.arc.name}) has "
                                f"delvto {values[key]!r}")
            draws[copy.tag][transistor.name] = values[key]
    return figures, draws


def regression(predictions, delays):
    """(slope, intercept, correlation) of the delays on the predictions, by least squares."""
    predictions, delays = np.asarray(predictions, dtype=float), np.asarray(delays, dtype=float)
    if predictions.shape != delays.shape or predictions.ndim != 1:
        raise CellError(f"{predictions.size} predictions against {delays.size} delays")
    if predictions.size < 3:
        raise CellError(f"a regression needs 3 or more samples, not {predictions.size}")
    if not (np.all(np.isfinite(predictions)) and np.all(np.isfinite(delays))):
        raise CellError("a prediction or delay is not finite")
    if predictions.max() == predictions.min():
        raise CellError(f"the predictions have no spread; all {predictions.size} are {predictions[0]:.6g} s")
    if delays.max() == delays.min():
        raise CellError(f"the delays have no spread; all {delays.size} are {delays[0]:.6g} s")
    prediction_offsets, delay_offsets = predictions - predictions.mean(), delays - delays.mean()
    slope = float(prediction_offsets @ delay_offsets / (prediction_offsets @ prediction_offsets))
    intercept = float(delays.mean() - slope * predictions.mean())
    correlation = float(prediction_offsets @ delay_offsets
                        / math.sqrt((prediction_offsets @ prediction_offsets) * (delay_offsets @ delay_offsets)))
    return slope, intercept, correlation


def outside(slopes, limits=LIMITS):
    """Figures of {figure: slope} whose slope is not within limits, ends included, in the order given."""
    low, high = limits
    return [figure for figure, slope in slopes.items() if not low <= slope <= high]


def run(runner, setup, arcs, window, samples=SAMPLES, base_seed=BASE_SEED):
    """The playback record of arcs at the cell's grid point (cell.points[0]), both output edges of each."""
    if samples < 3:
        raise CellError(f"a playback needs 3 or more samples, not {samples}")
    cell = setup.cell
    point = tuple(cell.points[0])
    chosen = copies(arcs, point)
    keys = draw_keys(setup.netlist, chosen)
    label = f"{cell.name} {','.join(arc.name for arc in arcs)} at {point[0]:g} ns and {point[1]:g} pF"
    text, starts = deck(setup, chosen, window, label)
    wanted = timing.wanted(chosen) + list(keys.values())
    transient_op = propagate.takes_transient_op(chosen)
    mismatch_models, nominal_models = model_files(setup)

    # nominal run
    cpu, decks, hits = runner.cpu_seconds, runner.runs, runner.hits
    values = runner.run(text, nominal_models, wanted, transient_op)
    nominal_figures, nominal_draws = read_run(setup, chosen, keys, values, starts, f"{label}, nominal run")
    nominal = {"cpu_seconds": runner.cpu_seconds - cpu, "runs": runner.runs - decks, "cache_hits": runner.hits - hits}

    # sensitivities at the point
    sensitivity, cost = {}, {}
    for arc in arcs:
        cpu, decks, hits = runner.cpu_seconds, runner.runs, runner.hits
        sensitivity[arc.name] = propagate.run_points(runner, setup, arc, window, [point])[point]
        cost[arc.name] = {"cpu_seconds": runner.cpu_seconds - cpu, "runs": runner.runs - decks,
                          "cache_hits": runner.hits - hits}

    # kit Monte Carlo, one seed a run
    seeds = [base_seed + number for number in range(samples)]
    cpu, decks, hits, started = runner.cpu_seconds, runner.runs, runner.hits, time.time()
    results = runner.map([(seeded(text, seed), mismatch_models, wanted, transient_op) for seed in seeds],
                         f"{cell.name} playback")
    monte_carlo = {"samples": samples, "base_seed": base_seed, "cpu_seconds": runner.cpu_seconds - cpu,
                   "runs": runner.runs - decks, "cache_hits": runner.hits - hits, "wall_seconds": time.time() - started}
    sampled = [read_run(setup, chosen, keys, values, starts, f"{label}, seed {seed}")
               for seed, values in zip(seeds, results)]

    found = {}
    for copy in chosen:
        edge = copy.edges[0]
        table = timing.TABLES[edge][0]
        standin_nominal, per = sensitivity[copy.arc.name][table]
        slopes = {name: slope for name, (slope, _) in per.items()}
        predictions, delays = [], []
        for (figures, draws), seed in zip(sampled, seeds):
            gates = gate_sources(draws[copy.tag], nominal_draws[copy.tag])
            missing = sorted(set(slopes) - set(gates))
            if missing:
                raise CellError(f"{label}, seed {seed}: copy {copy.tag} has no gate source of {', '.join(missing)}")
            predictions.append(sum(slopes[name] * gates[name] for name in slopes))
            delays.append(figures[copy.tag][table] - nominal_figures[copy.tag][table])
        try:
            slope, intercept, correlation = regression(predictions, delays)
        except CellError as error:
            raise CellError(f"{copy.arc.name} {table}: {error}") from None
        found.setdefault(copy.arc.name, {"sensitivity": cost[copy.arc.name], "tables": {}})["tables"][table] = {
            "edge": edge, "copy": copy.tag, "point": list(point), "samples": samples, "seeds": seeds,
            "slope": slope, "intercept_s": intercept, "correlation": correlation,
            "kit_nominal_s": nominal_figures[copy.tag][table], "standin_nominal_s": standin_nominal,
            "slope_s_per_v": slopes, "nominal_delvto_v": nominal_draws[copy.tag],
            "predictions_s": predictions, "delay_changes_s": delays}
    return {"schema": SCHEMA, "cell": cell.name, "ngspice": ngspice_version(), "kit": setup.kit, "vdd": setup.vdd,
            "temp": setup.temp, "point": list(point), "half_window_s": window.half, "limits": list(LIMITS),
            "nominal": nominal, "monte_carlo": monte_carlo, "arcs": found}


def slopes_of(data):
    """{figure: slope} of a playback record, in arc and edge order."""
    return {f"{arc.lower()}_{table}": entry["slope"] for arc, found in data["arcs"].items()
            for table, entry in found["tables"].items()}


def record_path(build, cell_name):
    return Path(build) / "cells" / cell_name / "playback.json"
