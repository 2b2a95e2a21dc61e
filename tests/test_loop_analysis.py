# Loop analysis against a synthetic waveform
import importlib.util
import pathlib

import numpy as np
import pytest

from benches.kielo_bench import analyse
from model.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WAVE = CASES / "loop_wave.txt"


def generator():
    spec = importlib.util.spec_from_file_location("make_loop_wave", CASES / "make_loop_wave.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MAKE = generator()


def run(path, gain=MAKE.GAIN, wake_error=MAKE.WAKE_ERROR):
    return analyse(path, MAKE.VDD, MAKE.PERIOD, wake_error, gain)


@pytest.fixture(scope="module")
def figures():
    print(f"analysing {WAVE.name}")
    return run(WAVE)


def test_committed_wave_matches_its_generator(tmp_path):
    first = WAVE.read_text().splitlines()[0]
    assert first == MAKE.HEADER
    assert WAVE.stat().st_size < 1_000_000
    MAKE.write(tmp_path / "again.txt", MAKE.build())
    assert (tmp_path / "again.txt").read_text() == WAVE.read_text()


def test_lock_and_relock(figures):
    # 45.5 ps (0.75)^k stays over 5 ps up to k = 7, the comparison at the tenth REF rise after wake
    assert figures["lock_cycles"] == 8
    assert figures["relock_cycles"] == 10
    assert figures["initial_error_ps"] == pytest.approx(48, abs=0.01)


def test_settled_phase_and_bandwidth(figures):
    assert figures["settled_phase_ps"] == pytest.approx(2.5, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(2.5, abs=0.05)
    assert figures["loop_gain_a_transistors"] == pytest.approx(0.25, abs=0.002)
    assert figures["bw_ratio"] == pytest.approx(np.log(4 / 3) / (2 * np.pi), rel=0.01)
    assert figures["remaining_decay_ps"] < 0.1


def test_duty_of_each_output_cycle(figures):
    for k, duty in enumerate(MAKE.DUTIES):
        assert figures[f"duty_cycle{k}_pct"] == pytest.approx(duty * 100, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(4.5, abs=0.01)


def test_power_and_standby(figures):
    assert figures["power_mw"] == pytest.approx(3.5, abs=0.001)
    assert figures["standby_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["standby_pump_pulses"] == 1


def test_codes_and_cycles(figures):
    assert figures["dac_steps"] == 2
    assert figures["dac_code"] == MAKE.STORED_CODE
    assert figures["cycles_run"] == MAKE.RISES - MAKE.WAKE_RISE - 1


def test_model_matches_its_own_gain(figures):
    assert figures["step_error_pct"] == pytest.approx(0, abs=0.01)


def test_model_error_with_another_gain():
    # Model decay 0.8 against transistors 0.75, as a share of the 45.5 ps step
    k = np.arange(27)
    expected = np.max(0.8 ** k - 0.75 ** k) * 100
    assert run(WAVE, gain=0.2)["step_error_pct"] == pytest.approx(expected, rel=0.01)


def test_initial_error_off_the_wake_error_fails():
    with pytest.raises(MeasureError, match="fifth"):
        run(WAVE, wake_error=-50e-12)
    with pytest.raises(MeasureError, match="fifth"):
        run(WAVE, wake_error=62e-12)


def test_drifting_phase_fails_as_not_settled(tmp_path):
    path = tmp_path / "drift.txt"
    MAKE.write(path, MAKE.build(drift=0.6e-12))
    with pytest.raises(MeasureError, match="not settled"):
        run(path)


def test_tap_8_stopping_early_fails(tmp_path):
    path = tmp_path / "stopped.txt"
    MAKE.write(path, MAKE.build(stop_tap8=20))
    with pytest.raises(MeasureError, match="tap 8"):
        run(path)


def test_vc_drifting_before_wake_fails(tmp_path):
    # 0.1 mV/ns moves VC 0.4 mV over the four reference periods before wake
    path = tmp_path / "standby_drift.txt"
    MAKE.write(path, MAKE.build(vc_slope=0.1e-3 / 1e-9))
    with pytest.raises(MeasureError, match="standby not settled"):
        run(path)


def test_vc_settling_slowly_before_wake_passes(tmp_path):
    # 0.05 mV/ns moves VC 0.2 mV over the same window, inside the bound
    path = tmp_path / "standby_slow.txt"
    MAKE.write(path, MAKE.build(vc_slope=0.05e-3 / 1e-9))
    assert run(path)["lock_cycles"] == 8
