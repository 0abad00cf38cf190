"""Seeds of the reference chunks and the stand-in draws."""

import numpy as np


def chunk_seed(base, chunk):
    return base + chunk


def draws(seed, count, sources):
    """Standard normal draws, one row a sample and one column a source."""
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.standard_normal((count, sources))
