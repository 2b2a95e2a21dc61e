# Reference buffer bench tests
import pathlib

import numpy as np
import pytest

from benches import refbuf_run
from benches.crossings import BenchError as CrossingsError, Condition, refbuf_judge

PERIOD = 1e-9
VDD = 0.7
RAMP = 100e-12
LINE = 1.003e-9


def ramp(time, edges, start_high):
    """A rail-to-rail wave with a linear ramp of RAMP centred on each edge time."""
    level = np.full(time.size, VDD if start_high else 0.0)
    high = start_high
    for edge in edges:
        fraction = np.clip((time - edge) / RAMP + 0.5, 0.0, 1.0)
        level = np.where(time >= edge - RAMP / 2, VDD * (1 - fraction) if high else VDD * fraction, level)
        high = not high
    return level


def write_waves(path, first_lag=92e-12, steady_lag=91e-12, line=LINE):
    """Waves of an ideal gated run: tap 0 follows every gated REF edge, and tap 8 a line later."""
    time = np.arange(0, 12 * PERIOD, 0.5e-12)
    rises = (np.arange(12) + 0.5) * PERIOD
    falls = (np.arange(12) + 1.0) * PERIOD
    ref = ramp(time, sorted(np.concatenate([rises, falls])), False)
    enable = ramp(time, [2.15 * PERIOD, 10.15 * PERIOD], False)
    lags = [first_lag] + [steady_lag] * 7
    tap0n_falls = [rises[k] + lag for k, lag in zip(refbuf_run.GATED, lags)]
    tap0n_rises = [falls[k] + 95e-12 for k in refbuf_run.GATED]
    tap0n_edges = sorted(tap0n_falls + tap0n_rises)
    tap1_edges = [edge + 125e-12 for edge in tap0n_edges]
    tap8_edges = [edge + line for edge in tap0n_edges]
    columns = {
        "v(ref)": ref, "v(en)": enable,
        "v(tap0p)": ramp(time, tap0n_edges, False), "v(tap0n)": ramp(time, tap0n_edges, True),
        "v(tap1p)": ramp(time, tap1_edges, False), "v(tap1n)": ramp(time, tap1_edges, True),
        "v(tap8n)": ramp(time, tap8_edges, True), "v(buf0n)": ramp(time, [e + 15e-12 for e in tap0n_edges], True),
        "v(vbn)": np.full(time.size, 0.35), "v(vbp)": np.full(time.size, 0.32), "i(vddr)": np.full(time.size, -1e-3),
    }
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in table))
    return path


# Waves

def test_first_edge_is_taken_against_a_steady_edge(tmp_path):
    result = refbuf_run.analyse(write_waves(tmp_path / "waves.txt"), VDD, PERIOD)
    assert result["tap0n_first_ps"] == pytest.approx(1.0, abs=0.01)
    assert result["buf0n_first_ps"] == pytest.approx(1.0, abs=0.01)
    assert result["tap0n_steady_spread_ps"] == pytest.approx(0.0, abs=0.01)
    assert result["ref_to_buf0n_fall_ps"] == pytest.approx(106.0, abs=0.01)
    assert result["tap0n_fall_20_80_ps"] == pytest.approx(60.0, abs=0.1)


def test_line_just_over_a_period_pairs_its_own_edges(tmp_path):
    result = refbuf_run.analyse(write_waves(tmp_path / "waves.txt"), VDD, PERIOD)
    assert result["line_delay_ps"] == pytest.approx(LINE * 1e12, abs=0.01)
    assert result["line_first_ps"] == pytest.approx(0.0, abs=0.01)


def test_gate_and_supply_figures(tmp_path):
    result = refbuf_run.analyse(write_waves(tmp_path / "waves.txt"), VDD, PERIOD)
    assert result["tap0p_shut_before_mv"] == pytest.approx(0.0, abs=0.01)
    assert result["tap0n_shut_after_mv"] == pytest.approx(700.0, abs=0.01)
    assert result["en_settle_ps"] > 100
    assert result["supply_current_ua"] == pytest.approx(1000.0, rel=1e-6)


def test_line_beyond_its_limit_fails(tmp_path):
    with pytest.raises(refbuf_run.BenchError):
        refbuf_run.analyse(write_waves(tmp_path / "waves.txt", line=2.1e-9), VDD, PERIOD)


# Setting of the line

def test_deck_setting_is_rewritten_once():
    fref, band, code = refbuf_run.default_setting()
    assert (fref, band, code) == (1e9, 0, 73)
    text = refbuf_run.deck_text(8e8, 3, 17, 5e-12)
    assert ".param fck=800000000 band=3 code=17" in text
    assert refbuf_run.SETTING.findall(text) == [("800000000", "3", "17")]
    assert "\noptran 0 0 0 5e-12" in text


def test_next_setting_keeps_a_band_that_reaches():
    band, code = refbuf_run.next_setting([(1, 128, 1.1e-9)], PERIOD)
    assert band == 1 and 128 < code <= 255


def test_next_setting_moves_to_a_slower_band():
    band, code = refbuf_run.next_setting([(0, 73, 0.82e-9)], PERIOD)
    assert band == 1 and 0 <= code <= 255


def test_next_setting_interpolates_within_a_band():
    band, code = refbuf_run.next_setting([(2, 162, 0.971e-9), (2, 100, 1.05e-9)], PERIOD)
    assert band == 2 and 100 < code < 162


# Judge

def judged(tmp_path, **changes):
    result = refbuf_run.analyse(write_waves(tmp_path / "waves.txt"), VDD, PERIOD)
    result.update(period_ps=1000.0, band=0, code=73, line_runs=2)
    result.update(changes)
    text = "".join(f"{name} = {value:.6g}\n" for name, value in result.items())
    return {row.label: row.passed for row in refbuf_judge(Condition("tt"), pathlib.Path("."), text)}


def test_judge_passes_a_clean_run(tmp_path):
    assert False not in judged(tmp_path).values()


def test_judge_fails_a_late_first_edge(tmp_path):
    verdict = judged(tmp_path, buf0n_first_ps=2.5)
    assert [label for label, passed in verdict.items() if passed is False] == [
        "REF to BUF0N, first gated edge minus steady (ps)"]


def test_judge_fails_unsteady_edges(tmp_path):
    verdict = judged(tmp_path, buf0n_steady_spread_ps=0.8)
    assert verdict["REF to BUF0N, spread of steady edges 5 to 7 (ps)"] is False


def test_judge_missing_figure_fails():
    with pytest.raises(CrossingsError):
        refbuf_judge(Condition("tt"), pathlib.Path("."), "period_ps = 1000\n")
