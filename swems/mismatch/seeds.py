"""Seeds of the reference chunks and the stand-in draws."""

import numpy as np


def chunk_seed(base, chunk):
    return base + chunk


def draws(seed, count, sources):
    """Standard normal draws, one row a sample and one column a source."""
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.standard_normal((count, sources))


def repeated_chunks(frame, column):
    """(first, second) chunk numbers whose values of column repeat each other over the length of the shorter, or None;
    chunks of one seed draw the same sequence."""
    chunks = {number: part.sort_values("sample")[column].to_numpy(dtype=float) for number, part in frame.groupby("chunk")}
    shortest = min(len(values) for values in chunks.values())
    seen = {}
    for number, values in sorted(chunks.items()):
        signature = tuple(np.round(values[:shortest], 12))
        if signature in seen:
            return seen[signature], number
        seen[signature] = number
    return None
