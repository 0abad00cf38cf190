"""The swems command."""

import argparse
import dataclasses
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from swems import SwemsError, benches, counted, files
from swems.benches import BENCHES
from swems.kit import library
from swems.mismatch import card, fit, law, reference, standin, stats, switching
from swems.mismatch.device import Device, parse_geometry
from swems.spice.runner import TRANSIENT_OP, Runner, ngspice_version

PREDICT_SAMPLES = 20000
PREDICT_SEED = 3000
CHECK_SAMPLES = 2000
CHECK_LIMIT = 0.10


def _device(args):
    return _device_at(args.flavour, *parse_geometry(args.geometry), args.kit)


def _device_at(flavour, w, l, kit):
    """The device, refused before any run where no bin of the flavour in the kit holds W/L."""
    device = Device(flavour, w, l, kit=kit)
    library.check_geometry(device.sections[1], flavour, w, l)
    return device


def _runner(args):
    return Runner(args.build, workers=args.jobs or _jobs_of_environment(), progress=not args.quiet)


def _jobs_of_environment():
    text = os.environ.get("SWEMS_JOBS", "").strip()
    if not text:
        return None
    try:
        return _count(text)
    except argparse.ArgumentTypeError as error:
        raise SwemsError(f"SWEMS_JOBS: {error}") from None


def _reference_path(args, device, seed=None, samples=None):
    if getattr(args, "reference", None):
        path = Path(args.reference)
        reference.record_path(path)
        return path
    seed = args.seed if seed is None else seed
    samples = args.samples if samples is None else samples
    return Path(args.build, "reference", reference.file_name(device.flavour, device.key, seed, samples))


def command_bias(args):
    device = _device(args)
    print(f"vgs = {device.bias(_runner(args)):.3f}")


def command_reference(args):
    device, runner = _device(args), _runner(args)
    names = _names(args)
    path = _reference_path(args, device)
    # a second command of the same seed waits here and then takes every run from the cache
    with files.locked(path):
        vgs = device.bias(runner)
        bias = device.bench_bias(runner, vgs)
        started = time.time()
        frame = reference.run(runner, device, bias, names, samples=args.samples, base_seed=args.seed)
        reference.save(frame, path, {"flavour": device.flavour, "kit": device.kit, "w": device.w, "l": device.l,
                                     "vgs": vgs, "current": bias.current, "ota_current": bias.ota_current,
                                     "mirror": device.mirror_label, "draw": device.draw,
                                     "seed": args.seed, "samples": args.samples, "benches": names})
    _record(args, device, "reference", args.seed,
            {"wall_seconds": time.time() - started, "cpu_seconds": runner.cpu_seconds, "decks": runner.runs,
             "cache_hits": runner.hits, "samples": args.samples, "seed": args.seed, "vgs": vgs, "workers": runner.workers,
             "file": str(path)})
    print(f"{args.samples} samples of each of {len(names)} benches of {device.label} at |VGS| = {vgs:.3f} V "
          f"written to {path}")


def _record(args, device, step, seed, values, keep=False):
    """Run record of one device, a table a step and a reference seed; keep leaves a table that is there alone."""
    path = Path(args.build, "runs", f"{device.flavour}_{device.key}.json")
    with files.locked(path):
        known = {}
        if path.is_file():
            try:
                known = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise SwemsError(f"{path} is not readable JSON: {error}") from None
        if not (keep and str(seed) in known.get(step, {})):
            known.setdefault(step, {})[str(seed)] = values
        files.write_atomic(path, json.dumps(known, indent=1, sort_keys=True) + "\n")


def _card_to_write(args, device):
    """Path of the card that fit will write, refused before any run when it holds another flavour or kit."""
    path = Path(args.card or Path("cards", f"{device.flavour}.toml"))
    if path.exists():
        card.read_own(path, device.flavour, device.kit)
    return path


