# Bias DAC mismatch bench tests
import math
import pathlib

import numpy as np
import pytest

import benches.dac_mismatch as bench
from benches.kielo_bench import BenchError
from benches.mismatch import subcircuits

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT = 50e-9
BASE = 384 * UNIT


def binary_dac(weights, base=BASE):
    """Current of a binary DAC at every code, with leg k carrying weights[k] units."""
    codes = np.arange(bench.CODES)
    legs = np.array([(codes >> bit) & 1 for bit in range(bench.BITS)])
    return base + UNIT * np.asarray(weights, dtype=float) @ legs


IDEAL = [1 << bit for bit in range(bench.BITS)]


# Steps of one sample

def test_ideal_dac_passes():
    result = bench.step_figures(binary_dac(IDEAL))
    assert result["lsb"] == pytest.approx(UNIT)
    assert np.allclose(result["errors"], 0.0, atol=1e-9)
    assert result["wrong_sign"] == 0
    assert abs(result["worst"]) < 1e-9
    assert result["share"] == pytest.approx(100 / 384)
    assert result["share_code"] == 0


def test_small_errors_stay_within_one_lsb():
    # The lowest leg 40 % strong and bit 3 5 % weak: every step keeps its sign within one LSB
    weights = list(IDEAL)
    weights[0] = 1.4
    weights[3] = 7.6
    result = bench.step_figures(binary_dac(weights))
    assert result["wrong_sign"] == 0
    assert result["worst_code"] == 7
    assert result["worst"] == pytest.approx(-0.8)


def test_dropping_carry_is_not_monotonic():
    # The top leg 10 % weak: the step from 127 to 128 falls by 11.8 units
    weights = list(IDEAL)
    weights[7] = 115.2
    result = bench.step_figures(binary_dac(weights))
    lsb = (255 - 12.8) * UNIT / 255
    assert result["lsb"] == pytest.approx(lsb)
    assert result["worst_code"] == 127
    assert result["worst"] == pytest.approx(-11.8 * UNIT / lsb - 1)
    assert result["wrong_sign"] == 1
    assert result["share_code"] == 127
    assert result["share"] == pytest.approx(11.8 / (384 + 127) * 100)


def test_strong_leg_counts_every_wrong_step():
    # Bit 0 three units strong: each of the 127 carries out of bit 0 drops by two units
    weights = list(IDEAL)
    weights[0] = 4.0
    result = bench.step_figures(binary_dac(weights))
    assert result["wrong_sign"] == 127
    assert result["worst"] == pytest.approx(-2 * 255 / 258 - 1)
    assert result["worst_code"] == 1


def test_falling_dac_is_refused():
    with pytest.raises(BenchError):
        bench.step_figures(binary_dac(IDEAL)[::-1])


def test_short_sweep_is_refused():
    with pytest.raises(BenchError):
        bench.step_figures(binary_dac(IDEAL)[:-1])


# Figures over the samples

def test_summary_takes_the_worst_sample_and_carry():
    strong = list(IDEAL)
    strong[7] = 130.0
    weak = list(IDEAL)
    weak[7] = 120.0
    results = [bench.step_figures(binary_dac(weights)) for weights in (IDEAL, strong, weak)]
    summary = bench.sample_summary(results)
    assert summary["samples"] == 3
    assert summary["worst_step_code"] == 127
    assert summary["worst_step_lsb"] == pytest.approx(results[2]["worst"])
    assert summary["wrong_sign_samples"] == 1
    top = np.array([result["errors"][127] for result in results])
    assert summary["carry128_mean_lsb"] == pytest.approx(np.mean(top))
    assert summary["carry128_sigma_lsb"] == pytest.approx(np.std(top, ddof=1))
    assert summary["carry_3sigma_code"] == 127
    assert summary["carry_3sigma_lsb"] == pytest.approx(abs(np.mean(top)) + 3 * np.std(top, ddof=1))
    assert summary["step_share_max_code"] == 127
    assert summary["step_3sigma_code"] == 127
    assert summary["step_3sigma_lsb"] == pytest.approx(summary["carry_3sigma_lsb"])


