# Measurement function tests
import math
import shutil
import subprocess

import numpy as np
import pytest

from model.measure import (MeasureError, average_power, bandwidth_ratio, count_cycles, crossings,
                           duty_cycles, duty_error_pct, fit_decay, phase_errors, read_wrdata,
                           settle_index, worst)

PS = 1e-12
NS = 1e-9
PERIOD = 1 * NS


def edge_train(errors, period=PERIOD):
    """Tap 0 rises every period and tap 8 rises errors[k] after tap 0 rise k + 1."""
    errors = np.asarray(errors)
    ref = np.arange(errors.size + 1) * period
    fb = ref[1:] + errors
    return ref, fb


def decaying(start, count=60):
    return start * 0.73 ** np.arange(count) + 3 * PS


# wrdata files

def write(path, text):
    path.write_text(text)
    return path


GOOD = """ time            v(in)           v(OUT)          i(V1)
 0.0e+00  0.0e+00  0.0e+00  0.0e+00
 1.0e-12  1.0e+00  0.5e+00 -2.0e-03
 1.0e-12  1.0e+00  0.5e+00 -2.0e-03
 2.0e-12  1.0e+00  0.7e+00 -1.0e-03
"""


def test_read_wrdata_matches_names_and_drops_repeated_time(tmp_path):
    data = read_wrdata(write(tmp_path / "good.txt", GOOD), ["V(out)", "i(v1)"])
    assert set(data) == {"time", "V(out)", "i(v1)"}
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 2e-12])
    np.testing.assert_array_equal(data["V(out)"], [0, 0.5, 0.7])
    np.testing.assert_array_equal(data["i(v1)"], [0, -2e-3, -1e-3])


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0 0\n",
    " time v(in)\n 0 0\n 1e-12 1\n",
    " time v(out)\n 0 0\n 1e-12 nan\n",
    " time v(out)\n 0 0\n 1e-12 1\n 0.5e-12 2\n",
    " time v(out)\n 2e-12 0\n 1e-12 1\n 0 2\n",
    " time v(out)\n 0 0\n 1e-12 abc\n",
    " time v(out)\n 0 0\n 1e-12\n",
    " v(out) time\n 0 0\n 1e-12 1\n",
], ids=["empty", "header only", "one row", "missing column", "nan", "time goes back",
        "reversed time", "text token", "short row", "time not first"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "bad.txt", text), ["v(out)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


RC_DECK = """* RC charge
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.options method=trap reltol=1e-4
.tran 2p 10n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(out) i(V1)
.endc
.end
"""


def test_read_wrdata_of_a_real_ngspice_run(tmp_path):
    deck = write(tmp_path / "rc.cir", RC_DECK)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=20)
    assert result.returncode == 0, result.stdout + result.stderr
    data = read_wrdata(tmp_path / "rc.txt", ["V(OUT)", "i(v1)"])

    # Check the half-swing time against tau ln 2
    half = crossings(data["time"], data["V(OUT)"], 0.5, "rise")
    assert half.size == 1
    assert half[0] == pytest.approx(0.5 * PS + 1 * NS * math.log(2), abs=2 * PS)

    # Check the energy drawn from the source against C V^2
    power = average_power(data["time"], 1.0, data["i(v1)"], 0, 10 * NS)
    assert power == pytest.approx(1e-12 / (10 * NS), rel=0.01)


# Crossings

def test_crossings_of_a_sine():
    time = np.arange(0, 3 * NS, 1 * PS)
    signal = 0.35 + 0.35 * np.sin(2 * np.pi * (time / PERIOD - 0.1))
    rises = crossings(time, signal, 0.35, "rise")
    falls = crossings(time, signal, 0.35, "fall")
    np.testing.assert_allclose(rises, (np.arange(3) + 0.1) * PERIOD, atol=0.01 * PS)
    np.testing.assert_allclose(falls, (np.arange(3) + 0.6) * PERIOD, atol=0.01 * PS)


def test_crossings_interpolate_between_samples():
    time = np.array([0, 1, 2, 3]) * NS
    signal = np.array([0, 1, 1, 0])
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25 * NS])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([2.75 * NS])


@pytest.mark.parametrize("time, signal, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0, 1, 2], [0, np.nan, 0], "rise"),
    ([2, 1, 0], [0, 1, 0], "rise"),
    ([], [], "rise"),
])
def test_crossings_reject_bad_input(time, signal, edge):
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.5, edge)


# Phase errors, settling and decay