def command_fit(args):
    device, runner = _device(args), _runner(args)
    card_path = _card_to_write(args, device)
    vgs = device.bias(runner)
    path = _reference_path(args, device)
    reused = path.is_file()
    if not reused:
        command_reference(args)
    frame, seed = reference.load_for(path, device, vgs)
    if reused:
        _record(args, device, "reference", seed, {"reused": True, "samples": args.samples, "seed": seed, "vgs": vgs,
                                                  "file": str(path)}, keep=True)
    chunks = frame["chunk"].nunique()
    cpu_before = runner.cpu_seconds
    accept = fit.ACCEPT_CELL if device.in_cells else fit.ACCEPT
    bias = device.bench_bias(runner, vgs)
    if device.draw == "delvto":
        fitter = fit.Fitter(runner, device, bias, frame, nominal_delvto=device.nominal_delvto(runner), accept=accept)
    else:
        # the kit draws inside the model card, so each reference device's draw is its op vth less the nominal one
        names = [name for name in dict.fromkeys(frame["bench"]) if not benches.bench(name).mirror]
        nominal = reference.nominal_draws(runner, device, bias, names)
        fitter = fit.Fitter(runner, device, bias, frame, accept=accept, nominal_draws=nominal,
                            draw_sigma=reference.draw_sigma(frame, nominal))
    result = fitter.run()
    result.reference_seed, result.ngspice, result.kit_varies = seed, ngspice_version(), tuple(device.varied)
    details = {
        "cpu_seconds": runner.cpu_seconds - cpu_before, "wall_seconds": result.seconds, "evaluations": result.evaluations,
        "workers": runner.workers,
        "stage_one": {"sources": vars(result.stage_one.sources), "note": result.stage_one.note},
        "stage_two": {"sources": vars(result.stage_two.sources), "note": result.stage_two.note},
        "checked": {stage: {fit.name_of(key): error for key, error in errors.items()}
                    for stage, errors in result.checked.items()},
        "means": {fit.name_of(key): error for key, error in result.means.items()},
        "bands": _bands(frame), "misses": [[fit.name_of(key), error, kind] for key, error, kind in result.misses],
        "fit_benches": list(fitter.fit_benches), "fitted_benches": list(result.fitted),
        "left_out": {name: [figure, error] for name, (figure, error) in result.left_out.items()},
        "predicted_benches": fitter.predicted_names(), "accept": accept,
        "history": [[*dataclasses.astuple(sources), size, ",".join(names)] for sources, size, names in fitter.history],
        "scales": fitter.scales(),
        "variance_shares": _shares_record(fitter.shares),
        "chunks": int(chunks), "vgs": vgs, "sigma_vth_kit_mv": device.sigma_vth * 1e3, "reference_seed": seed,
        "nominal_delvto_mv": result.nominal_delvto_mv, "draw": device.draw, "draw_sigma_mv": result.draw_sigma_mv,
        "kit_varies": device.varied,
        "reference": str(path),
    }
    _record(args, device, "fit", seed, details)
    lines = [f"  {fit.name_of(key)}: SD error {error:+.2%} ({kind})" for key, error, kind in result.misses]
    if result.failed:
        raise fit.FitError(f"{device.label} misses the acceptance ({accept:.1%} fitted, {fit.ACCEPT:.1%} predicted), so "
                           f"no card entry is written:\n" + "\n".join(lines))
    if lines:
        print(f"{device.label}: benches left out of the card entry, with their figures over the acceptance:\n"
              + "\n".join(lines), file=sys.stderr)
    run = f"swems fit {device.flavour} {device.w:g}/{device.l:g}"
    entry = card.entry_of(result, run)
    card.write(card_path, device.flavour, device.kit, device.key, entry)
    print(card.render(device.flavour, device.kit, {device.key: entry}))
    print(f"card written to {card_path}", file=sys.stderr)


def _shares_record(shares):
    """{source: {figure: variance}} of the fit's one-source runs; runs of one source on two bench sets share draws,
    so they merge."""
    found = {}
    for (source, coupling, _), values in shares.items():
        name = source if not coupling else f"{source} coupled {coupling:.6g}"
        found.setdefault(name, {}).update({fit.name_of(key): value for key, value in values.items()})
    return found


def _bands(frame):
    found = {}
    for name, part in frame.groupby("bench"):
        for figure in benches.bench(name).figures:
            low, high = stats.bootstrap_band(part[figure].to_numpy(dtype=float))
            found[f"{name}_{figure}"] = {"low": low, "high": high, "sd": stats.sd(part[figure]),
                                         "mean": float(part[figure].mean())}
    return found


def _mirror_sources(args, device, names):
    """Stand-in sources of the OTA's mirror, from the complement's card, when an OTA is among the benches."""
    if not any(benches.bench(name).mirror for name in names) or device.mirror is None:
        return None
    mirror = device.mirror
    path = Path(args.mirror_card or Path("cards", f"{mirror.flavour}.toml"))
    try:
        chosen = card.read_own(path, mirror.flavour, device.kit)
        return card.sources_of(card.geometry(chosen, mirror.w, mirror.l)[1])
    except card.CardError as error:
        raise card.CardError(f"ota5 needs the card entry of its mirror, {mirror.label}: {error}") from None


def _predicted(device, runner, entry, samples, seed, names, mirror_sources):
    draws = {name: standin.bench_draws(name, seed + 100 * index, samples) for index, name in enumerate(names)}
    bias = device.bench_bias(runner, entry["vgs"])
    frame = standin.run(runner, device, bias, names, card.sources_of(entry), draws, label=f"predict {device.label}",
                        mirror_sources=mirror_sources)
    return standin.spreads(frame)


def _names(args, entry=None):
    """Benches asked for, by default those that the card entry holds."""
    if getattr(args, "benches", None):
        names = args.benches.split(",")
    elif entry is not None and entry.get("benches"):
        names = entry["benches"].split(",")
    else:
        names = list(BENCHES)
    for name in names:
        try:
            benches.bench(name)
        except benches.BenchError as error:
            raise SwemsError(str(error)) from None
    return names


def _card_entry(args, device):
    chosen = card.read(args.card)
    if chosen["flavour"] != device.flavour:
        raise card.CardError(f"{args.card} is the card of {chosen['flavour']}, not {device.flavour}")
    key, entry = card.geometry(chosen, device.w, device.l)
    _same_corner(entry)
    return entry


def _same_corner(entry):
    """Refuses a signoff corner whose supply or temperature differs from the card's fit."""
    for name, value in (("SIGNOFF_VDD", entry.get("vdd")), ("SIGNOFF_TEMP", entry.get("temp"))):
        if os.environ.get(name) and value is not None and abs(float(os.environ[name]) - value) > 1e-9:
            raise card.CardError(f"the card was fitted at {name[8:].lower()} {value:g}, and this corner asks for {os.environ[name]}")


