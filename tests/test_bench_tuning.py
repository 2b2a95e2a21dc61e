# Block bench tests
import argparse

import numpy as np
import pytest

import benches.kielo_bench as bench
from benches.kielo_bench import (CODE_TOP, BenchError, Segment, band_order, band_overlaps, code_for, loop_gain,
                                 plan_band, run_length, schedule, tuning_figures)
from model.measure import MeasureError

PS = 1e-12

# A band plan of the band shape, band 2 at code 255 taking 900 ps
PLAN = bench.shaped_plan(bench.PROBE_BAND, bench.PROBE_CODE, 900 * PS)


def table_from(delays):
    return {(band, code): delay for band, pair in enumerate(delays) for code, delay in zip((0, CODE_TOP), pair)}


# Band order and overlap

def test_overlap_known_answer():
    # Band 0 spans 1.0 to 0.6 ns, band 1 spans 1.5 to 0.9 ns, so band 1 reaches 4/0.9 GHz
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9)])
    overlap = band_overlaps(table)[0]
    assert overlap == pytest.approx((4 / 0.9 - 4 / 1.0) / (4 / 1.0) * 100)
    assert overlap == pytest.approx(11.111, abs=1e-3)


def test_gap_gives_negative_overlap():
    table = table_from([(1.0e-9, 0.6e-9), (1.8e-9, 1.1e-9)])
    assert band_overlaps(table)[0] < 0


def test_overlap_missing_band_fails():
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9)])
    del table[1, 0]
    table[2, 0] = 2e-9
    table[2, CODE_TOP] = 1.2e-9
    with pytest.raises(MeasureError):
        band_overlaps(table)


@pytest.mark.parametrize("code", [0, CODE_TOP])
def test_swapped_bands_read_no_overlap(code):
    # A swapped band switch can make a band faster than the one below at one DAC end
    delays = [[1.0e-9, 0.6e-9], [1.5e-9, 0.9e-9], [2.2e-9, 1.3e-9]]
    index = 0 if code == 0 else 1
    delays[1][index], delays[2][index] = delays[2][index], delays[1][index]
    overlaps = band_overlaps(table_from(delays))
    assert 0.0 in (overlaps[0], overlaps[1])
    assert tuning_figures(table_from(delays))["band_overlap_pct"] <= 0.0


def test_band_order_accepts_ordered_bands():
    assert band_order(table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9), (2.2e-9, 1.3e-9)])) == ([0, 1, 2], set())


def test_band_order_names_the_pair_out_of_order():
    bands, unordered = band_order(table_from([(1.0e-9, 0.6e-9), (0.9e-9, 0.7e-9), (2.2e-9, 1.3e-9)]))
    assert bands == [0, 1, 2] and unordered == {(0, 1)}


def test_gap_between_bands_reads_negative():
    overlaps = band_overlaps(table_from([(1.0e-9, 0.6e-9), (1.6e-9, 1.1e-9)]))
    assert overlaps[0] == pytest.approx((1 / 1.1 - 1 / 1.0) / (1 / 1.0) * 100)
    assert overlaps[0] < 0


@pytest.mark.parametrize("order", ["small first", "small last"])
def test_figures_pick_least_and_greatest(order):
    # Overlaps of 40% and 12.5% in either order; the row takes the least
    narrow = [(1.0e-9, 0.6e-9), (1.6e-9, 1.0e-9 / 1.125), (2.6e-9, 1.6e-9 / 1.4)]
    if order == "small last":
        narrow = [(1.0e-9, 0.6e-9), (1.6e-9, 1.0e-9 / 1.4), (2.6e-9, 1.6e-9 / 1.125)]
    figures = tuning_figures(table_from(narrow))
    assert sorted([figures["band_overlap_01_pct"], figures["band_overlap_12_pct"]]) == pytest.approx([12.5, 40])
    assert figures["band_overlap_pct"] == pytest.approx(12.5)
    assert figures["fout_min_ghz"] == pytest.approx(4 / 2.6)
    assert figures["fout_max_ghz"] == pytest.approx(4 / 0.6)


# Codes from the current law

def test_chosen_code_follows_current_law():
    # Delay in inverse proportion to 384 + code: 1.0 ns needs 384 * 1.2 = 460.8 units, code 77
    assert code_for([(0, 1.2e-9), (CODE_TOP, 1.2e-9 * 384 / 639)], 1.0e-9) == 77
    assert code_for([(0, 1.2e-9)], 1.0e-9) == 77


def test_secant_on_the_law_with_a_fixed_part():
    # delay = 0.3 ns + k / (384 + code) is met exactly by a secant through two points
    def delay(code):
        return 0.3e-9 + 500e-9 / (384 + code)

    assert code_for([(0, delay(0)), (200, delay(200))], delay(120)) == 120
    assert code_for([(10, delay(10)), (40, delay(40)), (250, delay(250))], delay(30)) == 30


def test_delay_at_inverts_code_for():
    def delay(code):
        return 0.3e-9 + 500e-9 / (384 + code)

    points = [(0, delay(0)), (CODE_TOP, delay(CODE_TOP))]
    for code in (0, 40, 128, CODE_TOP):
        assert bench.delay_at(points, code) == pytest.approx(delay(code))
        assert code_for(points, bench.delay_at(points, code)) == code


def test_code_outside_the_band_is_not_clipped():
    points = [(0, 1.2e-9), (CODE_TOP, 0.8e-9)]
    assert code_for(points, 1.5e-9) < 0
    assert code_for(points, 0.6e-9) > CODE_TOP


@pytest.mark.parametrize("target, band", [(0.65e-9, 0), (1.1e-9, 2), (2.0e-9, 4), (1.4e-9, 3)])
def test_plan_band_puts_the_delay_nearest_the_middle(target, band):
    assert plan_band(PLAN, target) == band


# Loop gain and run length

def test_loop_gain_uses_signed_currents():
    assert loop_gain(0.8e-9, 40e-6, -40e-6, 150e-15) == pytest.approx(0.8e-9 * 40e-6 / 150e-15)
    assert loop_gain(0.8e-9, 40e-6, -20e-6, 150e-15) == pytest.approx(0.8e-9 * 30e-6 / 150e-15)
    # A pump of the wrong sign, or a line that slows with VC, gives a negative a
    assert loop_gain(0.8e-9, -40e-6, 40e-6, 150e-15) < 0
    assert loop_gain(-0.8e-9, 40e-6, -40e-6, 150e-15) < 0


def test_run_length_known_answer():
    # (0.8)^n 55 ps 0.8 / 0.2 = 0.3 ps at n = 29.6, plus three wake cycles, times 1.25
    assert run_length(0.2, 50 * PS) == 41
    assert run_length(0.2, -50 * PS) == 41
    assert run_length(0.6, 50 * PS) == bench.MIN_CYCLES
    assert run_length(0.05, 50 * PS) == bench.MAX_CYCLES


