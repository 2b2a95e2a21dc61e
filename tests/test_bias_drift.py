# Bias drift bench tests
import numpy as np
import pytest

from benches import bias_drift
from benches.bias_settle import settle_time
from benches.spicerun import SimulationError


# Spread of a ratio

def test_spread_known_answer():
    assert bias_drift.spread([0.98, 1.0, 1.02]) == pytest.approx(0.02)


@pytest.mark.parametrize("values", [[1.0, 1.1, 1.05], [1.1, 1.0, 1.05], [1.05, 1.1, 1.0]])
def test_spread_ignores_order(values):
    assert bias_drift.spread(values) == pytest.approx(0.05 / 1.05)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [1.0, -1.0], [1.0, 0.0]])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(bias_drift.DriftError):
        bias_drift.spread(values)


# Relative gain with VC

def test_gain_known_answer():
    centre, g = 48e-6, 0.6
    low, high = centre * (1 - g * 0.02), centre * (1 + g * 0.02)
    assert bias_drift.gain(low, centre, high) == pytest.approx(g)


def test_gain_keeps_its_sign():
    assert bias_drift.gain(49e-6, 48e-6, 47e-6) < 0


def test_gain_of_a_dead_bias_fails():
    with pytest.raises(bias_drift.DriftError):
        bias_drift.gain(0.0, 0.0, 0.0)


# Parsing of the operating points

def test_parse_reads_every_point():
    names = [bias_drift.point_name("in", 128, 25, 0.70), bias_drift.point_name("in", 128, 25, 0.70, -1)]
    log = f"{names[0]} = 4.8e-05\n{names[1]} = 4.74e-05\nother = 3\n"
    found = bias_drift.parse(log, names)
    assert found[names[0]] == pytest.approx(4.8e-5) and found[names[1]] == pytest.approx(4.74e-5)


def test_parse_missing_point_fails():
    names = [bias_drift.point_name("in", 0, -40, 0.665), bias_drift.point_name("ip", 0, -40, 0.665)]
    with pytest.raises(bias_drift.DriftError):
        bias_drift.parse(f"{names[0]} = 4.8e-05\n", names)


def test_parse_garbled_value_fails():
    name = bias_drift.point_name("in", 255, 125, 0.735)
    with pytest.raises(bias_drift.DriftError):
        bias_drift.parse(f"{name} = 4.8e-05x\n", [name])


# Start-up settling time

def test_settle_time_known_answer():
    time = np.arange(0, 40e-9, 10e-12)
    wave = 0.35 * (1 - np.exp(-time / 1e-9))
    expected = 1e-9 * np.log(0.35 / 0.5e-3)
    assert settle_time(time, wave, 0.0, 0.5e-3) == pytest.approx(expected, abs=20e-12)


def test_settle_time_from_a_later_start():
    time = np.arange(0, 40e-9, 10e-12)
    wave = np.where(time < 20e-9, 0.0, 0.35 * (1 - np.exp(-(time - 20e-9) / 1e-9)))
    assert settle_time(time, wave, 20e-9, 0.5e-3) == pytest.approx(1e-9 * np.log(700), abs=20e-12)


def test_settle_time_unsettled_fails():
    time = np.arange(0, 40e-9, 10e-12)
    with pytest.raises(SimulationError):
        settle_time(time, np.sin(time / 1e-9), 0.0, 0.5e-3)


# Supply exponent of a current

def test_supply_exponent_known_answer():
    low, high = 1e-3 * 0.665 ** 0.3, 1e-3 * 0.735 ** 0.3
    assert bias_drift.supply_exponent(low, high) == pytest.approx(0.3)


def test_supply_exponent_of_a_flat_current_is_zero():
    assert bias_drift.supply_exponent(1.5e-3, 1.5e-3) == 0.0


@pytest.mark.parametrize("pair", [(0.0, 1e-3), (1e-3, -1e-3), (float("nan"), 1e-3)])
def test_supply_exponent_of_bad_currents_fails(pair):
    with pytest.raises(bias_drift.DriftError):
        bias_drift.supply_exponent(*pair)