def _same_corners(card_table, sets):
    """Refuses a law at a signoff corner that differs from the fit of any of the card's sets."""
    for entry in card_table.get(sets, {}).values():
        _same_corner(entry)


def command_predict(args):
    device, runner = _device(args), _runner(args)
    if args.law:
        chosen = card.read_own(args.card, device.flavour, device.kit)
        _same_corners(chosen, "geometry")
        entry = law.predict(chosen, device.w, device.l)
    else:
        entry = _card_entry(args, device)
    names = _names(args, entry)
    mirror_sources = _mirror_sources(args, device, names)
    source = "the scaling law of" if args.law else "its entry in"
    print(f"bench set of {device.label} from {source} {args.card}", file=sys.stderr)
    if args.law:
        # the law's geometry is biased by the same rule as a fit
        entry["vgs"] = device.bias(runner)
    found = _predicted(device, runner, entry, args.samples, args.seed, names, mirror_sources)
    for key, (sd, mean) in found.items():
        print(f"{fit.name_of(key)}_sd = {sd:.8g}")
        print(f"{fit.name_of(key)}_mean = {mean:.8g}")


def command_check(args):
    """Own check: the card's predictions against the project's own reference."""
    device, runner = _device(args), _runner(args)
    entry = _card_entry(args, device)
    names = _names(args, entry)
    path = _reference_path(args, device, seed=entry["reference_seed"], samples=entry["samples"])
    frame, _ = reference.load_for(path, device, entry["vgs"])
    target = fit.reference_spreads(frame, names)
    mirror_sources = _mirror_sources(args, device, names)
    # the pair row reads only the reference, so a reference without draws is refused before any run
    pair = pair_error(entry, frame) if args.pair else None
    print(f"bench set of {device.label} from its entry in {args.card}", file=sys.stderr)
    found = _predicted(device, runner, entry, args.samples, args.seed, names, mirror_sources)
    errors = {fit.name_of(key): error for key, error in fit.errors_of(found, target).items()}
    if args.pair:
        errors["pair"] = pair
    for name, error in errors.items():
        print(f"{name}_own_error_pct = {100 * error:.4f}")
    misses = fit.accepted(errors, CHECK_LIMIT)
    if misses:
        name, error = misses[0]
        print(f"PREDICTION MISS: {counted(len(misses), 'figure')} over {CHECK_LIMIT:.0%}, worst {name} at {error:+.2%}")
        return 0 if args.figures else 1
    print(f"all {len(errors)} figures within {CHECK_LIMIT:.0%} of the own reference")
    return 0


def pair_error(entry, frame):
    """The card's pair sigma, through the pair conversion, against the kit's own threshold draw differences of sample
    pairs (delvto, or the op vth where the kit draws inside the model card)."""
    column = f"{reference.draw_of(frame)}0"
    differences = []
    for name, part in frame.groupby("bench"):
        if benches.bench(name).transistors != 1:
            continue
        draws = part.sort_values("sample")[column].to_numpy(dtype=float)
        count = len(draws) // 2 * 2
        differences.append(draws[0:count:2] - draws[1:count:2])
    measured = stats.sd(np.concatenate(differences)) * 1e3
    predicted = card.pair_sigma(entry["sigma_vgs_mv"], entry["w"], entry["l"]) / np.sqrt(entry["w"] * entry["l"])
    return stats.sd_error(predicted, measured)


def command_law(args):
    path = Path(args.card or Path("cards", f"{args.flavour}.toml"))
    laws = card.write_laws(path, args.flavour, args.kit, law.fit, law.reasons)
    if laws:
        print("\n".join(card.render_laws(laws)))
    for key, reason in law.reasons(card.read(path)).items():
        print(f"no law {key}: {reason}", file=sys.stderr)
    if args.flavour in law.HELD_OUT:
        w, l = law.HELD_OUT[args.flavour]
        key = law.length_key(law.length_bin(args.flavour, l, args.kit)[0])
        if key in laws and "held_out_w" not in laws[key]:
            print(f"law {key} has no held-out entry: fit {args.flavour} {w:g}/{l:g} to measure its error",
                  file=sys.stderr)
    print(f"law tables written to {path}: {', '.join(laws) or 'none'}", file=sys.stderr)


def command_deck(args):
    device = _device(args)
    runner = _runner(args)
    text = signoff_deck(device, device.bench_bias(runner, device.bias(runner)), _names(args))
    files.write_atomic(args.out, text)
    print(f"deck written to {args.out}", file=sys.stderr)


def signoff_deck(device, bias, names=tuple(BENCHES)):
    copies = reference.every_bench(device, names)
    which = "every bench" if list(names) == list(BENCHES) else ", ".join(names)
    return benches.render(
        title=f"swems signoff bench {device.label}, {which}; generated by swems deck",
        models_line='.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm', copies=copies, bias=bias,
        temp=None)


# switching sets

def _switching_reference_path(args, device, seed=None, samples=None):
    if getattr(args, "reference", None):
        return Path(args.reference)
    seed = args.seed if seed is None else seed
    samples = args.samples if samples is None else samples
    return Path(args.build, "reference", switching.file_name(device.flavour, device.key, seed, samples))


def command_switch_reference(args):
    _switching_reference(args, _device(args), _runner(args))