@pytest.mark.parametrize("gain", [0.0, -0.1, 1.0, 1.3])
def test_run_length_rejects_unstable_gain(gain):
    with pytest.raises(BenchError):
        run_length(gain, 50 * PS)


# Tuning schedule

def test_schedule_changes_only_after_measured_edges_leave():
    period = 1.6e-9
    segments = [Segment(4, 70, 0.0, period), Segment(4, 70, 0.05, period), Segment(4, 70, 0.09, period)]
    plan = schedule(segments, True, 0.2e-9)
    rises = np.array(plan.rises)
    assert plan.first == bench.GATED_EDGES
    assert plan.opening == pytest.approx(rises[plan.first] - period / 4)
    assert np.allclose(np.diff(rises), period)
    for before, change, after in zip(plan.edges, plan.changes[1:], plan.edges[1:]):
        assert change == pytest.approx(rises[before[-1]] + bench.LONGEST * period)
        assert rises[after[0]] > change
        assert rises[after[0]] - change < period + 50e-12
    assert len(rises) == plan.edges[-1][-1] + 2
    assert plan.stop > rises[plan.edges[-1][-1]] + bench.LONGEST * period
    assert plan.stop > rises[-1] + 0.2e-9


def test_schedule_steps_early_behind_a_short_line():
    # A 1.0 ns line at a 1.6 ns period has left the line well before the next REF rise
    period, delay = 1.6e-9, 1.0e-9
    segments = [Segment(0, 0, -0.02, period, settle=1, delay=delay), Segment(0, 0, 0.02, period, settle=1, delay=delay)]
    plan = schedule(segments, True, 0.2e-9)
    rises = np.array(plan.rises)
    change = plan.changes[1]
    assert change == pytest.approx(rises[plan.edges[0][-1]] + bench.EXPECTED_MARGIN * delay + 50e-12)
    assert plan.edges[1][0] == plan.edges[0][-1] + 1
    assert plan.stop == pytest.approx(rises[-1] + 0.3e-9)


def test_schedule_keeps_an_edge_in_flight_behind_a_line_as_long_as_the_period():
    period = 1.6e-9
    segments = [Segment(4, 90, -0.02, period, settle=1, delay=period), Segment(4, 90, 0.02, period, settle=1, delay=period)]
    plan = schedule(segments, True, 0.2e-9)
    assert plan.edges[1][0] == plan.edges[0][-1] + 2


def test_schedule_runs_each_segment_at_its_period():
    segments = [Segment(4, 0, period=2.0e-9), Segment(4, CODE_TOP, period=1.3e-9)]
    plan = schedule(segments, False, 0.2e-9)
    rises = np.array(plan.rises)
    assert plan.first == 0
    assert np.allclose(np.diff(rises[plan.edges[0]]), 2.0e-9)
    assert np.allclose(np.diff(rises[plan.edges[1]]), 1.3e-9)
    assert plan.periods[plan.edges[1][0]] == 1.3e-9


def test_steady_compares_two_different_edges():
    assert bench.steady("test", np.array([1000.1, 1000.3]) * PS) == pytest.approx(1000.3 * PS)
    with pytest.raises(BenchError):
        bench.steady("test", np.array([1000.0, 1001.0]) * PS)


# Run settings

def arguments(bench_name="loop", **extra):
    values = dict(bench=bench_name, corner="tt", fref=6e8, wake_error=50.0, dir=None)
    values.update(extra)
    return argparse.Namespace(**values)


SIGNOFF = {"SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665",
           "SIGNOFF_TEMP": "125", "SIGNOFF_CSPREAD": "1.2", "SIGNOFF_RSPREAD": "1.2",
           "SIGNOFF_FREF": "1e9", "SIGNOFF_WAKE_ERROR_PS": "-50", "SIGNOFF_DIR": "/tmp/run"}


def test_signoff_setting_comes_from_its_variables():
    setting = bench.Setting(arguments(), env=SIGNOFF)
    assert (setting.corner, setting.vdd, setting.temp, setting.cspread) == ("ss", 0.665, 125.0, 1.2)
    assert setting.fref == 1e9
    assert setting.wake_error == pytest.approx(-50e-12)
    assert str(setting.folder) == "/tmp/run"


@pytest.mark.parametrize("name", ["CORNER", "VDD", "TEMP", "CSPREAD", "RSPREAD", "FREF", "WAKE_ERROR_PS", "DIR"])
def test_signoff_run_missing_a_variable_fails(name):
    env = {key: value for key, value in SIGNOFF.items() if key != f"SIGNOFF_{name}"}
    with pytest.raises(BenchError, match=f"SIGNOFF_{name}"):
        bench.Setting(arguments(), env=env)


def test_blocks_needs_no_wake_error():
    env = {key: value for key, value in SIGNOFF.items() if key != "SIGNOFF_WAKE_ERROR_PS"}
    assert bench.Setting(arguments("blocks"), env=env).fref == 1e9


def test_command_line_defaults_outside_signoff():
    setting = bench.Setting(arguments(corner="ff", fref=1e9, wake_error=-50.0), env={})
    assert (setting.corner, setting.vdd, setting.temp, setting.cspread) == ("ff", 0.735, -40, 0.8)
    assert setting.wake_error == pytest.approx(-50e-12)
    assert setting.folder.name == "loop_ff_1000MHz_-50ps"


def test_control_capacitor_as_drawn():
    assert 10e-15 < bench.pump_capacitor() < 10e-12


def test_signoff_header_without_netlist_fails(tmp_path, monkeypatch):
    from benches.spicerun import SimulationError, prepare
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SimulationError):
        prepare(tmp_path / "run")


def falling_pulses(starts, width=300 * PS, edge=20 * PS, high=0.7):
    times, levels = [0.0], [high]
    for start in starts:
        times += [start, start + edge, start + width, start + width + edge]
        levels += [high, 0.0, 0.0, high]
    return np.array(times), np.array(levels)


def write_tuning_wave(path, plan, delays, drop=None):
    """tap0n falls 30 ps after each REF rise after the gate, tap8n falls delays[k] later."""
    launches = np.array(plan.rises[plan.first:]) + 30 * PS
    arrivals = [launch + delay for index, (launch, delay) in enumerate(zip(launches, delays)) if index != drop]
    tap0 = falling_pulses(launches)
    tap8 = falling_pulses(arrivals)
    times = np.union1d(tap0[0], tap8[0])
    rows = [f"{time:.9e} {a:.6f} {b:.6f}" for time, a, b in
            zip(times, np.interp(times, *tap0), np.interp(times, *tap8))]
    path.write_text("time v(buf0n) v(buf8n)\n" + "\n".join(rows) + "\n")
    return path


