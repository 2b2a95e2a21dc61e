# Tap buffer mismatch bench tests
import math

import numpy as np
import pytest

import benches.tapbuf_mismatch as bench
from benches.spicerun import SimulationError
from model.measure import MeasureError

PS = 1e-12
VDD = 0.665
PERIOD = bench.PERIOD

COMBINER = """* Rising-edge combiner
.subckt kielo_combiner A Y VDD VSS

* first stage
NB1 Y A VSS VSS nmos_slvt l=20n nfin=4 $ pull-down
NB2 Y A VDD VDD pmos_slvt l=20n nfin=16
Cw_Y Y VSS {cwire*cspread*wirex}
.ends kielo_combiner
"""


class Draws:
    """Stands in for numpy's generator, returning the sigma times a fixed number."""

    def __init__(self, value):
        self.value = value

    def normal(self, mean, sigma):
        return mean + self.value * sigma


# Sampling

def test_every_device_takes_an_offset_over_root_fins():
    text, count = bench.sample_subckt(COMBINER, Draws(2.0), "kielo_combiner_sample")
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert count == len(devices) == 2
    offsets = [float(line.split("delvtrand=")[1]) for line in devices]
    assert offsets == pytest.approx([2 * 0.025 / math.sqrt(4), 2 * 0.025 / math.sqrt(16)])
    assert ".subckt kielo_combiner_sample A Y VDD VSS" in text
    assert ".ends kielo_combiner_sample" in text
    assert "Cw_Y Y VSS {cwire*cspread*wirex}" in text


def test_only_keeps_the_draws_of_the_other_devices():
    text, count = bench.sample_subckt(COMBINER, Draws(2.0), "s", only="NB2")
    offsets = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if line.startswith("N")]
    assert count == 2 and offsets == pytest.approx([0.0, 2 * 0.025 / 4])
    seeded, _ = bench.sample_subckt(COMBINER, np.random.default_rng(3), "s", only="NB2")
    full, _ = bench.sample_subckt(COMBINER, np.random.default_rng(3), "s")
    assert seeded.splitlines()[-3] == full.splitlines()[-3]


def test_seeded_samples_repeat():
    first, _ = bench.sample_subckt(COMBINER, np.random.default_rng(7), "s")
    second, _ = bench.sample_subckt(COMBINER, np.random.default_rng(7), "s")
    other, _ = bench.sample_subckt(COMBINER, np.random.default_rng(8), "s")
    assert first == second and first != other


def test_device_without_fins_fails():
    with pytest.raises(SimulationError):
        bench.sample_subckt(COMBINER.replace("nfin=16", ""), Draws(1.0), "s")


def test_netlist_without_combiner_fails():
    with pytest.raises(SimulationError):
        bench.combiner_text(".subckt kielo_obuf A Y VDD VSS\n.ends kielo_obuf\n")


# Waves

def ramp(time, at, rising, width=350 * PS):
    """A ramp between the rails that crosses mid-rail at the given time."""
    level = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return level if rising else VDD - level


def waves(delays, spacing=PERIOD / 8):
    """Taps and buffer outputs of one measured edge each, with the given buffer delays."""
    time = np.arange(0, bench.STOP, 0.25 * PS)
    wave = {"time": time}
    for (k, side), delay in zip(bench.PATH, delays):
        at = bench.START + bench.MEASURED * PERIOD + k * spacing
        rising = side == "p"
        wave[f"v({bench.tap_name(k, side)})"] = ramp(time, at, rising)
        wave[f"v({bench.buffer_name(k, side)})"] = ramp(time, at + delay, rising, width=10 * PS)
    return wave


KNOWN = np.array([14.0, 18.0, 14.5, 18.5, 15.0, 17.5, 13.5, 18.0, 14.0]) * PS


def test_buffer_delays_known_answer():
    assert bench.buffer_delays(waves(KNOWN), VDD) == pytest.approx(KNOWN, abs=0.02 * PS)


