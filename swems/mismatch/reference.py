"""The kit's own mismatch Monte Carlo of a bench, in chunks of independent copies."""

import hashlib
import io
import json
import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from swems import SwemsError, benches, counted, files
from swems.benches import FIGURES, Copy, Part
from swems.mismatch.seeds import chunk_seed, repeated_chunks

SAMPLES = 1000
BASE_SEED = 1000


class ReferenceError(SwemsError):
    pass


def chunk_plan(samples, transistors_per_copy=1, limit=benches.MAX_TRANSISTORS):
    """Copy counts of the chunks of one bench, each at most the transistor limit."""
    if samples < 2:
        raise ReferenceError(f"a reference needs 2 or more samples, not {samples}")
    per_chunk = limit // transistors_per_copy
    if per_chunk < 1:
        raise ReferenceError(f"one copy has {transistors_per_copy} transistors, over the chunk limit of {limit}")
    count = math.ceil(samples / per_chunk)
    return [min(per_chunk, samples - index * per_chunk) for index in range(count)]


def kit_copies(device, name, count):
    """Copies of one bench with every device at its drawn size and no stand-in source."""
    spec = benches.bench(name)
    mirror = device.mirror
    ideal = spec.mirror and mirror is None
    mirrors = [] if ideal else [Part(mirror.flavour, mirror.w, mirror.l) for _ in range(2 * spec.mirror)]
    return [Copy(f"c{index}", name, [Part(device.flavour, device.w, device.l) for _ in range(spec.units)],
                 list(mirrors), ideal=ideal) for index in range(count)]


def every_bench(device, names=tuple(benches.BENCHES)):
    """One kit copy of every bench, or of the named ones, each tagged by its bench's name, as a signoff sample holds
    them."""
    copies = []
    for name in names:
        copy = kit_copies(device, name, 1)[0]
        copy.tag = name
        copies.append(copy)
    return copies


def run(runner, device, bias, names=tuple(benches.BENCHES), samples=SAMPLES, base_seed=BASE_SEED):
    """DataFrame with a row per sample of each bench: bench, sample, chunk, seed, its figures and its devices' delvto."""
    jobs, owners, chunk = [], [], 0
    models = device.models(True)
    for name in names:
        spec = benches.bench(name)
        first = 0
        for size in chunk_plan(samples, spec.transistors):
            copies = kit_copies(device, name, size)
            deck = benches.render(
                title=f"swems reference {device.label} {name} chunk {chunk}", models_line=".include models.spice",
                copies=copies, bias=bias, temp=device.temp, seed=chunk_seed(base_seed, chunk), read_delvto=True,
                draw=device.draw)
            jobs.append((deck, models, benches.measures(copies, read_delvto=True, draw=device.draw)))
            owners.append((name, chunk, first, copies))
            first += size
            chunk += 1
    started = time.time()
    results = runner.map(jobs, f"reference {device.label}")
    rows = []
    for (name, number, first, copies), values in zip(owners, results):
        for offset, copy in enumerate(copies):
            row = {"bench": name, "sample": first + offset, "chunk": number, "seed": chunk_seed(base_seed, number)}
            row |= {figure: values[f"{copy.tag}_{figure}"] for figure in copy.spec.figures}
            row |= {f"{device.draw}{index}": values[measure]
                    for index, measure in enumerate(benches.draw_names(copy, device.draw))}
            rows.append(row)
    frame = pd.DataFrame(rows)
    check(frame)
    frame.attrs["wall_seconds"] = time.time() - started
    return frame


def draw_of(frame):
    """The instance parameter whose columns hold the reference's threshold draws: delvto, or vth of the op."""
    found = [draw for draw in benches.DRAWS if f"{draw}0" in frame.columns]
    if len(found) != 1:
        raise ReferenceError(f"the reference holds threshold draws as {' and '.join(found) or 'neither'} of "
                             f"{', '.join(benches.DRAWS)}; it needs one")
    return found[0]