def test_edge_delays_pair_each_launch_with_its_arrival(tmp_path):
    period = 1.0e-9
    plan = schedule([Segment(2, 100, 0.0, period, settle=1), Segment(2, 100, 0.05, period, settle=1)],
                    True, 0.2e-9)
    count = len(plan.rises) - plan.first
    delays = (1100 + 3 * np.arange(count)) * PS
    path = write_tuning_wave(tmp_path / "tuning.txt", plan, delays)
    _, _, measured = bench.edge_delays(path, 0.7, plan)
    np.testing.assert_allclose(measured, delays, atol=0.01 * PS)


def test_edge_delays_allow_the_edge_after_the_last_measured_to_miss_the_stop(tmp_path):
    period = 1.0e-9
    plan = schedule([Segment(2, 100, 0.0, period, settle=1)], True, 0.2e-9)
    count = len(plan.rises) - plan.first
    delays = (900 + 2 * np.arange(count)) * PS
    path = write_tuning_wave(tmp_path / "tuning.txt", plan, delays, drop=count - 1)
    launch, _, measured = bench.edge_delays(path, 0.7, plan)
    assert launch.size == count - 1
    np.testing.assert_allclose(measured, delays[:-1], atol=0.01 * PS)


def test_edge_delays_reject_a_lost_edge(tmp_path):
    period = 1.0e-9
    plan = schedule([Segment(2, 100, 0.0, period, settle=1)], True, 0.2e-9)
    count = len(plan.rises) - plan.first
    path = write_tuning_wave(tmp_path / "tuning.txt", plan, np.full(count, 900 * PS), drop=1)
    with pytest.raises(BenchError):
        bench.edge_delays(path, 0.7, plan)


# Start and step fallbacks of a tuning run

class ScriptedSetting:
    """Stands in for a bench setting whose runs fail with the given ngspice messages in turn."""

    def __init__(self, messages):
        self.messages = list(messages)
        self.tags = []
        self.decks = []
        self.fallback = (None, bench.TUNING_CEILING)
        self.cpu = 0.0

    def simulate(self, name, text, allow=()):
        self.tags.append(name)
        self.decks.append(text)
        raise bench.SimulationError(self.messages.pop(0) if self.messages else "stopped: no more runs")


OP_FAILED = "Error: Transient op failed, timestep too small; Error: The operating point could not be simulated"
STEP_FAILED = "doAnalyses: TRAN:  Timestep too small"


def run_scripted(messages):
    setting = ScriptedSetting(messages)
    with pytest.raises(bench.SimulationError, match="no more runs"):
        bench.tuning_run(setting, "end", [Segment(0, 0, period=1e-9)])
    return setting


def test_failed_operating_point_starts_quiet_then_finer():
    setting = run_scripted([OP_FAILED, OP_FAILED])
    assert setting.tags == ["end", "end_quiet5ps", "end_quiet2ps"]
    assert "optran" not in setting.decks[0]
    assert "optran 0 0 0 5e-12" in setting.decks[1]
    assert "optran 0 0 0 2e-12" in setting.decks[2]


def test_quiet_start_that_fails_at_the_finest_step_stops():
    setting = ScriptedSetting([OP_FAILED, OP_FAILED, OP_FAILED])
    with pytest.raises(bench.SimulationError, match="Transient op failed"):
        bench.tuning_run(setting, "end", [Segment(0, 0, period=1e-9)])
    assert setting.tags == ["end", "end_quiet5ps", "end_quiet2ps"]


def test_time_step_failure_steps_the_ceiling_down():
    setting = run_scripted([STEP_FAILED, STEP_FAILED])
    assert setting.tags == ["end", "end_3ps", "end_2ps"]


# Wake point search

TT = argparse.Namespace(corner="tt")


def fake_line(runs, shift=0.0):
    """A tuning run whose delay follows PLAN plus shift and falls 0.8 ps a mV of VC; the probe has no shift."""
    def tuning_run(setting, name, segments, gated=False, condition=None):
        runs.append((name, [segment.offset for segment in segments]))
        values = []
        for segment in segments:
            slow, fast = PLAN[segment.band]
            delay = bench.delay_at([(0, slow), (CODE_TOP, fast)], segment.code) + (0 if name == "probe" else shift)
            values.append(np.full(segment.measure, delay - 0.8e-9 * segment.offset))
        return values, values[0][0] + 0.4 * PS
    return tuning_run


def test_gain_run_at_a_measured_code_reuses_its_vmid_run(monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "tuning_run", fake_line(runs))
    slow, fast = PLAN[4]
    period = bench.delay_at([(0, slow), (CODE_TOP, fast)], 100) - 50 * PS
    point = bench.wake_point(TT, period, 50 * PS)
    centre = 50 * PS / (bench.RELATIVE_GAIN_GUESS * period)
    assert [name for name, _ in runs] == ["probe", "wake_b4_c100", "wake_b4_c100_gain"]
    assert runs[2][1] == pytest.approx([centre - bench.VC_STEP, centre + bench.VC_STEP])
    assert point["delay"] == pytest.approx(period + 50 * PS)
    assert point["first_offset"] == pytest.approx(0.4 * PS)
    assert point["kline"] == pytest.approx(0.8e-9)


def test_gain_run_at_a_new_code_measures_its_vmid_delay(monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "tuning_run", fake_line(runs, shift=8 * PS))
    slow, fast = PLAN[4]
    period = bench.delay_at([(0, slow), (CODE_TOP, fast)], 100) - 50 * PS
    bench.wake_point(TT, period, 50 * PS)
    assert runs[1][0] == "wake_b4_c100"
    assert runs[2][0].endswith("_gain") and runs[2][0] != "wake_b4_c100_gain"
    assert runs[2][1][0] == 0.0 and len(runs[2][1]) == 3


def test_wake_search_follows_the_probe_not_a_fixed_plan(monkeypatch):
    # A line 1.5 times slower everywhere puts a 1.0 ns target in band 0, where PLAN would pick band 1
    runs = []

    def slow_line(setting, name, segments, gated=False, condition=None):
        runs.append(name)
        values = [np.full(segment.measure, 1.5 * bench.delay_at([(0, PLAN[segment.band][0]),
                                                                  (CODE_TOP, PLAN[segment.band][1])], segment.code)
                          - 0.8e-9 * segment.offset) for segment in segments]
        return values, values[0][0]

    monkeypatch.setattr(bench, "tuning_run", slow_line)
    assert bench.plan_band(PLAN, 1.0e-9) == 1
    point = bench.wake_point(TT, 1.0e-9 - 50 * PS, 50 * PS)
    assert runs[0] == "probe" and runs[1].startswith("wake_b0_")
    assert point["band"] == 0