def test_missing_buffer_wave_fails():
    wave = waves(KNOWN)
    del wave["v(xcomb.buf4n)"]
    with pytest.raises(MeasureError):
        bench.buffer_delays(wave, VDD)


def test_late_tap_fails():
    with pytest.raises(MeasureError):
        bench.buffer_delays(waves(KNOWN, spacing=PERIOD / 4), VDD)


def test_skew_share_known_answer():
    assert bench.skew_share(KNOWN) == pytest.approx(15.0 * PS - (14.0 + 14.0) * PS / 2)
    with pytest.raises(MeasureError):
        bench.skew_share(KNOWN[:8])


def clock(highs, lag=20 * PS):
    """CKI cycles a quarter period long with the given high times, from one period before the measured one."""
    time = np.arange(0, bench.STOP, 0.25 * PS)
    level = np.zeros_like(time)
    base = bench.START + (bench.MEASURED - 1) * PERIOD + lag
    for cycle in range(8):
        rise = base + cycle * PERIOD / 4
        high = highs[cycle % 4]
        edge = np.clip(np.minimum(time - rise, rise + high - time) / (5 * PS) + 0.5, 0, 1)
        level = np.maximum(level, edge)
    return time, level * VDD


def test_cycle_duties_known_answer_and_correction():
    quarter = PERIOD / 4
    highs = [0.50 * quarter, 0.48 * quarter, 0.52 * quarter, 0.49 * quarter]
    time, cki = clock(highs)
    equal = np.full(9, 15 * PS)
    assert bench.cycle_duties(time, cki, VDD, equal) == pytest.approx([50, 48, 52, 49], abs=0.01)
    stretched = equal.copy()
    stretched[8] += 8 * PS
    assert bench.cycle_duties(time, cki, VDD, stretched) == pytest.approx(
        np.array([50, 48, 52, 49]) - PS / quarter * 100, abs=0.01)


def test_clock_without_falls_fails():
    time = np.arange(0, bench.STOP, PS)
    cki = np.where(time > bench.START, VDD, 0.0)
    with pytest.raises(MeasureError):
        bench.cycle_duties(time, cki, VDD, np.zeros(9))


def test_rms_known_answer_and_bad_input():
    assert bench.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    with pytest.raises(MeasureError):
        bench.rms([])
    with pytest.raises(MeasureError):
        bench.rms([1.0, float("nan")])


def sample(delays, duties):
    return {"delays": np.array(delays), "duties": np.array(duties)}


@pytest.mark.parametrize("high, low", [(53.0, 48.0), (52.0, 46.0)])
def test_summary_picks_the_worst_offset_either_way(high, low):
    clean = sample(np.zeros(9), [50, 50, 50, 50])
    samples = [sample(np.zeros(9), [50, high, 50, 50]), sample(np.zeros(9), [low, 50, 50, 50])]
    result = bench.summary(clean, samples)
    assert result["duty_worst_pct"] == pytest.approx(max(high - 50, low - 50, key=abs))
    assert result["duty_sigma_pct"][1] == pytest.approx(np.std([high, 50], ddof=1))


def test_summary_tap4_share_against_the_clean_part():
    clean = sample(np.full(9, 10 * PS), [50] * 4)
    delays = np.full(9, 10 * PS)
    delays[4] += 2 * PS
    result = bench.summary(clean, [sample(delays, [50] * 4), sample(np.full(9, 10 * PS), [50] * 4)])
    assert result["tap4_skew_rms_ps"] == pytest.approx(math.sqrt(2.0))
    assert result["delay_rms_ps"][4] == pytest.approx(math.sqrt(2.0))


def test_summary_needs_two_samples():
    with pytest.raises(MeasureError):
        bench.summary(sample(np.zeros(9), [50] * 4), [sample(np.zeros(9), [50] * 4)])