def _switching_reference(args, device, runner):
    path = _switching_reference_path(args, device)
    if path.suffix != ".csv":
        raise switching.SwitchingError(f"a switching reference file ends in .csv, not {path.name!r}")
    with files.locked(path):
        started = time.time()
        frame = switching.reference(runner, device, args.samples, args.seed)
        switching.save(frame, path, {"flavour": device.flavour, "kit": device.kit, "w": device.w, "l": device.l,
                                     "draw": device.draw, "seed": args.seed, "samples": args.samples})
    _record(args, device, "switching_reference", args.seed,
            {"wall_seconds": time.time() - started, "cpu_seconds": runner.cpu_seconds, "decks": runner.runs,
             "cache_hits": runner.hits, "samples": args.samples, "workers": runner.workers, "file": str(path)})
    print(f"{args.samples} kit samples of {device.label} at {len(switching.BIASES)} biases written to {path}")


def command_switch_fit(args):
    device, runner = _device(args), _runner(args)
    card_path = _card_to_write(args, device)
    entry = fit_switching_set(args, device, runner, card_path,
                              f"swems switch-fit {device.flavour} {device.w:g}/{device.l:g}")
    print(card.render(device.flavour, device.kit, {}, switching_tables={device.key: entry}))


def fit_switching_set(args, device, runner, card_path, run):
    """The switching reference of device where its file is missing, then its fit, written into the card under the
    card's lock and by a rename; returns the entry. A miss is written to the card as the reason the geometry has no
    set, and raised with the set's errors. args holds build, reference, seed and samples, as swems switch-fit takes
    them."""
    path = _switching_reference_path(args, device)
    if not path.is_file():
        _switching_reference(args, device, runner)
    frame, seed = switching.load(path, device)
    bench_entry = None
    if card_path.is_file():
        known = card.read_own(card_path, device.flavour, device.kit)
        if device.key in known["geometry"]:
            bench_entry = known["geometry"][device.key]
    cpu_before = runner.cpu_seconds
    result = switching.fit(runner, device, frame, seed, bench_entry)
    _record(args, device, "switching_fit", seed,
            {"cpu_seconds": runner.cpu_seconds - cpu_before, "wall_seconds": result.seconds, "workers": runner.workers,
             "coefficients": result.coefficients, "errors": result.errors, "gate_only": result.gate_only,
             "bench_set": result.bench_set, "sigma_mv": result.sigma_mv, "reference": str(path), "run": run})
    if result.misses:
        reason = switching.miss_text(result)
        card.write_switching(card_path, device.flavour, device.kit, device.key, miss=reason)
        raise switching.SwitchingError(f"{device.label}: {reason}; the miss is written to {card_path}, and cells that "
                                       "use this geometry are refused")
    entry = switching.entry_of(result, run, ngspice_version())
    card.write_switching(card_path, device.flavour, device.kit, device.key, entry)
    name, error = result.worst_fit
    judged, judged_error = result.worst_judged
    print(f"switching set of {device.label} written to {card_path}: worst fit bias {name} {error:+.2%}, worst judged "
          f"bias {judged} {judged_error:+.2%}", file=sys.stderr)
    return entry


def _switching_entry(args, device):
    """The switching set that a command reads: the card's own at W/L, or its law's."""
    chosen = card.read_own(args.card, device.flavour, device.kit)
    if args.law:
        _same_corners(chosen, "switching")
        entry = switching.law_entry(chosen, device.w, device.l, law.HELD_OUT.get(device.flavour), law.MIN_WIDTHS,
                                    lambda l: law.length_bin(device.flavour, l, device.kit),
                                    lambda w, l: law.sigma_kit(device.flavour, w, l, device.kit))
        widths = ", ".join(f"{width:g}" for width in entry["widths"])
        print(f"switching set of {device.label} from the switching law of {args.card}, widths {widths} um",
              file=sys.stderr)
        return entry
    key, entry = card.switching_set(chosen, device.w, device.l)
    _same_corner(entry)
    print(f"switching set of {device.label} from its entry in {args.card}", file=sys.stderr)
    return entry


def command_switch_predict(args):
    device, runner = _device(args), _runner(args)
    entry = _switching_entry(args, device)
    found = switching.predict(runner, device, entry["sigma_vgs_mv"], entry["share"], args.nodes)
    for name, (sd, mean) in found.items():
        print(f"id_{name}_sd = {sd:.8g}")
        print(f"id_{name}_mean = {mean:.8g}")


def _cell_arcs(args):
    from swems.cell import description

    cell = description.load(description.cell_path(args.cell, args.cells))
    arcs = [cell.arc(name) for name in args.arcs.split(",")] if args.arcs else list(cell.arcs)
    return cell, arcs