def draw_columns(frame, name, units=None):
    """Threshold draw columns of one bench's devices, in device order, those of the flavour under test first; units
    stops after the devices of the flavour under test."""
    draw = draw_of(frame)
    part = frame[frame["bench"] == name]
    count = units if units is not None else benches.bench(name).transistors
    columns = [f"{draw}{index}" for index in range(count)]
    missing = [column for column in columns if column not in part or not np.all(np.isfinite(part[column]))]
    if missing:
        raise ReferenceError(f"the reference lacks {draw} of {name} in {', '.join(missing)}")
    return columns


def nominal_draws(runner, device, bias, names):
    """{bench: the threshold draw parameter of each device of the flavour under test with mismatch off}: one kit copy
    of each bench on the nominal section, so that a draw is its reading less this."""
    copies = every_bench(device, names)
    deck = benches.render(title=f"swems nominal draws {device.label}", models_line=".include models.spice",
                          copies=copies, bias=bias, temp=device.temp, read_delvto=True, draw=device.draw)
    values = runner.run(deck, device.models(False), benches.measures(copies, read_delvto=True, draw=device.draw))
    found = {}
    for copy in copies:
        readings = [values[measure] for measure in benches.draw_names(copy, device.draw)[:copy.spec.units]]
        if not np.all(np.isfinite(readings)):
            raise ReferenceError(f"the nominal {device.draw} of {copy.bench} is not finite: {readings}")
        found[copy.bench] = np.array(readings, dtype=float)
    return found


def check(frame):
    """Refuses repeated chunks and figures without spread."""
    if frame.empty:
        raise ReferenceError("the reference holds no sample")
    wanted = ("bench", "chunk", *FIGURES) + ((benches.OFFSET,) if "bench" in frame and "ota5" in set(frame["bench"]) else ())
    missing = [name for name in wanted if name not in frame.columns]
    if missing:
        raise ReferenceError(f"the reference lacks the columns {', '.join(missing)}")
    unknown = sorted(set(frame["bench"]) - set(benches.BENCHES))
    if unknown:
        raise ReferenceError(f"the reference holds unknown benches {', '.join(map(str, unknown))}")
    # compare the draws, or gm where the reference holds none
    column = next((f"{draw}0" for draw in benches.DRAWS if f"{draw}0" in frame.columns), "gm")
    repeated = repeated_chunks(frame, column)
    if repeated:
        raise ReferenceError(f"chunks {repeated[0]} and {repeated[1]} repeat each other, so a seed was reused")
    for name, part in frame.groupby("bench"):
        for figure in benches.bench(name).figures:
            values = part[figure].to_numpy(dtype=float) if figure in part else np.array([])
            if not np.all(np.isfinite(values)):
                raise ReferenceError(f"{figure} of {name} has a value that is not finite")
            if len(values) < 2 or np.ptp(values) == 0:
                raise ReferenceError(f"{figure} of {name} has no spread over {counted(len(values), 'sample')}")


def file_name(flavour, key, seed, samples):
    """Sample file of one reference, keyed by its base seed and sample count."""
    return f"{flavour}_{key}_seed{seed}_n{samples}.csv"


def record_path(path):
    """Run record beside a sample file, which must end in .csv so the two never share a name."""
    path = Path(path)
    if path.suffix != ".csv":
        raise ReferenceError(f"a reference sample file ends in .csv, not {path.name!r}")
    return path.with_suffix(".json")


def save(frame, path, record):
    """Writes the sample file and then its run record, which holds the sample count and the file's SHA-256."""
    path = Path(path)
    record_file = record_path(path)
    missing = [name for name in ("samples", "benches", "seed") if name not in record]
    if missing:
        raise ReferenceError(f"the run record of {path} lacks {', '.join(missing)}")
    text = frame.to_csv(index=False, float_format="%.10g")
    record = {**record, "file": path.name, "rows": len(frame), "sha256": hashlib.sha256(text.encode()).hexdigest()}
    files.write_atomic(path, text)
    files.write_atomic(record_file, json.dumps(record, indent=1, sort_keys=True) + "\n")