def test_scaled_band_passes_through_the_measured_point():
    ends = bench.scaled_band(PLAN[3], 100, 1.5e-9)
    assert bench.delay_at(ends, 100) == pytest.approx(1.5e-9)
    assert ends[0][1] / ends[1][1] == pytest.approx(PLAN[3][0] / PLAN[3][1])


def test_one_point_correction_follows_the_band_shape(monkeypatch):
    # Candidates run 3 % slower than the probe's plan, so one measured point and the plan's span
    # predict the code exactly, and the first corrected code is the one kept
    runs = []

    def slower_line(setting, name, segments, gated=False, condition=None):
        runs.append(name)
        scale = 1.0 if name == "probe" else 1.03
        values = [np.full(segment.measure, scale * bench.delay_at([(0, PLAN[segment.band][0]),
                                                                    (CODE_TOP, PLAN[segment.band][1])], segment.code)
                          - 0.8e-9 * segment.offset) for segment in segments]
        return values, values[0][0]

    monkeypatch.setattr(bench, "tuning_run", slower_line)
    slow, fast = PLAN[3]
    target = 1.03 * bench.delay_at([(0, slow), (CODE_TOP, fast)], 120)
    point = bench.wake_point(TT, target - 50 * PS, 50 * PS)
    assert len(runs) == 3 and runs[2].endswith("_gain")
    assert (point["band"], point["code"]) == (3, 120)


# Standby before wake

@pytest.mark.parametrize("corner, fref, cycles", [("ss", 6e8, 4), ("ss", 1e9, 5), ("tt", 6e8, 3), ("tt", 1e9, 4),
                                                  ("ff", 6e8, 3), ("ff", 1e9, 3)])
def test_standby_follows_the_corner_r_and_c(corner, fref, cycles):
    spread = {"tt": 1.0, "ss": 1.2, "ff": 0.8}[corner]
    settle = bench.standby_time(spread, spread)
    assert settle == pytest.approx(14e-9 * spread ** 2 / 1.44)
    period = 1 / fref
    assert bench.standby_cycles(period, settle) == cycles
    wake = bench.LOOP_REF_START + period + (cycles - 1) * 4 * period
    assert settle + 4 * period <= wake < settle + 8 * period

@pytest.mark.parametrize("fref, cycles", [(6e8, 4), (1e9, 5)])
def test_standby_covers_the_settling_and_the_check_window(fref, cycles):
    period = 1 / fref
    assert bench.standby_cycles(period) == cycles
    wake = bench.LOOP_REF_START + period + (cycles - 1) * 4 * period
    assert bench.STANDBY_TIME + 4 * period <= wake < bench.STANDBY_TIME + 4 * period + 4 * period


def test_quiet_start_decision():
    assert bench.quiet_retry(None, bench.SimulationError(OP_FAILED))[0] == 5e-12
    assert bench.quiet_retry(5e-12, bench.SimulationError(OP_FAILED))[0] == 2e-12
    assert bench.quiet_retry(2e-12, bench.SimulationError(OP_FAILED)) is None
    assert bench.quiet_retry(None, bench.SimulationError(STEP_FAILED)) is None


def test_known_start_is_the_first_try_at_ff():
    setting = bench.Setting(arguments("blocks", corner="ff"), env={})
    scripted = ScriptedSetting([])
    scripted.fallback = setting.fallback
    with pytest.raises(bench.SimulationError, match="no more runs"):
        bench.tuning_run(scripted, "end", [Segment(0, 0, period=1e-9)])
    assert scripted.tags == ["end_quiet5ps_3ps"]
    assert "optran 0 0 0 5e-12" in scripted.decks[0]
    assert ".tran 1p" in scripted.decks[0] and " 0 3e-12 " in scripted.decks[0]


def test_failed_known_start_goes_finer_once_and_no_further():
    scripted = ScriptedSetting([OP_FAILED, OP_FAILED])
    scripted.fallback = bench.known_start("ff", -40)
    with pytest.raises(bench.SimulationError, match="Transient op failed"):
        bench.tuning_run(scripted, "end", [Segment(0, 0, period=1e-9)])
    assert scripted.tags == ["end_quiet5ps_3ps", "end_quiet2ps_3ps"]


def test_typical_corner_starts_from_the_operating_point():
    assert bench.Setting(arguments("blocks", corner="tt"), env={}).fallback == (None, bench.TUNING_CEILING)


@pytest.mark.parametrize("corner, temp, start", [("ff", -40, (5e-12, 3e-12)), ("ff", 125, (None, 3e-12)),
                                                 ("ss", -40, (5e-12, 5e-12)), ("ss", 125, (None, 5e-12)),
                                                 ("tt", 25, (None, 5e-12))])
def test_cold_runs_start_quiet_and_warm_ones_from_the_operating_point(corner, temp, start):
    assert bench.known_start(corner, temp) == pytest.approx(start)
    setting = bench.Setting(arguments("blocks", corner=corner, temp=temp), env={})
    assert setting.fallback == pytest.approx(start)


def test_failed_run_still_counts_its_cpu(tmp_path, monkeypatch):
    import subprocess
    import sys

    def busy_then_fail(deck, folder, allow=()):
        subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
        raise bench.SimulationError("stopped")

    class Owner:
        cpu = 0.0

    owner = Owner()
    monkeypatch.setattr(bench, "run", busy_then_fail)
    with pytest.raises(bench.SimulationError):
        bench.metered_run(owner, tmp_path / "deck.sp", tmp_path)
    assert owner.cpu > 0


# Blocks bench at the reference

TABLE = {(band, code): PLAN[band][0 if code == 0 else 1] for band in PLAN for code in (0, CODE_TOP)}