def _missing_sets(args, cell, runner):
    """Fits the switching set of every geometry of the cell that its card lacks, or refuses them with --no-fit."""
    from swems.cell import netlist as cell_netlist, propagate

    missing = propagate.missing_sets(cell_netlist.read(cell.name, kit=args.kit), args.cards)
    if not missing:
        return
    names = [f"{flavour} W/L = {w:g}/{l:g} ({', '.join(labels)})" for flavour, w, l, labels in missing]
    if args.no_fit:
        commands = [f"{name}, which swems switch-fit {flavour} {w:g}/{l:g} --card "
                    f"{Path(args.cards, flavour + '.toml')} fits" for name, (flavour, w, l, _) in zip(names, missing)]
        raise SwemsError(f"{cell.name}: {counted(len(missing), 'geometry', 'geometries')} "
                         f"{'has' if len(missing) == 1 else 'have'} no switching set, and --no-fit leaves "
                         f"{'it' if len(missing) == 1 else 'them'} so: " + "; ".join(commands)
                         + "; or run swems cell without --no-fit")
    for name, (flavour, w, l, _) in zip(names, missing):
        device = _device_at(flavour, w, l, args.kit)
        print(f"{cell.name}: {name} has no switching set in {Path(args.cards, flavour + '.toml')}; running its "
              "switching reference and fit as swems switch-fit would", file=sys.stderr)
        fitting = argparse.Namespace(**{**vars(args), "reference": None, "seed": switching.BASE_SEED,
                                        "samples": switching.SAMPLES})
        try:
            fit_switching_set(fitting, device, runner, Path(args.cards, f"{flavour}.toml"),
                              f"swems cell {cell.name}, as swems switch-fit {flavour} {w:g}/{l:g}")
        except switching.SwitchingError as error:
            raise SwemsError(f"{cell.name} stops: {error}") from None


def command_cell(args):
    from swems.cell import description, netlist as cell_netlist, propagate, refine, truth

    if args.refine and args.validation_nodes:
        raise SwemsError("--refine chooses a whole index, and --validation-nodes runs part of the committed one; "
                         "give one of them")
    cell, arcs = _cell_arcs(args)
    runner = _runner(args)
    cell_netlist.check_grid(cell, cell_netlist.kit_range(cell.name, kit=args.kit))
    _missing_sets(args, cell, runner)
    setup = propagate.setup(cell, args.cards, args.kit)
    truth.check(runner, cell, setup.netlist, setup.models, setup.vdd, setup.temp)
    print(f"{cell.name}: the transistor netlist gives the function at all {2 ** len(cell.inputs)} input vectors",
          file=sys.stderr)
    # the pins first, because a three-state output's decks take its capacitance off their load index
    _save_pins(args, setup, runner)
    noted = len(runner.noted)
    window = propagate.window(runner, setup, cell.arcs)
    window_starts = _transient_op_starts(runner, noted)
    run = (f"swems cell {cell.name} --cards {args.cards}" + (" --refine" if args.refine else "")
           + (" --validation-nodes" if args.validation_nodes else ""))
    for arc in arcs:
        cpu, decks, hits, started = runner.cpu_seconds, runner.runs, runner.hits, time.time()
        noted = len(runner.noted)
        if args.refine:
            result, points = refine.run_arc(runner, setup, arc, window,
                                            say=lambda text: print(f"{arc.name} {text}", file=sys.stderr))
            index = result.index
            found = refine.record(setup, arc, result, points, run, runner.cpu_seconds - cpu, runner.runs - decks)
            propagate.save(refine.record_path(args.build, cell.name, arc.name), found)
            _print_worst_middles(arc, found)
            description.write_indexes(cell.path, {arc.name: index}, run)
            print(f"{arc.name}: index of {len(index[0])} slews by {len(index[1])} loads written to {cell.path}",
                  file=sys.stderr)
        else:
            index = cell.validation_index(arc.name) if args.validation_nodes else cell.index(arc.name)
            points = propagate.run_arc(runner, setup, arc, window, index)
        data = propagate.record(setup, arc, index, points, window, run, ngspice_version(), runner.cpu_seconds - cpu,
                                runner.runs - decks)
        data["wall_seconds"], data["cache_hits"] = time.time() - started, runner.hits - hits
        data["transient_op_starts"] = window_starts + _transient_op_starts(runner, noted)
        path = propagate.record_path(args.build, cell.name, arc.name)
        propagate.save(path, data)
        _say_transient_op_starts(arc.name, data["transient_op_starts"], path)
        for table in propagate.arc_tables(arc):
            sigma = np.array(data["tables"][table]["sigma"]) * 1e12
            print(f"{arc.name} {table} sigma {sigma.min():.4g} to {sigma.max():.4g} ps")
        print(f"{arc.name}: {counted(data['decks'], 'deck')} of {data['runs_per_point']} copies run and "
              f"{data['cache_hits']} taken from the cache, {data['cpu_seconds']:.0f} s of CPU, written to {path}",
              file=sys.stderr)


def _save_pins(args, setup, runner):
    """The capacitance of each three-state output with its driver off, for the Liberty, in BUILD/cells/CELL/pins.json."""
    from swems.cell import pins, propagate

    cell = setup.cell
    if not cell.three_states:
        return
    found = pins.measure_cell(runner, setup)
    path = pins.record_path(args.build, cell.name)
    propagate.save(path, {"cell": cell.name, "run": f"swems cell {cell.name} --cards {args.cards}",
                          "ngspice": ngspice_version(), "vdd": setup.vdd, "temp": setup.temp, "pins": found})
    for pin, measured in found.items():
        print(f"{cell.name}: {pin} takes {measured['capacitance'] * 1e15:.4g} fF with the driver off (rise "
              f"{measured['rise_capacitance'] * 1e15:.4g} fF, fall {measured['fall_capacitance'] * 1e15:.4g} fF), "
              f"written to {path}; its load index is the net's whole load", file=sys.stderr)