def read_record(path):
    path = record_path(path)
    if not path.is_file():
        raise ReferenceError(f"{path} is missing, so the samples beside it can't be checked; run swems reference again")
    try:
        record = json.loads(path.read_text())
        samples, names = int(record["samples"]), [str(name) for name in record["benches"]]
        digest = str(record["sha256"])
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReferenceError(f"{path} is not a readable run record: {error!r}") from None
    return {**record, "samples": samples, "benches": names, "sha256": digest}


def load(path):
    """Samples of one reference, refused unless they are exactly those that its run record names."""
    return _read(path)[0]


def load_for(path, device, vgs):
    """(samples, base seed) of the reference of one device and bias, with its run record read once."""
    frame, record = _read(path)
    return frame, seed_of(frame, record, path, device, vgs)


def _read(path):
    path = Path(path)
    record_path(path)
    if not path.is_file():
        raise ReferenceError(f"no reference samples at {path}; run swems reference first")
    record = read_record(path)
    raw = path.read_bytes()
    try:
        frame = pd.read_csv(io.BytesIO(raw), dtype={"bench": str})
    except (pd.errors.EmptyDataError, pd.errors.ParserError, UnicodeDecodeError) as error:
        raise ReferenceError(f"{path} is not a sample file: {error}") from None
    try:
        _check_counts(frame, record)
        if hashlib.sha256(raw).hexdigest() != record["sha256"]:
            raise ReferenceError("its text differs from the file that its run record names (SHA-256), so it was changed "
                                 "or cut after it was written")
        check(frame)
    except ReferenceError as error:
        raise ReferenceError(f"{path}: {error}") from None
    return frame, record


def seed_of(frame, record, path, device, vgs):
    """Base seed of a loaded reference, refused where the file was run for another device or bias."""
    wanted = {"flavour": device.flavour, "w": device.w, "l": device.l, "vgs": vgs}
    for name, value in wanted.items():
        found = record.get(name)
        same = found == value if isinstance(value, str) else isinstance(found, (int, float)) and math.isclose(found, value)
        if not same:
            raise ReferenceError(f"{path} was run with {name} {found}, and this run needs {value}")
    if "seed" not in frame.columns:
        raise ReferenceError(f"{path} has no seed column, so the card could not name the reference's seeds")
    seeds = set((frame["seed"] - frame["chunk"]).astype(int))
    if seeds != {int(record["seed"])}:
        raise ReferenceError(f"{path} holds chunk seeds of the base seeds {sorted(seeds)}, and its run record says "
                             f"{record['seed']}")
    return int(record["seed"])


def _check_counts(frame, record):
    if "bench" not in frame.columns or "sample" not in frame.columns:
        raise ReferenceError("the file lacks its bench or sample column")
    found = sorted(set(frame["bench"]))
    if found != sorted(record["benches"]):
        raise ReferenceError(f"it holds the benches {', '.join(found) or 'none'}, and its run record names "
                             f"{', '.join(record['benches'])}")
    wanted = set(range(record["samples"]))
    for name, part in frame.groupby("bench"):
        numbers = pd.to_numeric(part["sample"], errors="coerce")
        if len(part) != record["samples"] or set(numbers) != wanted:
            raise ReferenceError(f"{name} holds {counted(len(part), 'sample')}, and its run record says "
                                 f"{record['samples']} numbered 0 to {record['samples'] - 1}")


def draw_sigma(frame, nominal):
    """SD in volts of the op vth shift from the nominal device, the root mean square of the SDs of every device of the
    flavour under test in the common-source benches of nominal, {bench: nominal op vth of each device}."""
    # a follower's body effect shrinks the shift by about a tenth, so only the common-source benches, where the fit
    # benches sit, set the scale
    variances = []
    for name, values in nominal.items():
        if benches.bench(name).kind not in ("cs", "par"):
            continue
        part = frame[frame["bench"] == name]
        if len(part) < 2:
            raise ReferenceError(f"the reference has no samples of {name} for the SD of its op vth shift")
        readings = part[draw_columns(frame, name, len(values))].to_numpy(dtype=float) - np.asarray(values)
        variances += list(np.var(readings, axis=0, ddof=1))
    if not variances:
        raise ReferenceError("no bench to take the SD of the op vth shift from")
    return float(np.sqrt(np.mean(variances)))
