# Skew and jitter laws against a Monte Carlo of the line
import numpy as np
import pytest

from model.skew import (agrees, corrected_errors, jitter_rms, rms_interval, rms_upper_bound, skew_rms,
                        tap_times)

CELLS = 8
PERIOD = 1 / 600e6
SIGMA_E = 0.0119
SIGMA_CELL = 0.2e-12
SAMPLES = 100_000
SEED = 20261220


def rms(values, axis=0):
    return np.sqrt(np.mean(np.square(values), axis=axis))


@pytest.fixture(scope="module")
def skew_taps():
    # Draw cell delays of Ts/M (1 + e) and correct every line onto its own tap M
    rng = np.random.default_rng(SEED)
    delays = PERIOD / CELLS * (1 + SIGMA_E * rng.standard_normal((SAMPLES, CELLS)))
    times = tap_times(delays)
    return dict(corrected=rms(corrected_errors(times)), uncorrected=rms(times - np.arange(CELLS + 1) * PERIOD / CELLS))


@pytest.fixture(scope="module")
def jitter_taps():
    # Restart the line at every reference edge, so each edge starts from a clean tap 0
    rng = np.random.default_rng(SEED + 1)
    edges = PERIOD / CELLS + SIGMA_CELL * rng.standard_normal((SAMPLES, CELLS))
    times = tap_times(edges)
    return rms(times - np.arange(CELLS + 1) * PERIOD / CELLS)


# Skew law

@pytest.mark.parametrize("tap", range(1, CELLS))
def test_skew_law_holds_at_every_tap(skew_taps, tap):
    predicted = skew_rms(PERIOD, SIGMA_E, tap, CELLS)
    print(f"tap {tap}: Monte Carlo {skew_taps['corrected'][tap] * 1e12:.3f} ps, law {predicted * 1e12:.3f} ps")
    assert agrees(skew_taps["corrected"][tap], predicted, SAMPLES)


def test_skew_law_ends_are_zero(skew_taps):
    assert skew_taps["corrected"][0] == 0
    assert skew_taps["corrected"][CELLS] == pytest.approx(0, abs=1e-18)
    assert skew_rms(PERIOD, SIGMA_E, 0, CELLS) == 0
    assert skew_rms(PERIOD, SIGMA_E, CELLS, CELLS) == 0


def test_skew_peaks_at_the_middle_tap(skew_taps):
    law = [skew_rms(PERIOD, SIGMA_E, tap, CELLS) for tap in range(CELLS + 1)]
    assert int(np.argmax(law)) == CELLS // 2
    assert int(np.argmax(skew_taps["corrected"])) == CELLS // 2


def test_middle_tap_matches_budget_form():
    # sigma(tap 4) = T sigma_e / sqrt(32) for eight cells
    assert skew_rms(PERIOD, SIGMA_E, 4, 8) == pytest.approx(PERIOD * SIGMA_E / np.sqrt(32))


# Cases that must lie outside the tolerance

def law_holds(measured, law):
    return all(agrees(measured[tap], law(tap), SAMPLES) for tap in range(1, CELLS))


def test_right_law_holds_over_the_line(skew_taps):
    assert law_holds(skew_taps["corrected"], lambda tap: skew_rms(PERIOD, SIGMA_E, tap, CELLS))