def blocks_calls(corner, monkeypatch, table=TABLE, fref=6e8, gains=False):
    setting = bench.Setting(arguments("blocks", corner=corner, fref=fref), env={})
    calls = {"gain": [], "ends": [], "bias": [], "drift": [], "reference": []}

    def gain(setting, band, code, period, expected=0.0):
        calls["gain"].append((band, code, period, expected))
        return dict(kline=0.5e-9, up=40e-6, down=-40e-6, first_offset=0.3 * PS, delay=period * 1.01)

    def end_gain(setting, band, code, period):
        calls["ends"].append((band, code, period))
        return 0.4e-9 if code == 0 else 0.6e-9

    def end_delay(setting, band, code, period, condition=None, name=None):
        calls["reference"].append((band, code, period, name))
        return period * 1.01

    monkeypatch.setattr(bench, "probe", lambda setting, period: PLAN)
    monkeypatch.setattr(bench, "band_ends", lambda setting, plan: dict(table))
    monkeypatch.setattr(bench, "band_gain", gain)
    monkeypatch.setattr(bench, "end_delay", end_delay)
    monkeypatch.setattr(bench, "end_gain", end_gain)

    def end_gains(setting, table, capacitor):
        live = [band for band in range(bench.BANDS) if table[band, 0] and table[band, CODE_TOP]]
        for band in live:
            for code in (0, CODE_TOP):
                calls["ends"].append((band, code, table[band, code]))
        return {(band, code): (end_gain(setting, band, code, table[band, code]), 0.2 + 0.01 * band + (code == 0) * 0.05)
                for band in live for code in (0, CODE_TOP)}

    monkeypatch.setattr(bench, "end_gains", end_gains)
    monkeypatch.setattr(bench, "pump_capacitor", lambda: 100e-15)
    monkeypatch.setattr(bench, "bias_gain", lambda setting, band, code: calls["bias"].append((band, code)) or 0.6)
    monkeypatch.setattr(bench, "drift", lambda setting, band, code, period, reference:
                        calls["drift"].append((band, code, period, reference))
                        or {"drift_temp_pct": 1.0, "drift_vdd_pct": -0.5})
    figures, _ = (bench.band_gains if gains else bench.blocks)(setting)
    return figures, calls


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_blocks_measure_where_the_line_meets_the_reference(corner, monkeypatch):
    # At 600 MHz only band 4 of PLAN reaches 1667 ps
    figures, calls = blocks_calls(corner, monkeypatch)
    (band, code, period, name), = calls["reference"]
    assert (band, period) == (4, pytest.approx(1 / 6e8))
    assert code == code_for([(0, PLAN[4][0]), (CODE_TOP, PLAN[4][1])], 1 / 6e8)
    assert name == f"reference_b4_c{code}"
    assert calls["gain"] == [] and calls["ends"] == [] and "a_min" not in figures and "loop_gain_a" not in figures
    assert calls["bias"] == [(4, code)] and calls["drift"] == [(4, code, period, pytest.approx(period * 1.01))]
    assert figures["reference_delay_ps"] == pytest.approx(1.01e12 / 6e8)
    assert figures["band_reaches"] == 1
    assert figures["g_per_v"] == 0.6 and figures["drift_temp_pct"] == 1.0
    assert figures["drift_pct"] == pytest.approx(1.5) and "headroom_min_pct" in figures


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_band_gains_measure_the_reference_and_both_dac_ends_of_every_band(corner, monkeypatch):
    figures, calls = blocks_calls(corner, monkeypatch, gains=True)
    (band, code, period, expected), = calls["gain"]
    assert (band, period) == (4, pytest.approx(1 / 6e8))
    assert expected == pytest.approx(1 / 6e8, rel=1e-3)
    assert calls["drift"] == [] and calls["reference"] == []
    assert figures["loop_gain_a"] == pytest.approx(0.5e-9 * 40e-6 / 100e-15 / 1.0 / (1.0 if corner == "tt" else
                                                                                  {"ss": 1.2, "ff": 0.8}[corner]))
    assert figures["first_edge_offset_ps"] == pytest.approx(0.3)
    assert figures["kline_code0_ps_per_mv"] == pytest.approx(0.4)
    assert figures["kline_code255_ps_per_mv"] == pytest.approx(0.6)
    assert (4, 0, PLAN[4][0]) in calls["ends"] and (4, CODE_TOP, PLAN[4][1]) in calls["ends"]
    assert figures["a_min"] == pytest.approx(0.2) and figures["a_max"] == pytest.approx(0.29)
    assert figures["a_b2_c0"] == pytest.approx(0.27) and figures["kline_b2_c255_ps_per_mv"] == pytest.approx(0.6)
    assert figures["band_overlap_pct"] > 0


def test_blocks_go_on_past_a_dead_band(monkeypatch):
    table = dict(TABLE)
    table[2, 0] = table[2, CODE_TOP] = None
    figures, calls = blocks_calls("tt", monkeypatch, table)
    assert figures["band_overlap_pct"] == 0.0 and figures["bands_dead"] == 1
    assert "band2_fout_low_ghz" not in figures
    assert calls["reference"][0][0] == 4


def test_blocks_take_the_nearest_band_where_none_reaches(monkeypatch):
    figures, calls = blocks_calls("tt", monkeypatch, fref=3e8)
    band, code, period, _ = calls["reference"][0]
    assert (band, code, figures["band_reaches"]) == (4, 0, 0)
    assert period == pytest.approx(PLAN[4][0])
    assert calls["drift"][0][2] == pytest.approx(PLAN[4][0])


# Which band meets a period

def test_reach_prefers_the_band_nearest_its_middle_in_either_order():
    # Bands of 1.0-0.6 ns and 1.3-0.8 ns both reach 0.95 ns; the second puts it nearer its middle
    first = {(0, 0): 1.0e-9, (0, CODE_TOP): 0.6e-9, (1, 0): 1.3e-9, (1, CODE_TOP): 0.8e-9}
    assert bench.reach(first, 0.95e-9)[0] == 1
    second = {(0, 0): 1.3e-9, (0, CODE_TOP): 0.8e-9, (1, 0): 1.6e-9, (1, CODE_TOP): 0.94e-9}
    assert bench.reach(second, 0.95e-9)[0] == 0


def test_reach_prefers_a_band_that_reaches_over_a_nearer_middle():
    table = {(0, 0): 1.0e-9, (0, CODE_TOP): 0.9e-9, (1, 0): 2.0e-9, (1, CODE_TOP): 1.0e-9}
    band, code, reaches = bench.reach(table, 1.01e-9)
    assert (band, reaches) == (1, True) and 0 <= code <= CODE_TOP


def test_reach_without_a_live_band_fails():
    with pytest.raises(BenchError):
        bench.reach({(0, 0): None, (0, CODE_TOP): None, (1, 0): None, (1, CODE_TOP): None}, 1e-9)


# Band ends at the run's condition

def test_shaped_plan_known_answer():
    plan = bench.shaped_plan(2, CODE_TOP, 900 * PS)
    assert plan[2] == pytest.approx((900 * PS * bench.BAND_SPAN, 900 * PS))
    assert plan[3][0] / plan[2][0] == pytest.approx(bench.BAND_STEP)
    assert plan[0][1] == pytest.approx(900 * PS / bench.BAND_STEP ** 2)
    # A probe at code 0 of band 0 scales the same shape
    assert bench.shaped_plan(0, 0, plan[0][0])[4] == pytest.approx(plan[4])
    with pytest.raises(BenchError):
        bench.shaped_plan(2, CODE_TOP, 0.0)


