# VC step bench tests
import numpy as np
import pytest

from benches import bias_step
from benches.kielo_bench import BenchError

PS = 1e-12


def stepped_change(start, response, offset=3 * PS, size=-10 * PS):
    """Delay change of a run against its baseline, with the step's response from edge start - 1 on."""
    change = np.full(start + bias_step.EDGES + 2, offset)
    change[start - 1:start - 1 + len(response)] += size * np.asarray(response)
    change[start - 1 + len(response):] += size
    return change


# Share of the final change

@pytest.mark.parametrize("size", [-10 * PS, +4 * PS])
def test_shares_known_answer(size):
    change = stepped_change(6, [0.0, 0.5, 0.9], size=size)
    final, fractions = bias_step.shares(change, 6)
    assert final == pytest.approx(size)
    assert fractions[:4] == pytest.approx([0.0, 0.5, 0.9, 1.0])


def test_shares_keep_edge_order():
    # A slow first edge and an overshooting first edge must not read alike
    slow = bias_step.shares(stepped_change(6, [0.0, 0.6, 0.95]), 6)[1]
    fast = bias_step.shares(stepped_change(6, [0.0, 1.05, 0.98]), 6)[1]
    assert slow[1] == pytest.approx(0.6) and fast[1] == pytest.approx(1.05)
    assert slow[2] == pytest.approx(0.95) and fast[2] == pytest.approx(0.98)


def test_shares_without_a_step_fail():
    with pytest.raises(BenchError):
        bias_step.shares(np.full(20, 3 * PS), 6)


def test_shares_past_the_run_fail():
    with pytest.raises(BenchError):
        bias_step.shares(stepped_change(6, [0.0, 1.0])[:10], 6)


# Pairing of tap 0 and tap 8 falls

def square(time, period, first_fall, vdd=0.7):
    phase = np.mod(time - first_fall, period)
    return np.where(phase < period / 2, 0.0, vdd)


def test_edges_pair_tap8_with_its_own_launch():
    period, delay = 1000 * PS, 980 * PS
    time = np.arange(0, 12e-9, 1 * PS)
    wave = {"time": time, bias_step.LAUNCH: square(time, period, 0.3e-9),
            bias_step.ARRIVAL: square(time, period, 0.3e-9 + delay)}
    launch, arrival = bias_step.edges(wave, 0.7, 5, period, 0.2e-9)
    assert launch[0] == pytest.approx(0.3e-9, abs=1 * PS)
    assert arrival - launch == pytest.approx(np.full(5, delay), abs=1 * PS)


def test_edges_too_few_fail():
    period = 1000 * PS
    time = np.arange(0, 3e-9, 1 * PS)
    wave = {"time": time, bias_step.LAUNCH: square(time, period, 0.3e-9), bias_step.ARRIVAL: square(time, period, 1.2e-9)}
    with pytest.raises(BenchError):
        bias_step.edges(wave, 0.7, 5, period, 0.2e-9)


# Swapping the bias cell

def test_replace_bias_swaps_only_the_bias(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt kielo_cp A\nR1 A 0 1\n.ends\n"
                                          ".subckt kielo_bias A\nR1 A 0 1\n.ends kielo_bias\n")
    other = tmp_path / "other.sp"
    other.write_text("* other\n.subckt kielo_bias A\nR1 A 0 2\n.ends kielo_bias\n")
    bias_step.replace_bias(tmp_path, other)
    text = (tmp_path / "cells.spice").read_text()
    assert "R1 A 0 2" in text and text.count("R1 A 0 1") == 1


def test_replace_bias_without_cell_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt kielo_bias A\n.ends\n")
    other = tmp_path / "other.sp"
    other.write_text(".subckt kielo_cp A\n.ends\n")
    with pytest.raises(BenchError):
        bias_step.replace_bias(tmp_path, other)
