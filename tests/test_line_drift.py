# Line drift bench tests
import argparse
import math

import pytest

from benches import line_drift


# Spread of the delays

def test_spread_known_answer():
    assert line_drift.spread([1.40e-9, 1.44e-9, 1.48e-9]) == pytest.approx(0.04 / 1.44)


@pytest.mark.parametrize("values", [[1.0, 1.1, 1.05], [1.1, 1.0, 1.05], [1.05, 1.1, 1.0]])
def test_spread_ignores_order(values):
    assert line_drift.spread(values) == pytest.approx(0.05 / 1.05)


def test_spread_of_equal_delays_is_zero():
    assert line_drift.spread([1.2e-9] * 9) == 0.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, -1.0], [1.0, 0.0], [1.0, None],
                                    [1.0, "1.1"], [1.0, math.inf]])
def test_spread_of_garbled_delays_fails(values):
    with pytest.raises(line_drift.DriftError):
        line_drift.spread(values)


# Worst of the spreads

def test_worst_known_answer():
    assert line_drift.worst({"tt": 0.012, "ss": 0.021, "ff": 0.017}) == ("ss", 0.021)


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "ff", "tt")])
def test_worst_ignores_order(order):
    values = {"tt": 0.012, "ss": 0.021, "ff": 0.017}
    assert line_drift.worst({key: values[key] for key in order}) == ("ss", 0.021)


def test_worst_of_a_tie_is_the_same_in_both_orders():
    assert line_drift.worst({"tt": 0.02, "ff": 0.02}) == line_drift.worst({"ff": 0.02, "tt": 0.02})


@pytest.mark.parametrize("values", [{}, {"tt": math.nan}, {"tt": 0.01, "ss": -0.01}, {"tt": None},
                                    {"tt": "0.01"}])
def test_worst_of_garbled_spreads_fails(values):
    with pytest.raises(line_drift.DriftError):
        line_drift.worst(values)


# Band and code on the command line

def test_point_known_answer():
    assert line_drift.parse_point("2:128") == (2, 128)


@pytest.mark.parametrize("text", ["2", "2:", "two:128", "5:0", "0:256", "-1:0", "2:128:1"])
def test_garbled_point_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        line_drift.parse_point(text)


# First period of a run

def test_first_guess_is_the_known_point():
    band, code, delay = line_drift.FIRST_GUESS
    assert line_drift.first_guess(band, code) == pytest.approx(delay)


def test_first_guess_is_slower_at_higher_bands_and_lower_codes():
    assert line_drift.first_guess(0, 255) < line_drift.first_guess(2, 128) < line_drift.first_guess(4, 0)