class EndLine:
    """Stands in for tuning_run: delays by (band, code), None for a line that passes no edge.

    A delay that needs more than LONGEST periods fails the run as a mispaired edge would.
    """

    def __init__(self, delays, sensitivity=0.0):
        self.delays = delays
        self.sensitivity = sensitivity
        self.runs = []

    def __call__(self, setting, name, segments, gated=False, condition=None):
        self.runs.append((name, [(segment.band, segment.period) for segment in segments], condition))
        values = []
        for segment in segments:
            delay = self.delays[segment.band, segment.code]
            if delay is None:
                raise bench.LineStill(f"{name}: tap 8 passes none")
            if delay >= bench.LONGEST * segment.period:
                raise BenchError(f"{name}: a line delay is outside")
            delay *= 1 - self.sensitivity * (segment.period / delay - 1)
            values.append(np.full(segment.measure, delay))
        return values, None


def end_setting(corner="tt"):
    return bench.Setting(arguments("range", corner=corner), env={})


def test_band_ends_run_again_at_their_own_delay(monkeypatch):
    # The guess is 8 % long for band 3 at both ends, so only band 3 runs again
    delays = dict(TABLE)
    guess = {band: (slow * (1.08 if band == 3 else 1.0), fast * (1.08 if band == 3 else 1.0))
             for band, (slow, fast) in PLAN.items()}
    line = EndLine(delays, sensitivity=0.04)
    monkeypatch.setattr(bench, "tuning_run", line)
    table = bench.band_ends(end_setting(), guess)
    assert [name for name, _, _ in line.runs] == ["ends_c255", "end_b3_c255", "ends_c0"]
    assert line.runs[1][1][0][1] == pytest.approx(TABLE[3, CODE_TOP], rel=0.01)
    # Each code 0 end runs at its own code 255 delay times END_SPAN
    periods = dict(line.runs[2][1])
    assert periods[3] == pytest.approx(table[3, CODE_TOP] * bench.END_SPAN)
    for key, delay in delays.items():
        assert table[key] == pytest.approx(delay, rel=0.003)


def test_a_band_that_passes_no_edge_is_measured_as_dead(monkeypatch):
    # Bands 1 to 3 pass no edge at code 0, as with the band switch on the wrong bit
    delays = dict(TABLE)
    for band in (1, 2, 3):
        delays[band, 0] = None
    line = EndLine(delays)
    monkeypatch.setattr(bench, "tuning_run", line)
    table = bench.band_ends(end_setting(), PLAN)
    names = [name for name, _, _ in line.runs]
    assert names[:2] == ["ends_c255", "ends_c0"] and "end_b1_c0" in names and "end_b1_c0_1" in names
    assert [table[band, 0] is None for band in range(5)] == [False, True, True, True, False]
    assert bench.dead_bands(table) == [1, 2, 3]
    figures = tuning_figures(table)
    assert figures["band_overlap_pct"] == 0.0
    assert figures["fout_min_ghz"] == pytest.approx(4 / PLAN[4][0] / 1e9)
    assert figures["fout_max_ghz"] == pytest.approx(4 / PLAN[0][1] / 1e9)


def test_a_band_dead_at_code_255_is_not_timed_at_code_0(monkeypatch):
    delays = dict(TABLE)
    delays[2, CODE_TOP] = None
    line = EndLine(delays)
    monkeypatch.setattr(bench, "tuning_run", line)
    table = bench.band_ends(end_setting(), PLAN)
    assert table[2, 0] is None and table[2, CODE_TOP] is None
    assert not any(name.startswith("end_b2_c0") for name, _, _ in line.runs)
    assert [band for band, _ in line.runs[-1][1]] == [0, 1, 3, 4]


def test_a_slow_guess_runs_alone_at_a_longer_period(monkeypatch):
    # Band 4 takes 1.6 times its guess, which no grouped run can pair
    delays = dict(TABLE)
    delays[4, 0] = 1.6 * PLAN[4][0]
    line = EndLine(delays)
    monkeypatch.setattr(bench, "tuning_run", line)
    found = bench.ends_at_code(end_setting(), 0, {band: PLAN[band][0] for band in range(5)})
    assert found[4] == pytest.approx(1.6 * PLAN[4][0])
    names = [name for name, _, _ in line.runs]
    assert names == ["ends_c0", "end_b0_c0", "end_b1_c0", "end_b2_c0", "end_b3_c0", "end_b4_c0", "end_b4_c0_1",
                     "end_b4_c0_2"]
    assert line.runs[6][1][0][1] == pytest.approx(bench.DEAD_STRETCH * PLAN[4][0])


def test_an_unsteady_end_runs_alone_at_its_last_delay_with_more_settling(monkeypatch):
    runs = []

    def ringing(setting, name, segments, gated=False, condition=None):
        segment = segments[0]
        runs.append((name, segment.period, segment.settle))
        if len(segments) > 1:
            values = [np.full(one.measure, TABLE[one.band, 0]) for one in segments]
            values[0] = np.array([1368 * PS, 1347 * PS])
            return values, None
        if segment.settle == 3:
            return [np.array([1368 * PS, 1347 * PS])], None
        return [np.full(segment.measure, 1350 * PS)], None

    monkeypatch.setattr(bench, "tuning_run", ringing)
    found = bench.ends_at_code(end_setting(), 0, {band: TABLE[band, 0] for band in range(5)})
    assert found[0] == pytest.approx(1350 * PS)
    assert runs[1] == ("end_b0_c0", pytest.approx(1347 * PS), 3)
    assert runs[2] == ("end_b0_c0_1", pytest.approx(1347 * PS), 3 + bench.UNSTEADY_SETTLE)


def test_end_delay_that_never_meets_its_period_fails(monkeypatch):
    class Wandering:
        def __call__(self, setting, name, segments, gated=False, condition=None):
            return [np.full(segments[0].measure, 0.8 * segments[0].period)], None

    monkeypatch.setattr(bench, "tuning_run", Wandering())
    with pytest.raises(BenchError, match="no run"):
        bench.end_delay(end_setting(), 2, 0, 1e-9)


def test_dead_band_needs_a_second_run_to_be_called_dead(monkeypatch):
    runs = []

    def once_still(setting, name, segments, gated=False, condition=None):
        runs.append(segments[0].period)
        if len(runs) == 1:
            raise bench.LineStill("still")
        return [np.full(segments[0].measure, 1e-9)], None

    monkeypatch.setattr(bench, "tuning_run", once_still)
    assert bench.end_delay(end_setting(), 2, 0, 1e-9) == pytest.approx(1e-9)
    assert runs == pytest.approx([1e-9, 2e-9, 1e-9])


def test_ff_runs_each_dac_end_in_one_run(monkeypatch):
    line = EndLine(dict(TABLE))
    monkeypatch.setattr(bench, "tuning_run", line)
    bench.band_ends(end_setting("ff"), PLAN)
    names = [name for name, _, _ in line.runs]
    assert names == ["ends_c255", "ends_c0"]