def test_summary_finds_a_segment_carry_off_the_binary_carries():
    # Segments of 64 units: the third turns on at 191 to 192, and its size moves from sample to sample
    codes = np.arange(bench.CODES)
    results = []
    for size in (64.0, 63.0, 65.5, 62.5):
        current = BASE + UNIT * (codes + (size - 64) * (codes >= 192))
        results.append(bench.step_figures(current))
    summary = bench.sample_summary(results)
    errors = np.array([result["errors"][191] for result in results])
    assert summary["step_3sigma_code"] == 191
    assert summary["step_3sigma_lsb"] == pytest.approx(abs(np.mean(errors)) + 3 * np.std(errors, ddof=1))
    assert summary["carry_3sigma_lsb"] < summary["step_3sigma_lsb"]


def test_summary_needs_two_samples():
    with pytest.raises(BenchError):
        bench.sample_summary([bench.step_figures(binary_dac(IDEAL))])


# Code sources and the sweep's table

def bit_levels(code, vdd=0.7):
    """Bit voltages at a code, from the bench's own bit expressions turned into Python."""
    levels = []
    for line in bench.code_lines().splitlines()[1:]:
        expression = line.split("v = ", 1)[1].replace("{vdd}", repr(vdd)).replace("v(code)", repr(float(code)))
        levels.append(eval(expression, {"floor": math.floor, "min": min, "max": max}))
    return levels


def test_bits_sit_on_the_rails_at_whole_codes():
    for code in (0, 1, 63, 64, 127, 128, 200, 255):
        assert bit_levels(code) == pytest.approx([0.7 * ((code >> bit) & 1) for bit in range(bench.BITS)])


def test_bits_ramp_between_codes():
    assert bit_levels(127.5) == pytest.approx([0.35] * bench.BITS)
    assert bit_levels(127.25) == pytest.approx([0.7] * 7 + [0.0])
    assert bit_levels(127.75) == pytest.approx([0.0] * 7 + [0.7])
    # A sweep value just short of a whole code reads as that code
    assert bit_levels(128 - 1e-9) == pytest.approx([0.0] * 7 + [0.7])


def test_sweep_table_gives_whole_codes():
    rows = [(step * bench.SWEEP_STEP, 1e-4 + step * bench.SWEEP_STEP * 1e-7)
            for step in range(int(255 / bench.SWEEP_STEP) + 1)]
    table = "".join(f" {code:.6e}\t{current:.6e}\n" for code, current in rows)
    current = bench.currents(table)
    assert current.shape == (bench.CODES,)
    assert current[255] == pytest.approx(1e-4 + 255e-7)
    assert current[17] == pytest.approx(1e-4 + 17e-7)


def test_short_sweep_table_fails():
    table = "".join(f" {code:.6e}\t{1e-4 + code * 1e-7:.6e}\n" for code in range(200))
    with pytest.raises(BenchError):
        bench.currents(table)


def test_empty_table_fails():
    with pytest.raises(BenchError):
        bench.currents("")


# Sample netlist

def product_bias():
    return subcircuits((ROOT / "spice" / "kielo_bias.sp").read_text())


def test_sample_senses_np2_and_offsets_every_device():
    netlist, devices = bench.sensed_netlist(product_bias(), lambda: 1.0)
    lines = netlist.splitlines()
    assert lines[0].split()[-1] == bench.SENSE_NET
    devices_found = [line for line in lines if line.startswith("n")]
    assert devices == len(devices_found) == 72
    for line in devices_found:
        fins = int(line.split("nfin=")[1].split()[0])
        assert float(line.split("delvtrand=")[1]) == pytest.approx(0.025 / math.sqrt(fins), rel=1e-5)
    sensed = [line for line in lines if line.startswith("np2 ")]
    assert sensed[0].split()[1] == bench.SENSE_NET
    assert not any(line.startswith("np1 ") and bench.SENSE_NET in line for line in lines)


def test_clean_sample_has_no_offsets():
    netlist, devices = bench.sensed_netlist(product_bias(), None)
    assert devices == 72 and "delvtrand" not in netlist