@pytest.mark.parametrize("cells", [CELLS - 1, CELLS + 1, CELLS // 2, 2 * CELLS])
def test_wrong_cell_count_is_caught(skew_taps, cells):
    # M = 7 comes within 0.3% at tap 5, so the middle tap and the line as a whole are judged
    middle = CELLS // 2
    assert not agrees(skew_taps["corrected"][middle], skew_rms(PERIOD, SIGMA_E, middle, cells), SAMPLES)
    assert not law_holds(skew_taps["corrected"], lambda tap: skew_rms(PERIOD, SIGMA_E, min(tap, cells), cells))


@pytest.mark.parametrize("shift", [-1, 1])
def test_wrong_tap_index_is_caught(skew_taps, shift):
    for tap in range(1, CELLS):
        if 0 <= tap + shift <= CELLS:
            predicted = skew_rms(PERIOD, SIGMA_E, tap + shift, CELLS)
            assert not agrees(skew_taps["corrected"][tap], predicted, SAMPLES)


def test_missing_correction_is_caught(skew_taps):
    for tap in range(1, CELLS):
        predicted = skew_rms(PERIOD, SIGMA_E, tap, CELLS)
        assert not agrees(skew_taps["uncorrected"][tap], predicted, SAMPLES)


# Jitter law

@pytest.mark.parametrize("tap", range(1, CELLS + 1))
def test_jitter_grows_as_the_root_of_the_tap(jitter_taps, tap):
    predicted = jitter_rms(SIGMA_CELL, tap)
    print(f"tap {tap}: Monte Carlo {jitter_taps[tap] * 1e15:.1f} fs, law {predicted * 1e15:.1f} fs")
    assert agrees(jitter_taps[tap], predicted, SAMPLES)


def test_jitter_does_not_accumulate_over_reference_edges():
    # Each reference edge restarts the line, so tap M of the tenth edge is no noisier than of the first
    rng = np.random.default_rng(SEED + 2)
    edges = PERIOD / CELLS + SIGMA_CELL * rng.standard_normal((10, SAMPLES, CELLS))
    last = np.array([rms(tap_times(cycle)[:, CELLS] - PERIOD) for cycle in edges])
    for value in last:
        assert agrees(value, jitter_rms(SIGMA_CELL, CELLS), SAMPLES)


def test_linear_jitter_growth_is_caught(jitter_taps):
    for tap in range(2, CELLS + 1):
        assert not agrees(jitter_taps[tap], SIGMA_CELL * tap, SAMPLES)


def test_jitter_of_a_wrong_tap_is_caught(jitter_taps):
    for tap in range(1, CELLS):
        assert not agrees(jitter_taps[tap], jitter_rms(SIGMA_CELL, tap + 1), SAMPLES)


# Tolerances and inputs

def test_interval_known_answer():
    # For 30 samples the chi-square quantiles at 5 and 95% are 18.493 and 43.773
    low, high = rms_interval(30, 0.90)
    assert low == pytest.approx(np.sqrt(30 / 43.773), rel=1e-4)
    assert high == pytest.approx(np.sqrt(30 / 18.493), rel=1e-4)


def test_upper_bound_known_answer():
    # One-sided 90% for 30 samples uses the 10% quantile, 20.599
    assert rms_upper_bound(3e-12, 30) == pytest.approx(3e-12 * np.sqrt(30 / 20.599), rel=1e-4)
    assert rms_upper_bound(3e-12, 30) > 3e-12


def test_interval_narrows_with_count():
    assert np.ptp(rms_interval(100, 0.99)) > np.ptp(rms_interval(10_000, 0.99))


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_samples_fail(count):
    with pytest.raises(ValueError):
        rms_interval(count, 0.9)
    with pytest.raises(ValueError):
        rms_upper_bound(1e-12, count)


def test_corrected_errors_known_answer():
    # Cell 3 is 10 ps slow on a line of 100 ps cells: taps 3 to 7 carry it, less the share of tap 8
    times = tap_times([[100, 100, 110, 100, 100, 100, 100, 100]])[0] * 1e-12
    errors = corrected_errors(times)
    expected = np.array([0, -1.25, -2.5, 6.25, 5.0, 3.75, 2.5, 1.25, 0]) * 1e-12
    assert errors == pytest.approx(expected, abs=1e-18)


def test_corrected_errors_of_an_even_line_are_zero():
    assert corrected_errors(np.arange(9) * 125e-12) == pytest.approx(np.zeros(9), abs=1e-18)


def test_corrected_errors_ignore_the_start_time():
    times = np.array([0, 100, 210, 300, 400]) * 1e-12
    assert corrected_errors(times + 5e-9) == pytest.approx(corrected_errors(times), abs=1e-18)


@pytest.mark.parametrize("times", [[0, 100e-12], [0, 200e-12, 100e-12, 300e-12], [0, 1e-10, float("nan"), 3e-10]])
def test_bad_tap_times_fail(times):
    with pytest.raises(ValueError):
        corrected_errors(times)


def test_tap_outside_the_line_fails():
    with pytest.raises(ValueError):
        skew_rms(PERIOD, SIGMA_E, 9, 8)
    with pytest.raises(ValueError):
        jitter_rms(SIGMA_CELL, -1)