def test_a_slow_band_step_runs_each_end_alone(monkeypatch):
    line = EndLine(dict(TABLE))
    monkeypatch.setattr(bench, "tuning_run", line)
    monkeypatch.setattr(bench, "BAND_STEP_SETTLE", {"ff": {CODE_TOP: 2}})
    bench.band_ends(end_setting("ff"), PLAN)
    names = [name for name, _, _ in line.runs]
    assert names == ["ends_c255"] + [f"end_b{band}_c0" for band in range(5)]


def test_band_step_settle_is_unknown_off_the_table():
    assert bench.band_step_settle("ff", 0) == 2
    assert bench.band_step_settle("tt", 0) == 2
    assert bench.band_step_settle("nokit", CODE_TOP) is None


def test_edge_delays_tell_a_still_line(tmp_path):
    plan = schedule([Segment(2, 100, 0.0, 1e-9, settle=1)], False, 0.2e-9)
    count = len(plan.rises) - plan.first
    path = write_tuning_wave(tmp_path / "tuning.txt", plan, np.full(count, 900 * PS))
    text = path.read_text().splitlines()
    still = [text[0]] + [" ".join(line.split()[:2] + ["0.700000"]) for line in text[1:]]
    path.write_text("\n".join(still) + "\n")
    with pytest.raises(bench.LineStill):
        bench.edge_delays(path, 0.7, plan)


# Dead bands in the figures

def test_dead_band_pairs_read_zero_and_live_ones_keep_their_overlap():
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9), (2.2e-9, 1.3e-9), (3.0e-9, 2.0e-9)])
    table[2, 0] = None
    overlaps = band_overlaps(table)
    assert overlaps[0] == pytest.approx(11.111, abs=1e-3)
    assert overlaps[1] == 0.0 and overlaps[2] == 0.0


def test_live_bands_around_a_dead_one_are_still_checked_in_order():
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9), (0.9e-9, 0.5e-9)])
    table[1, 0] = None
    assert band_order(table)[1] == {(0, 2)}
    assert band_overlaps(table) == {0: 0.0, 1: 0.0}


def test_no_live_band_fails():
    table = table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9)])
    for key in table:
        table[key] = None
    with pytest.raises(MeasureError, match="no band"):
        tuning_figures(table)


def test_span_is_code_0_over_code_255():
    figures = tuning_figures(table_from([(1.0e-9, 0.625e-9), (1.5e-9, 0.9e-9)]))
    assert figures["band0_span"] == pytest.approx(1.6)
    assert figures["band1_span"] == pytest.approx(1.5 / 0.9)
    assert figures["bands_dead"] == 0


# Conditions of the drift runs

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param rspread=1.0\n.param vddio=0.9\n"


def test_header_takes_the_other_temperature_and_supply():
    text = bench.retarget_header(HEADER, temp=125, vdd=0.665)
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert ".param vddio=0.9" in text and ".temp 25" not in text and "vdd=0.7\n" not in text
    assert bench.retarget_header(HEADER, vdd=0.735).count(".temp 25\n") == 1


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER + ".temp 30\n"])
def test_header_without_exactly_one_temperature_fails(text):
    with pytest.raises(BenchError, match="exactly one"):
        bench.retarget_header(text, temp=-40)


@pytest.mark.parametrize("value, span, end", [(25, (-40, 125), 125), (125, (-40, 125), -40), (-40, (-40, 125), 125),
                                              (0.665, (0.665, 0.735), 0.735), (0.735, (0.665, 0.735), 0.665),
                                              (0.70, (0.665, 0.735), 0.665)])
def test_other_end_is_the_farther_one(value, span, end):
    assert bench.other_end(value, span) == end


def test_drift_runs_change_one_condition_each_and_keep_the_start(monkeypatch):
    calls = []

    def end_delay(setting, band, code, period, condition=None, name=None):
        calls.append((band, code, period, condition, name))
        setting.fallback = ("changed", 0)
        return 1.03e-9 if "temp" in condition else 0.98e-9

    monkeypatch.setattr(bench, "end_delay", end_delay)
    setting = end_setting("ss")
    kept = setting.fallback
    starts = []
    original = end_delay

    def recording(setting, *args, **kwargs):
        starts.append(setting.fallback)
        return original(setting, *args, **kwargs)

    monkeypatch.setattr(bench, "end_delay", recording)
    figures = bench.drift(setting, 4, 90, 1e-9, 1.0e-9)
    assert [call[3] for call in calls] == [{"temp": -40.0}, {"vdd": 0.735}]
    # The cold run starts quiet, the supply run at the bench's own start
    assert starts == [bench.known_start("ss", -40), kept]
    assert figures["drift_temp_pct"] == pytest.approx(3.0) and figures["drift_vdd_pct"] == pytest.approx(-2.0)
    assert figures["drift_temp_at"] == -40 and figures["drift_vdd_at"] == 0.735
    assert setting.fallback == kept


def test_drift_without_an_edge_fails(monkeypatch):
    monkeypatch.setattr(bench, "end_delay", lambda *args, **kwargs: None)
    with pytest.raises(BenchError, match="no edge"):
        bench.drift(end_setting(), 4, 90, 1e-9, 1e-9)


# Bias gain

def test_relative_gain_known_answer():
    # 10 % more current over 40 mV of VC is 2.5 /V, and the sign follows the currents
    assert bench.relative_gain(0.95e-6, 1.0e-6, 1.05e-6, 0.02) == pytest.approx(2.5)
    assert bench.relative_gain(1.05e-6, 1.0e-6, 0.95e-6, 0.02) == pytest.approx(-2.5)
    with pytest.raises(BenchError):
        bench.relative_gain(0.0, 1.0e-6, 1.05e-6, 0.02)


class LogSetting:
    def __init__(self, log):
        self.log = log
        self.texts = []

    def simulate(self, name, text, allow=()):
        self.texts.append(text)
        return None, self.log


def test_bias_gain_reads_the_three_sense_currents():
    setting = LogSetting("i(vsense0) = 9.0e-06\ni(vsense1) = 1.0e-05\ni(vsense2) = 1.1e-05\n")
    assert bench.bias_gain(setting, 4, 90) == pytest.approx(0.2e-5 / (0.04 * 1e-5))
    deck = setting.texts[0]
    assert "voff0 vc0 vcz0 -0.02" in deck and "voff2 vc2 vcz2 0.02" in deck
    assert deck.count("kielo_bias") == 3 and "nsense1 sense1 vbn1 0 0" in deck


def test_bias_gain_with_a_missing_current_fails():
    with pytest.raises(bench.SimulationError, match="vsense2"):
        bench.bias_gain(LogSetting("i(vsense0) = 9.0e-06\ni(vsense1) = 1.0e-05\n"), 4, 90)


