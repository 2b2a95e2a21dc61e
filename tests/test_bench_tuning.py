# Block bench tests
import argparse

import numpy as np
import pytest

import benches.kielo_bench as bench
from benches.kielo_bench import (BAND_PLANS, CODE_TOP, BenchError, Segment, band_order, band_overlaps, code_for,
                                 loop_gain, plan_band, run_length, schedule, tuning_figures)
from model.measure import MeasureError

PS = 1e-12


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
def test_swapped_bands_fail_before_any_overlap(code):
    # A swapped band switch can make a band faster than the one below at one DAC end
    delays = [[1.0e-9, 0.6e-9], [1.5e-9, 0.9e-9], [2.2e-9, 1.3e-9]]
    index = 0 if code == 0 else 1
    delays[1][index], delays[2][index] = delays[2][index], delays[1][index]
    with pytest.raises(MeasureError, match="not slower"):
        band_overlaps(table_from(delays))
    with pytest.raises(MeasureError):
        tuning_figures(table_from(delays))


def test_band_order_accepts_ordered_bands():
    assert band_order(table_from([(1.0e-9, 0.6e-9), (1.5e-9, 0.9e-9), (2.2e-9, 1.3e-9)])) == [0, 1, 2]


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


@pytest.mark.parametrize("target, band", [(0.75e-9, 0), (1.05e-9, 2), (1.72e-9, 4), (1.3e-9, 3)])
def test_plan_band_puts_the_delay_nearest_the_middle(target, band):
    assert plan_band(BAND_PLANS["tt"], target) == band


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
    """A tuning run whose delay follows the tt band plan plus shift and falls 0.8 ps a mV of VC."""
    def tuning_run(setting, name, segments, gated=False):
        runs.append((name, [segment.offset for segment in segments]))
        values = []
        for segment in segments:
            slow, fast = BAND_PLANS["tt"][segment.band]
            delay = bench.delay_at([(0, slow), (CODE_TOP, fast)], segment.code) + shift
            values.append(np.full(segment.measure, delay - 0.8e-9 * segment.offset))
        return values, values[0][0] + 0.4 * PS
    return tuning_run


def test_gain_run_at_a_measured_code_reuses_its_vmid_run(monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "tuning_run", fake_line(runs))
    slow, fast = BAND_PLANS["tt"][4]
    period = bench.delay_at([(0, slow), (CODE_TOP, fast)], 100) - 50 * PS
    point = bench.wake_point(TT, period, 50 * PS)
    centre = 50 * PS / (bench.RELATIVE_GAIN_GUESS * period)
    assert [name for name, _ in runs] == ["wake_b4_c100", "wake_b4_c100_gain"]
    assert runs[1][1] == pytest.approx([centre - bench.VC_STEP, centre + bench.VC_STEP])
    assert point["delay"] == pytest.approx(period + 50 * PS)
    assert point["first_offset"] == pytest.approx(0.4 * PS)
    assert point["kline"] == pytest.approx(0.8e-9)


def test_gain_run_at_a_new_code_measures_its_vmid_delay(monkeypatch):
    runs = []
    monkeypatch.setattr(bench, "tuning_run", fake_line(runs, shift=8 * PS))
    slow, fast = BAND_PLANS["tt"][4]
    period = bench.delay_at([(0, slow), (CODE_TOP, fast)], 100) - 50 * PS
    bench.wake_point(TT, period, 50 * PS)
    assert runs[0][0] == "wake_b4_c100"
    assert runs[1][0].endswith("_gain") and runs[1][0] != "wake_b4_c100_gain"
    assert runs[1][1][0] == 0.0 and len(runs[1][1]) == 3


# Standby before wake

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
    assert scripted.tags == ["end_quiet2ps_3ps"]
    assert "optran 0 0 0 2e-12" in scripted.decks[0]
    assert ".tran 1p" in scripted.decks[0] and " 0 3e-12 " in scripted.decks[0]


def test_failed_known_start_is_not_tried_again():
    scripted = ScriptedSetting([OP_FAILED])
    scripted.fallback = bench.KNOWN_STARTS["ff"]
    with pytest.raises(bench.SimulationError, match="Transient op failed"):
        bench.tuning_run(scripted, "end", [Segment(0, 0, period=1e-9)])
    assert scripted.tags == ["end_quiet2ps_3ps"]


def test_typical_corner_starts_from_the_operating_point():
    assert bench.Setting(arguments("blocks", corner="tt"), env={}).fallback == (None, bench.TUNING_CEILING)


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


# Period of the gain runs

def gain_periods(corner, monkeypatch):
    setting = bench.Setting(arguments("blocks", corner=corner), env={})
    plan = BAND_PLANS["tt"]
    table = {(band, code): plan[band][0 if code == 0 else 1] for band in plan for code in (0, CODE_TOP)}
    periods = {}

    def gain(setting, band, code, period, expected=0.0):
        periods[band] = (code, period, expected)
        return dict(kline=0.5e-9, up=40e-6, down=-40e-6, first_offset=0.0, delay=expected)

    monkeypatch.setattr(bench, "band_ends", lambda setting: table)
    monkeypatch.setattr(bench, "band_gain", gain)
    bench.blocks(setting)
    return table, periods


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_gain_runs_at_the_reference_period_at_every_corner(corner, monkeypatch):
    # At 600 MHz bands 0 to 3 of the typical plan run out at code 0, and band 4 reaches 1/fref
    table, periods = gain_periods(corner, monkeypatch)
    for band in range(4):
        code, period, expected = periods[band]
        assert code == 0
        assert period == pytest.approx(1 / 6e8)
        assert expected == pytest.approx(table[band, 0])
    code, period, _ = periods[4]
    assert 0 < code < CODE_TOP
    assert period == pytest.approx(1 / 6e8)


def test_ff_runs_each_code_0_end_alone_and_the_code_255_ends_in_one_run(monkeypatch):
    setting = bench.Setting(arguments("blocks", corner="ff"), env={})
    alone, together = [], []

    def one_run(setting, name, segments, gated=False):
        together.append((name, [(segment.band, segment.code, segment.settle) for segment in segments]))
        return [np.array([segment.period] * 2) for segment in segments], None

    def end(setting, band, code):
        alone.append((band, code))
        return BAND_PLANS["ff"][band][0]

    monkeypatch.setattr(bench, "tuning_run", one_run)
    monkeypatch.setattr(bench, "end_delay", end)
    table = bench.band_ends(setting)
    assert alone == [(band, 0) for band in range(bench.BANDS)]
    assert together == [("ends_c255", [(0, CODE_TOP, 3)] + [(band, CODE_TOP, 2) for band in range(1, bench.BANDS)])]
    assert table[4, CODE_TOP] == BAND_PLANS["ff"][4][1]


def test_band_step_settle_is_unknown_off_the_table():
    assert bench.band_step_settle("ff", 0) is None
    assert bench.band_step_settle("tt", 0) == 2
    assert bench.band_step_settle("nokit", CODE_TOP) is None
