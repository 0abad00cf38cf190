"""Spread figures: SD errors and their bootstrap bands."""

import numpy as np

from swems import SwemsError


def sd(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SwemsError("an SD needs two or more finite values")
    return float(np.std(values, ddof=1))


def sd_error(predicted, reference):
    """Relative error of a predicted SD against the reference SD."""
    if reference <= 0:
        raise SwemsError(f"the reference SD is {reference}, so it has no spread to compare with")
    return predicted / reference - 1.0


def worst(errors):
    """(key, error) of the largest magnitude; ties keep the first."""
    if not errors:
        raise SwemsError("no errors to pick the worst of")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def bootstrap_band(values, resamples=2000, seed=1, level=0.95):
    """(low, high) of the SD as a share of the SD itself, by resampling."""
    values = np.asarray(values, dtype=float)
    generator = np.random.Generator(np.random.PCG64(seed))
    picks = generator.integers(0, values.size, (resamples, values.size))
    sds = np.std(values[picks], axis=1, ddof=1)
    low, high = np.quantile(sds, [(1 - level) / 2, (1 + level) / 2])
    whole = sd(values)
    return float(low / whole - 1), float(high / whole - 1)
