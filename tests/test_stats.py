import numpy as np
import pytest

from swems import SwemsError
from swems.mismatch import stats


@pytest.mark.parametrize("predicted, error", [(1.1, 0.1), (0.9, -0.1), (2.0, 1.0)])
def test_sd_error_signs(predicted, error):
    assert stats.sd_error(predicted, 1.0) == pytest.approx(error)


def test_sd_error_refuses_a_reference_without_spread():
    with pytest.raises(SwemsError, match="no spread"):
        stats.sd_error(1.0, 0.0)


@pytest.mark.parametrize("errors, picked", [
    ({"a": 0.02, "b": -0.05}, ("b", -0.05)),
    ({"a": -0.05, "b": 0.02}, ("a", -0.05)),
    ({"a": 0.05, "b": -0.02}, ("a", 0.05)),
    ({"a": -0.02, "b": 0.05}, ("b", 0.05)),
])
def test_worst_by_magnitude(errors, picked):
    assert stats.worst(errors) == picked


def test_worst_refuses_nothing():
    with pytest.raises(SwemsError):
        stats.worst({})


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan, 2.0], []])
def test_sd_refuses_short_or_broken_input(values):
    with pytest.raises(SwemsError, match="two or more finite values"):
        stats.sd(values)


def test_bootstrap_band_of_1000_normal_samples():
    values = np.random.default_rng(11).standard_normal(1000)
    low, high = stats.bootstrap_band(values)
    assert low < 0 < high
    # one SD of 1000 samples is known to 1/sqrt(2 * 999), 2.2%, so the 95% band is about 4.4% each way
    assert -low == pytest.approx(0.044, abs=0.01)
    assert high == pytest.approx(0.044, abs=0.01)