def _transient_op_starts(runner, since):
    """The first lines of the decks, run or read from the cache after the runner's first since notes, whose start came
    from ngspice's transient operating point."""
    return [title for title, notes in runner.noted[since:] if TRANSIENT_OP in notes]


def _say_transient_op_starts(what, found, path):
    if found:
        print(f"{what}: {counted(len(found), 'deck')} started from ngspice's transient operating point after gmin and "
              f"source stepping failed, and every copy in {'it' if len(found) == 1 else 'them'} started at its rail "
              f"and settled; the first: {found[0]}; {'it is' if len(found) == 1 else 'all are'} named in {path}",
              file=sys.stderr)


def _print_worst_middles(arc, found):
    for table, parts in found["worst"].items():
        for part, worst in parts.items():
            slew, load = worst["point"]
            print(f"{arc.name} {table} {part}: worst middle ({slew:g} ns, {load:g} pF) reads "
                  f"{worst['reading'] * 1e12:.6g} ps against its run's {worst['run'] * 1e12:.6g} ps, "
                  f"{worst['of_trigger']:.2f} of its trigger")


def command_cell_cost(args):
    import tempfile

    from swems.cell import brute, propagate

    cell, arcs = _cell_arcs(args)
    setup = propagate.setup(cell, args.cards, args.kit)
    for arc in arcs:
        # a build folder of its own, so neither side takes a run from the cache
        Path(args.build).mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="swems-cost-", dir=args.build) as folder:
            runner = Runner(folder, workers=args.jobs or _jobs_of_environment(), progress=not args.quiet)
            window = propagate.window(runner, setup, cell.arcs)
            cpu, decks, started = runner.cpu_seconds, runner.runs, time.time()
            propagate.run_arc(runner, setup, arc, window)
            sensitivity = {"cpu_seconds": runner.cpu_seconds - cpu, "decks": runner.runs - decks,
                           "copies": (runner.runs - decks) * propagate.runs_per_point(setup),
                           "wall_seconds": time.time() - started}
            grid, cpu, decks, wall = brute.run(runner, setup, arc, window, args.samples, args.seed)
            runner.close()
        points = len(propagate.nodes(cell.index(arc.name)))
        data = {"cell": cell.name, "arc": arc.name, "workers": runner.workers, "sensitivity": sensitivity,
                "brute_force": {"cpu_seconds": cpu, "decks": decks, "copies": decks * 2 * points, "wall_seconds": wall,
                                "samples": args.samples, "base_seed": args.seed,
                                "sd_s": {f"{i},{j}": tables for (i, j), tables in sorted(grid.items())}},
                "cpu_ratio": cpu / sensitivity["cpu_seconds"],
                "run": f"swems cell-cost {cell.name} --arcs {arc.name} --samples {args.samples}"}
        path = propagate.record_path(args.build, cell.name, f"{arc.name}_cost")
        propagate.save(path, data)
        print(f"{arc.name}: sensitivities {sensitivity['cpu_seconds']:.0f} s of CPU in "
              f"{counted(sensitivity['decks'], 'deck')}, brute force {cpu:.0f} s in {counted(decks, 'deck')}, ratio "
              f"{data['cpu_ratio']:.2f}; written to {path}")


def command_cell_sigma(args):
    from swems.cell import propagate, validation

    cell, arcs = _cell_arcs(args)
    records = {}
    for arc in arcs:
        path = propagate.record_path(args.build, cell.name, arc.name)
        records[arc.name] = propagate.load_record(path)
        _same_corner(records[arc.name])
        # the validation nodes read the same at the points as the whole index
        found = [records[arc.name]["index_1_ns"], records[arc.name]["index_2_pf"]]
        if found not in ([list(values) for values in cell.index(arc.name)],
                         [list(values) for values in cell.validation_index(arc.name)]):
            raise SwemsError(f"{path} is not on the index of {arc.name} in {cell.path}, nor on its validation nodes; "
                             f"run swems cell {cell.name} --arcs {arc.name} again")
    for figure, (sigma, nominal) in validation.predictions(cell, arcs, records).items():
        print(f"{figure}_sd = {sigma:.6g}")
        print(f"{figure}_nominal = {nominal:.6g}")


def command_cell_playback(args):
    from swems.cell import playback, propagate

    cell, arcs = _cell_arcs(args)
    runner = _runner(args)
    setup = propagate.setup(cell, args.cards, args.kit)
    noted = len(runner.noted)
    window = propagate.window(runner, setup, cell.arcs)
    data = playback.run(runner, setup, arcs, window, args.samples, args.seed)
    data["run"] = (f"swems cell-playback {cell.name} --arcs {','.join(arc.name for arc in arcs)} --samples "
                   f"{args.samples} --seed {args.seed} --cards {args.cards}")
    data["transient_op_starts"] = _transient_op_starts(runner, noted)
    path = playback.record_path(args.build, cell.name)
    propagate.save(path, data)
    _say_transient_op_starts(cell.name, data["transient_op_starts"], path)
    for arc in arcs:
        for table, entry in data["arcs"][arc.name]["tables"].items():
            print(f"{arc.name.lower()}_{table}_slope = {entry['slope']:.6g}")
            print(f"{arc.name.lower()}_{table}_correlation = {entry['correlation']:.6g}")
            print(f"{arc.name} {table}: slope {entry['slope']:.4f}, intercept {entry['intercept_s'] * 1e12:.4g} ps, "
                  f"correlation {entry['correlation']:.4f} over {entry['samples']} samples", file=sys.stderr)
    low, high = playback.LIMITS
    for figure in playback.outside(playback.slopes_of(data)):
        print(f"{figure}: slope outside {low:g} to {high:g}", file=sys.stderr)
    monte_carlo = data["monte_carlo"]
    sensitivity = [found["sensitivity"] for found in data["arcs"].values()]
    print(f"{cell.name}: Monte Carlo {counted(monte_carlo['runs'], 'run')} and {monte_carlo['cache_hits']} from the "
          f"cache, {monte_carlo['cpu_seconds']:.0f} s of CPU; sensitivities "
          f"{counted(sum(entry['runs'] for entry in sensitivity), 'run')} and "
          f"{sum(entry['cache_hits'] for entry in sensitivity)} from the cache, "
          f"{sum(entry['cpu_seconds'] for entry in sensitivity):.0f} s of CPU; written to {path}", file=sys.stderr)