@pytest.mark.parametrize("start", [50 * PS, -50 * PS])
def test_phase_errors_of_a_known_train(start):
    expected = decaying(start)
    ref, fb = edge_train(expected)
    errors = phase_errors(ref, fb)
    assert errors.size == expected.size
    np.testing.assert_allclose(errors, expected, atol=0.1 * PS)


def test_phase_errors_keep_pairing_when_the_sign_changes():
    expected = np.array([-40, -10, 10, 40, 10, -10, -40]) * PS
    ref, fb = edge_train(expected)
    np.testing.assert_allclose(phase_errors(ref, fb), expected, atol=0.1 * PS)


def test_phase_errors_drop_the_edge_cut_off_at_the_end():
    ref, fb = edge_train(decaying(50 * PS, count=10))
    errors = phase_errors(np.append(ref, ref[-1] + PERIOD), fb)
    assert errors.size == 10


def test_phase_errors_reject_an_extra_edge():
    ref, fb = edge_train(decaying(50 * PS, count=10))
    with pytest.raises(MeasureError):
        phase_errors(ref, np.sort(np.append(fb, fb[4] + 100 * PS)))


def test_phase_errors_reject_a_missing_edge():
    ref, fb = edge_train(decaying(50 * PS, count=10))
    with pytest.raises(MeasureError):
        phase_errors(ref, np.delete(fb, 4))


