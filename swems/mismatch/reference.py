"""The kit's own mismatch Monte Carlo of a bench, in chunks of independent copies."""

import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from swems import SwemsError, benches
from swems.benches import FIGURES, Copy
from swems.mismatch.seeds import chunk_seed

SAMPLES = 1000
BASE_SEED = 1000


class ReferenceError(SwemsError):
    pass


def chunk_plan(samples, transistors_per_copy=1, limit=benches.MAX_TRANSISTORS):
    """Copy counts of the chunks of one bench variant, each at most the transistor limit."""
    if samples < 2:
        raise ReferenceError(f"a reference needs 2 or more samples, not {samples}")
    per_chunk = limit // transistors_per_copy
    if per_chunk < 1:
        raise ReferenceError(f"one copy has {transistors_per_copy} transistors, over the chunk limit of {limit}")
    count = math.ceil(samples / per_chunk)
    return [min(per_chunk, samples - index * per_chunk) for index in range(count)]


def run(runner, device, vgs, loads, samples=SAMPLES, base_seed=BASE_SEED):
    """DataFrame with a row per sample: load, sample, chunk, gm, rout, av, delvto."""
    jobs, owners, chunk = [], [], 0
    models = device.models(True)
    for load in loads:
        benches.variant(load)
        first = 0
        for size in chunk_plan(samples):
            copies = [Copy(f"c{index}", load, device.l) for index in range(size)]
            deck = benches.render_cs(
                title=f"swems reference {device.label} cs R_D {load} chunk {chunk}",
                models_line=".include models.spice", flavour=device.flavour, w=device.w, vgs=vgs, copies=copies,
                vdd=device.vdd, temp=device.temp, seed=chunk_seed(base_seed, chunk), read_delvto=True)
            jobs.append((deck, models, benches.measures(copies, read_delvto=True)))
            owners.append((load, chunk, first, copies))
            first += size
            chunk += 1
    started = time.time()
    results = runner.map(jobs, f"reference {device.label}")
    rows = []
    for (load, number, first, copies), values in zip(owners, results):
        for offset, copy in enumerate(copies):
            rows.append({"load": load, "sample": first + offset, "chunk": number, "seed": chunk_seed(base_seed, number),
                         **{figure: values[f"{copy.tag}_{figure}"] for figure in (*FIGURES, "delvto")}})
    frame = pd.DataFrame(rows)
    check(frame)
    frame.attrs["wall_seconds"] = time.time() - started
    return frame


def check(frame):
    """Refuses repeated chunks and figures without spread."""
    if frame.empty:
        raise ReferenceError("the reference holds no sample")
    missing = [name for name in ("load", "chunk", *FIGURES) if name not in frame.columns]
    if missing:
        raise ReferenceError(f"the reference lacks the columns {', '.join(missing)}")
    # chunks of one seed draw the same sequence, so compare the draws (or gm, which no load changes) over the
    # length of the shortest chunk
    column = "delvto" if "delvto" in frame.columns else "gm"
    chunks = {number: part.sort_values("sample")[column].to_numpy(dtype=float) for number, part in frame.groupby("chunk")}
    shortest = min(len(values) for values in chunks.values())
    seen = {}
    for number, values in sorted(chunks.items()):
        signature = tuple(np.round(values[:shortest], 12))
        if signature in seen:
            raise ReferenceError(f"chunks {seen[signature]} and {number} repeat each other, so a seed was reused")
        seen[signature] = number
    for load, part in frame.groupby("load"):
        for figure in FIGURES:
            values = part[figure].to_numpy(dtype=float)
            if not np.all(np.isfinite(values)):
                raise ReferenceError(f"{figure} at R_D {load} has a value that is not finite")
            if len(values) < 2 or np.ptp(values) == 0:
                raise ReferenceError(f"{figure} at R_D {load} has no spread over {len(values)} samples")


def save(frame, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(path, index=False, float_format="%.10g")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReferenceError(f"no reference samples at {path}; run swems reference first")
    try:
        frame = pd.read_csv(path)
    except (pd.errors.EmptyDataError, pd.errors.ParserError) as error:
        raise ReferenceError(f"{path} is not a sample file: {error}") from None
    check(frame)
    return frame
