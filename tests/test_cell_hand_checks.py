"""The refinement's printed figures at one middle of nor3_2 A to Y against a hand calculation from its four corners and
its own run."""

import json
import math

import pytest

from conftest import CASES
from swems.cell import refine

EXCERPT = CASES / "cells" / "nor3_2_a_y_middle.json"


@pytest.fixture(scope="module")
def middle():
    return json.loads(EXCERPT.read_text())


def test_the_excerpt_is_the_worst_fall_transition_sigma_of_its_run(middle):
    assert (middle["table"], middle["part"]) == ("fall_transition", "sigma")
    assert middle["generated_by"].startswith("python tests/cases/cells/middle_excerpt.py")


def test_bilinear_reading_at_the_ratio_middle_by_hand(middle):
    (slew_low, slew_high), (load_low, load_high) = middle["slews"], middle["loads"]
    slew, load = middle["middle"]

    # ratio middles of both intervals, to four digits
    assert slew == pytest.approx(math.sqrt(slew_low * slew_high), rel=5e-4)
    assert load == pytest.approx(math.sqrt(load_low * load_high), rel=5e-4)

    # linear weights between the corners, as a Liberty reader takes them
    a = (slew - slew_low) / (slew_high - slew_low)
    b = (load - load_low) / (load_high - load_low)
    corners = middle["corners"]["sigma"]
    by_hand = ((1 - a) * (1 - b) * corners[0][0] + a * (1 - b) * corners[1][0]
               + (1 - a) * b * corners[0][1] + a * b * corners[1][1])
    assert middle["printed"]["reading"] == pytest.approx(by_hand, rel=1e-9, abs=0)

    # at a ratio middle the linear weight is well off one half
    assert 0.35 < a < 0.45 and 0.35 < b < 0.45


def test_the_run_at_the_middle_is_the_root_sum_square_of_its_half_differences(middle):
    slopes, sigmas = middle["middle_slopes_s_per_v"], middle["sigma_v"]
    by_hand = math.sqrt(sum((slopes[name] * sigmas[name]) ** 2 for name in slopes))
    assert middle["printed"]["run"] == pytest.approx(by_hand, rel=1e-9, abs=0)


def test_the_middle_misses_its_trigger_by_the_printed_share(middle):
    reading, run = middle["printed"]["reading"], middle["printed"]["run"]
    limit = max(0.02 * run, 0.05e-12)
    assert refine.trigger("sigma", run) == pytest.approx(limit, rel=1e-12, abs=0)
    assert abs(reading - run) / limit > 1