def _count(text):
    if not re.fullmatch(r"\s*\+?\d+\s*", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"want a whole number above 0, not {text!r}")
    return int(text)


class _Parser(argparse.ArgumentParser):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        # Take a word such as -1/0.15 as an argument, not as an unknown option, so that the geometry check names it.
        self._negative_number_matcher = re.compile(r"-\.?\d")

    # one line, as for every other refused input
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def _global_options(step):
    """Options taken before or after the step; on a step they default to SUPPRESS, so a value given before it stays."""
    def default(value):
        return argparse.SUPPRESS if step else value

    options = argparse.ArgumentParser(add_help=False)
    options.add_argument("--build", metavar="PATH", default=default("build"),
                         help="folder for runs, cache and results (default build)")
    options.add_argument("--jobs", "-j", metavar="N", type=_count, default=default(None),
                         help="ngspice runs at once (default $SWEMS_JOBS, else every core this process may use)")
    options.add_argument("--kit", default=default("sky130A"), help="kit under $PDK_ROOT (default sky130A)")
    options.add_argument("--quiet", action="store_true", default=default(False),
                         help="no progress bars (default: progress on stderr)")
    return options


def _reference_options(sub, module, samples, file):
    """--samples, --seed and --reference of a step that runs or reads a reference of module."""
    sub.add_argument("--samples", type=_count, default=module.SAMPLES, help=f"{samples} (default {module.SAMPLES})")
    sub.add_argument("--seed", type=int, default=module.BASE_SEED,
                     help=f"base seed; chunk k takes base plus k (default {module.BASE_SEED})")
    sub.add_argument("--reference", metavar="PATH", help=file)