def test_range_bench_needs_its_variables():
    env = {key: value for key, value in SIGNOFF.items() if key != "SIGNOFF_TEMP"}
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        bench.Setting(arguments("range"), env=env)
    assert bench.Setting(arguments("range"), env=SIGNOFF).temp == 125.0


def test_probe_runs_again_at_a_longer_period_then_fails_plainly(monkeypatch):
    periods = []

    def slow(setting, name, segments, gated=False, condition=None):
        periods.append((name, segments[0].period))
        if len(periods) == 1:
            raise BenchError("a line delay is outside 0 to 1.35 periods")
        return [np.full(1, 900 * PS)], None

    monkeypatch.setattr(bench, "tuning_run", slow)
    plan = bench.probe(end_setting(), 1e-9)
    assert all(plan[band] == pytest.approx(PLAN[band]) for band in PLAN)
    assert periods == [("probe", pytest.approx(1e-9)), ("probe_long", pytest.approx(bench.DEAD_STRETCH * 1e-9))]

    def still(setting, name, segments, gated=False, condition=None):
        raise bench.LineStill("tap 8 passes none")

    monkeypatch.setattr(bench, "tuning_run", still)
    with pytest.raises(BenchError, match="cannot be timed"):
        bench.probe(end_setting(), 1e-9)


def test_an_end_that_runs_only_at_a_longer_period_has_no_delay(monkeypatch):
    # Edges are lost at any period under 1.5 ns, and the line takes 1.34 ns
    def losing(setting, name, segments, gated=False, condition=None):
        if segments[0].period < 1.5e-9:
            raise BenchError(f"{name}: 6 tap 0 and 4 tap 8 falls for 6 reference edges")
        return [np.full(segments[0].measure, 1.34e-9)], None

    monkeypatch.setattr(bench, "tuning_run", losing)
    assert bench.end_delay(end_setting(), 0, 0, 1.35e-9) is None


def test_an_end_that_never_runs_fails(monkeypatch):
    def broken(setting, name, segments, gated=False, condition=None):
        raise BenchError(f"{name}: a tap 0 fall is not within half a period of its REF rise")

    monkeypatch.setattr(bench, "tuning_run", broken)
    with pytest.raises(BenchError, match="half a period"):
        bench.end_delay(end_setting(), 0, 0, 1.35e-9)


def test_end_gains_take_kline_from_the_step_over_vmid(monkeypatch):
    # Band b at code c runs 2 ps faster per band at VMID + 20 mV, so K_line is (b + 1) * 0.1 ps/mV
    table = {(band, code): (1000 + 100 * band + (code == 0) * 400) * PS for band in range(5) for code in (0, CODE_TOP)}
    table[1, 0] = None
    runs = []

    def tuning_run(setting, name, segments, gated=False, condition=None):
        runs.append([(segment.band, segment.code, segment.offset, segment.period) for segment in segments])
        return [np.array([table[s.band, s.code] - 2 * (s.band + 1) * PS] * 2) for s in segments], None

    monkeypatch.setattr(bench, "tuning_run", tuning_run)
    monkeypatch.setattr(bench, "pump_currents", lambda setting, band, code: (30e-6 * (band + 1), -30e-6 * (band + 1)))
    gains = bench.end_gains(None, table, 100e-15)
    assert sorted({band for band, _ in gains}) == [0, 2, 3, 4]
    assert all(offset == pytest.approx(bench.VC_STEP) for run in runs for _, _, offset, _ in run)
    assert runs[0][1][3] == table[2, 0]
    kline, a = gains[3, CODE_TOP]
    assert kline == pytest.approx(8 * PS / 0.02)
    assert a == pytest.approx(kline * 120e-6 / 100e-15)


def test_end_gains_fall_back_to_a_run_alone(monkeypatch):
    table = {(band, code): 1000 * PS * (band + 1) for band in range(5) for code in (0, CODE_TOP)}

    def tuning_run(setting, name, segments, gated=False, condition=None):
        raise bench.BenchError("a setting changed while edge 3 was in the line")

    alone = []
    monkeypatch.setattr(bench, "tuning_run", tuning_run)
    monkeypatch.setattr(bench, "end_gain", lambda setting, band, code, period: alone.append(band) or 1e-9)
    monkeypatch.setattr(bench, "pump_currents", lambda setting, band, code: (10e-6, -10e-6))
    gains = bench.end_gains(None, table, 100e-15)
    assert len(alone) == 10 and gains[4, 0][1] == pytest.approx(1e-9 * 10e-6 / 100e-15)


def test_pump_currents_take_dn_from_both_on_less_up(monkeypatch):
    logs = {"up": "early = -3.0e-05 from= 1.2e-08 to= 1.4e-08\nlate = -3.0e-05 from= 1.6e-08 to= 2e-08\n",
            "both": "early = 2.0e-06\nlate = 2.0e-06\n"}
    decks = {}

    class Owner:
        def simulate(self, name, text):
            key = name.rsplit("_", 1)[1]
            decks[key] = text
            return None, logs[key]

    up, down = bench.pump_currents(Owner(), 2, 100)
    assert up == pytest.approx(30e-6) and down == pytest.approx(-32e-6)
    assert "xcp high 0 0 high" in decks["up"] and "xcp high 0 high 0" in decks["both"]
    assert "uic" in decks["up"] and "pwl(0 0 200p" in decks["both"]


@pytest.mark.parametrize("log", ["no figure here\n", "early = -3.0e-05\nlate = failed\n",
                                 "early = -3.0e-05\nlate = -3.3e-05\n"])
def test_pump_currents_fail_on_a_missing_or_unsettled_current(log):
    class Owner:
        def simulate(self, name, text):
            return None, log

    with pytest.raises(bench.SimulationError):
        bench.pump_currents(Owner(), 0, 0)


# Pump current windows

def test_pump_current_takes_the_late_window_once_it_agrees():
    assert bench.pump_current("early = -5.000e-05\nlate = -5.001e-05\n", "up") == pytest.approx(-5.001e-05)


def test_pump_current_moving_by_a_percent_is_not_settled():
    with pytest.raises(bench.SimulationError):
        bench.pump_current("early = -5.000e-05\nlate = -5.050e-05\n", "up")


def test_net_current_of_a_matched_pump_may_move_by_tens_of_nanoamps():
    assert bench.pump_current("early = 5.9e-08\nlate = 2.2e-08\n", "both") == pytest.approx(2.2e-08)
    with pytest.raises(bench.SimulationError):
        bench.pump_current("early = 5.9e-08\nlate = -1.0e-07\n", "both")


def test_pump_current_without_a_window_fails():
    with pytest.raises(bench.SimulationError):
        bench.pump_current("late = 4.7e-08\n", "both")
