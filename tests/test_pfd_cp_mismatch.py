# PFD and pump mismatch bench tests
import math

import pytest

import benches.pfd_cp as pfd_cp
import benches.pfd_cp_mismatch as bench

ICP = 50e-6
VDD = 0.7
PS = 1e-12


def line(offset_ps, slope=1.0):
    """Charge per cycle of a pump whose zero-charge phase is offset_ps, as a function of error in s."""
    return lambda error: slope * ICP * (error - offset_ps * PS)


def points_of(charge, errors_ps):
    return {error * PS: charge(error * PS) for error in errors_ps}


# Zero-charge phase

def test_a_zero_inside_the_bracket_is_interpolated():
    phase = bench.zero_phase(points_of(line(1.5), (-4, 4)), ICP)
    assert phase == pytest.approx(1.5 * PS)


def test_the_sign_of_the_zero_follows_the_charge():
    assert bench.zero_phase(points_of(line(-2.5), (-4, 4)), ICP) == pytest.approx(-2.5 * PS)
    assert bench.zero_phase(points_of(line(2.5), (-4, 4)), ICP) == pytest.approx(2.5 * PS)


def test_a_zero_outside_the_bracket_needs_a_run_near_it():
    points = points_of(line(20.0), (-4, 4))
    assert bench.zero_phase(points, ICP) is None
    estimate = bench.next_error(points)
    assert estimate == pytest.approx(20.0 * PS)
    points[estimate] = line(20.0)(estimate)
    assert bench.zero_phase(points, ICP) == pytest.approx(20.0 * PS)


def test_a_curved_charge_takes_secant_steps_to_its_zero():
    def curve(error):
        return ICP * (error + 0.02 * error * error / PS - 18.0 * PS)

    points = points_of(curve, (-4, 4))
    for _ in range(bench.SECANT_STEPS):
        phase = bench.zero_phase(points, ICP)
        if phase is not None:
            break
        estimate = bench.next_error(points)
        points[estimate] = curve(estimate)
    true = (-1 + math.sqrt(1 + 4 * 0.02 * 18.0)) / (2 * 0.02) * PS
    assert phase == pytest.approx(true, abs=0.3 * PS)


def test_a_charge_that_falls_with_the_error_fails():
    with pytest.raises(bench.BenchError, match="falls"):
        bench.zero_phase(points_of(line(0.0, slope=-1.0), (-4, 4)), ICP)


def test_an_estimate_far_beyond_reach_fails():
    with pytest.raises(bench.BenchError, match="beyond"):
        bench.next_error(points_of(line(90.0), (-4, 4)))


def test_equal_charges_give_no_estimate():
    with pytest.raises(bench.BenchError, match="same charge"):
        bench.next_error({-4 * PS: 1e-15, 4 * PS: 1e-15})


# Spread over the samples

def test_the_rms_and_worst_of_known_samples():
    spread = bench.summary([3 * PS, -4 * PS])
    assert spread["rms"] == pytest.approx(math.sqrt(12.5) * PS)
    assert spread["mean"] == pytest.approx(-0.5 * PS)
    assert spread["worst"] == pytest.approx(-4 * PS)
    assert spread["over"] == 0


def test_the_worst_is_found_in_either_order():
    assert bench.summary([-12 * PS, 11 * PS])["worst"] == pytest.approx(-12 * PS)
    assert bench.summary([11 * PS, -12 * PS])["worst"] == pytest.approx(-12 * PS)
    assert bench.summary([11 * PS, -12 * PS, 2 * PS])["over"] == 2


def test_no_sample_fails():
    with pytest.raises(bench.BenchError):
        bench.summary([])


# Charge of one copy

def found_for(tag, charge, change=0.0, drift=0.0, swing=VDD, cycles=pfd_cp.CYCLES):
    return {f"q_{tag}_{cycles - 1}": -(charge - change), f"q_{tag}_{cycles}": -charge,
            f"vbp_{tag}": 0.45 + drift, f"vbp0_{tag}": 0.45, f"upmax_{tag}": swing, f"dnmax_{tag}": VDD,
            f"upbmin_{tag}": 0.0, f"dnbmin_{tag}": 0.0}


def test_the_charge_into_vc_is_the_measure_negated():
    value, failures = bench.charge_at(found_for("p4_00", 2e-16), "p4_00", ICP, VDD)
    assert value == pytest.approx(2e-16)
    assert failures == []


def test_an_unsettled_or_drifting_or_short_copy_is_void():
    _, failures = bench.charge_at(found_for("p4_00", 2e-16, change=0.2 * PS * ICP), "p4_00", ICP, VDD)
    assert any("one cycle to the next" in text for text in failures)
    _, failures = bench.charge_at(found_for("p4_00", 2e-16, drift=2e-3), "p4_00", ICP, VDD)
    assert any("amplifier output" in text for text in failures)
    _, failures = bench.charge_at(found_for("p4_00", 2e-16, swing=0.5), "p4_00", ICP, VDD)
    assert any("supply" in text for text in failures)


def test_the_longer_run_is_read_at_its_own_cycles():
    found = found_for("m4_00", -1e-16, cycles=pfd_cp.LONG_CYCLES)
    value, failures = bench.charge_at(found, "m4_00", ICP, VDD, pfd_cp.LONG_CYCLES)
    assert value == pytest.approx(-1e-16) and failures == []
    with pytest.raises(bench.BenchError, match="not measured"):
        bench.charge_at(found, "m4_00", ICP, VDD)


def test_tags_keep_the_sign_and_the_hundredths():
    assert bench.tag_for(-4.0) == "m4_00"
    assert bench.tag_for(18.37) == "p18_37"