def build_parser():
    parser = _Parser(prog="swems", description="Stand-in mismatch sources for sky130 devices.",
                     parents=[_global_options(step=False)])
    steps = parser.add_subparsers(dest="step", required=True)
    common = _global_options(step=True)

    def step(name, function, text):
        sub = steps.add_parser(name, help=text.replace("%", "%%"), description=text, parents=[common])
        sub.add_argument("flavour", help="device flavour, such as nfet_01v8")
        sub.add_argument("geometry", help="W/L in um, such as 1/0.15, inside the kit's bins of the flavour")
        sub.set_defaults(function=function)
        return sub

    step("bias", command_bias, "gate bias of the benches for one flavour and geometry")

    for name, function, module, what, samples in (
            ("reference", command_reference, reference, "every bench", "samples of each bench"),
            ("switch-reference", command_switch_reference, switching,
             f"one device's drain current at the {len(switching.BIASES)} switching biases", "kit samples, each at every bias")):
        sub = step(name, function, f"the kit's mismatch Monte Carlo of {what}")
        _reference_options(sub, module, samples,
                           "sample file to write (default under BUILD/reference, named by geometry, seed and samples)")
        if module is reference:
            sub.add_argument("--benches", metavar="NAMES",
                             help="comma-separated benches (default every bench); name the file with --reference "
                                  "where it holds fewer, so a fit never takes it")
    sub = step("fit", command_fit, "two-stage fit of the stand-in sources and the card entry")
    _reference_options(sub, reference, "reference samples",
                       "sample file, run when missing (default under BUILD/reference, as for reference)")
    sub.add_argument("--card", metavar="PATH", help="card to write (default cards/FLAVOUR.toml)")

    for name, function, text, samples in (
            ("predict", command_predict, "SD and mean of every figure from the card's stand-in sources", PREDICT_SAMPLES),
            ("check", command_check, f"the card's predictions against the own reference, within {CHECK_LIMIT:.0%}",
             CHECK_SAMPLES)):
        sub = step(name, function, text)
        sub.add_argument("--card", metavar="PATH", required=True, help="parameter card to read (required)")
        sub.add_argument("--mirror-card", metavar="PATH",
                         help="card of the OTA mirror's flavour (default cards/COMPLEMENT.toml)")
        sub.add_argument("--benches", metavar="NAMES",
                         help="comma-separated benches (default those that the card entry holds)")
        sub.add_argument("--samples", type=_count, default=samples,
                         help=f"stand-in samples of each bench (default {samples})")
        sub.add_argument("--seed", type=int, default=PREDICT_SEED,
                         help=f"seed of the stand-in draws (default {PREDICT_SEED})")
        if name == "predict":
            sub.add_argument("--law", action="store_true",
                             help="sources from the card's scaling law, not its entry of this geometry (default: entry)")
        if name == "check":
            sub.add_argument("--reference", metavar="PATH",
                             help="own reference's sample file (default the card's one under BUILD/reference)")
            sub.add_argument("--no-pair", dest="pair", action="store_false",
                             help="leave out the pair sigma against the reference's delvto pairs (default: printed)")
            sub.add_argument("--figures", action="store_true",
                             help="exit 0 after a miss, for signoff, whose rows judge the figures (default: exit 1)")

    sub = steps.add_parser("law", help="the scaling law of a flavour's card, written into the card",
                           description="the scaling law of a flavour's card, written into the card", parents=[common])
    sub.add_argument("flavour", help="device flavour, such as nfet_01v8")
    sub.add_argument("--card", metavar="PATH", help="card to read and write (default cards/FLAVOUR.toml)")
    sub.set_defaults(function=command_law)

    sub = step("switch-fit", command_switch_fit, "the switching set of one geometry, written into the card")
    _reference_options(sub, switching, "kit samples of the reference, each at every bias",
                       "sample file, run when missing (default under BUILD/reference, as for switch-reference)")
    sub.add_argument("--card", metavar="PATH", help="card to write (default cards/FLAVOUR.toml)")

    sub = step("switch-predict", command_switch_predict,
               "SD and mean of the drain current at every switching bias from the card's switching set, by "
               "Gauss-Hermite quadrature over its one draw")
    sub.add_argument("--card", metavar="PATH", required=True, help="parameter card to read (required)")
    sub.add_argument("--nodes", type=_count, default=switching.NODES,
                     help=f"quadrature nodes, one stand-in run each at every bias (default {switching.NODES})")
    sub.add_argument("--law", action="store_true",
                     help="the switching law of the card's sets, not its set of this geometry (default: the set)")

    steps.add_parser("report", help="reports/devices.md and the error histograms, from the cards and run records "
                                    "(swems report --help)", add_help=False)

    for name, function, text in (
            ("cell", command_cell, "the function check, signed sensitivities and sigma tables of a cell's arcs on "
                                   "its grid, into BUILD/cells"),
            ("cell-sigma", command_cell_sigma, "the sigma of every validation point, interpolated from BUILD/cells"),
            ("cell-cost", command_cell_cost, "CPU time of the sensitivities of an arc against the kit's mismatch Monte "
                                             "Carlo of the same grid points, both run afresh"),
            ("cell-playback", command_cell_playback, "the kit's mismatch Monte Carlo at each arc's grid point, played "
                                                     "back through the signed sensitivities: slope and correlation of "
                                                     "the delays on the linear model's predictions")):
        sub = steps.add_parser(name, help=text, description=text, parents=[common])
        sub.add_argument("cell", help="cell name, such as sky130_fd_sc_hd__nor3_2 or nor3_2")
        sub.add_argument("--arcs", metavar="NAMES", help="comma-separated arcs, such as A_Y (default every arc)")
        sub.add_argument("--cells", metavar="PATH", default="cells", help="folder of cell descriptions (default cells)")
        sub.set_defaults(function=function)
        if name in ("cell", "cell-cost", "cell-playback"):
            sub.add_argument("--cards", metavar="PATH", default="cards",
                             help="folder of the cards whose switching sets the transistors take (default cards)")
        if name == "cell":
            sub.add_argument("--refine", action="store_true",
                             help="choose each arc's index afresh from the named grid, where its tables bend, and write "
                                  "it into the cell description (default: run the committed index)")
            sub.add_argument("--no-fit", action="store_true",
                             help="refuse a transistor whose card holds no switching set of its geometry, as CI does "
                                  "(default: run its switching reference and fit first and write it into its card)")
            sub.add_argument("--validation-nodes", action="store_true",
                             help="run only the nodes of the committed index that the readings at the validation "
                                  "points take, as CI does (default: every node)")
        if name == "cell-cost":
            from swems.cell import brute

            sub.add_argument("--samples", type=_count, default=brute.SAMPLES,
                             help=f"samples of the Monte Carlo (default {brute.SAMPLES})")
            sub.add_argument("--seed", type=int, default=brute.BASE_SEED,
                             help=f"seed of the first sample; sample k takes seed plus k (default {brute.BASE_SEED})")
        if name == "cell-playback":
            from swems.cell import playback

            sub.add_argument("--samples", type=_count, default=playback.SAMPLES,
                             help=f"samples of the Monte Carlo, 3 or more (default {playback.SAMPLES})")
            sub.add_argument("--seed", type=int, default=playback.BASE_SEED,
                             help="seed of the first sample; sample k takes seed plus k "
                                  f"(default {playback.BASE_SEED})")

    sub = step("deck", command_deck, "the committed signoff deck of one flavour and geometry")
    sub.add_argument("--out", metavar="PATH", required=True, help="deck file to write (required)")
    sub.add_argument("--benches", metavar="NAMES", help="comma-separated benches (default every bench)")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # the report has its own options and reads only files, so it keeps its own parser
    if argv[:1] == ["report"]:
        from swems import report

        return report.main(argv[1:])
    args = build_parser().parse_args(argv)
    try:
        return args.function(args) or 0
    except SwemsError as error:
        print(f"swems: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


def run():
    sys.exit(main())