@pytest.mark.parametrize("ref, fb", [
    ([0, 1 * NS], [1 * NS]),
    ([0, 1 * NS, 2 * NS], [1 * NS]),
    ([0, 2 * NS, 1 * NS, 3 * NS], [1 * NS, 2 * NS, 3 * NS]),
    ([], []),
])
def test_phase_errors_reject_short_or_unsorted_edges(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


@pytest.mark.parametrize("start", [50 * PS, -50 * PS])
def test_settle_index_of_a_known_decay(start):
    # 50 ps x 0.73^k falls below 1 ps from k = 13
    index, settled = settle_index(decaying(start), 1 * PS, 20)
    assert index == 13
    assert settled == pytest.approx(3 * PS, abs=0.1 * PS)


def test_settle_index_rejects_an_unsettled_tail():
    errors = decaying(50 * PS)
    errors[-3] += 5 * PS
    with pytest.raises(MeasureError):
        settle_index(errors, 1 * PS, 20)


def test_settle_index_rejects_too_few_errors():
    with pytest.raises(MeasureError):
        settle_index(decaying(50 * PS, count=20), 1 * PS, 20)


@pytest.mark.parametrize("start", [50 * PS, -50 * PS])
def test_fit_decay_of_a_known_decay(start):
    errors = decaying(start)
    _, settled = settle_index(errors, 1 * PS, 20)
    assert fit_decay(errors, settled, 0, 15) == pytest.approx(0.27, abs=0.005)


def test_fit_decay_of_a_ringing_decay():
    errors = 3 * PS + 40 * PS * (-0.6) ** np.arange(30)
    assert fit_decay(errors, 3 * PS, 0, 12) == pytest.approx(1.6, abs=0.005)


def test_fit_decay_rejects_flat_errors():
    errors = 3 * PS + 0.5 * PS * 0.73 ** np.arange(30)
    with pytest.raises(MeasureError):
        fit_decay(errors, 3 * PS, 0, 15)


def test_fit_decay_rejects_growth():
    errors = 3 * PS + 10 * PS * (-1.2) ** np.arange(30)
    with pytest.raises(MeasureError):
        fit_decay(errors, 3 * PS, 0, 15)


@pytest.mark.parametrize("first, last", [(0, 1), (10, 5), (0, 60), (-1, 5)])
def test_fit_decay_rejects_bad_ranges(first, last):
    with pytest.raises(MeasureError):
        fit_decay(decaying(50 * PS), 3 * PS, first, last)


def test_bandwidth_ratio():
    assert bandwidth_ratio(0.27) == pytest.approx(0.050088, rel=1e-4)
    assert bandwidth_ratio(1 - math.exp(-2 * math.pi * 0.1)) == pytest.approx(0.1)


@pytest.mark.parametrize("a", [0, 1, 1.5, -0.2, float("nan")])
def test_bandwidth_ratio_rejects_out_of_range(a):
    with pytest.raises(MeasureError):
        bandwidth_ratio(a)


# Duty cycle

def test_duty_cycles_of_a_sampled_square_wave():
    time = np.arange(0, 6 * NS, 1 * PS)
    phase = (time / PERIOD + 0.05) % 1
    level = np.where(phase < 0.4, 0.7, 0.0)
    rises = crossings(time, level, 0.35, "rise")
    falls = crossings(time, level, 0.35, "fall")

    duties = duty_cycles(rises, falls, 2.5 * NS, 3)
    np.testing.assert_allclose(duties, [0.4, 0.4, 0.4], atol=0.002)
    assert duty_error_pct(duties) == pytest.approx(10, abs=0.2)

    # Swap the edges and the duty must flip
    np.testing.assert_allclose(duty_cycles(falls, rises, 1.5 * NS, 3), [0.6, 0.6, 0.6], atol=0.002)


def test_duty_cycles_start_at_the_first_rise_at_or_after_start():
    rises = np.array([0, 1, 2, 3]) * NS
    falls = np.array([0.3, 1.5, 2.7]) * NS
    np.testing.assert_allclose(duty_cycles(rises, falls, 1 * NS, 2), [0.5, 0.7])
    np.testing.assert_allclose(duty_cycles(rises, falls, 0.1 * NS, 1), [0.5])


@pytest.mark.parametrize("duties, expected", [([0.52, 0.47], 3.0), ([0.47, 0.52], 3.0),
                                              ([0.5, 0.56], 6.0), ([0.44, 0.5], 6.0)])
def test_duty_error_pct_takes_the_worst_cycle(duties, expected):
    assert duty_error_pct(duties) == pytest.approx(expected)


@pytest.mark.parametrize("rises, falls, count", [
    ([0, 1, 2], [0.5, 1.5], 3),
    ([0, 1, 2], [0.5], 2),
    ([0, 1, 2], [0.3, 0.6, 1.5], 2),
    ([0, 2, 1], [0.5, 1.5], 2),
    ([0, 1, 2], [], 2),
    ([0, 1, 2], [0.5, 1.5], 0),
])
def test_duty_cycles_reject_missing_or_disordered_edges(rises, falls, count):
    with pytest.raises(MeasureError):
        duty_cycles(np.array(rises) * NS, np.array(falls) * NS, 0, count)


@pytest.mark.parametrize("duties", [[], [0.5, float("nan")], [0.5, 1.2]])
def test_duty_error_pct_rejects_bad_input(duties):
    with pytest.raises(MeasureError):
        duty_error_pct(duties)


# Power

def test_average_power_of_a_constant_draw():
    time = np.linspace(0, 2 * NS, 11)
    current = np.full(time.size, -2e-3)
    assert average_power(time, 0.7, current, 0.3 * NS, 1.7 * NS) == pytest.approx(1.4e-3)


def test_average_power_of_a_ramp_between_samples():
    time = np.linspace(0, 2 * NS, 5)
    voltage = np.full(time.size, 0.7)
    current = -1e-3 * time / NS
    assert average_power(time, voltage, current, 0.6 * NS, 1.4 * NS) == pytest.approx(0.7e-3)
    assert average_power(time, voltage, -current, 0.6 * NS, 1.4 * NS) == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("start, stop", [(-1 * NS, 1 * NS), (1 * NS, 3 * NS), (1 * NS, 1 * NS),
                                         (1.5 * NS, 0.5 * NS)])
def test_average_power_rejects_bad_windows(start, stop):
    time = np.linspace(0, 2 * NS, 5)
    with pytest.raises(MeasureError):
        average_power(time, 0.7, np.full(5, -1e-3), start, stop)


def test_average_power_rejects_bad_samples():
    time = np.linspace(0, 2 * NS, 5)
    with pytest.raises(MeasureError):
        average_power(time, 0.7, [-1e-3, -1e-3, np.nan, -1e-3, -1e-3], 0, 1 * NS)
    with pytest.raises(MeasureError):
        average_power(time, 0.7, np.full(4, -1e-3), 0, 1 * NS)


# Helpers

@pytest.mark.parametrize("values", [[1, -3], [-3, 1]])
def test_worst_picks_the_largest_key(values):
    assert worst(values) == -3
    assert worst(values, key=lambda value: value) == 1


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


def test_count_cycles():
    edges = np.arange(10) * NS
    assert count_cycles(edges, 2 * NS, 5 * NS) == 3
    assert count_cycles(edges, 2.5 * NS, 5.5 * NS) == 3
    assert count_cycles(edges, 5 * NS, 5 * NS) == 0


@pytest.mark.parametrize("edges, start, stop", [([], 0, 1), ([0, 2, 1], 0, 1), ([0, 1], 1, 0)])
def test_count_cycles_rejects_bad_input(edges, start, stop):
    with pytest.raises(MeasureError):
        count_cycles(edges, start, stop)
