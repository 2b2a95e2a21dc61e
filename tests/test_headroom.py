# Drift headroom tests
import math

import pytest

import benches.kielo_bench as bench
from benches.kielo_bench import CODE_TOP, headroom, headroom_figures, headroom_periods, kept_band

NS = 1e-9

# Three bands: 1.10 to 0.70 ns, 1.60 to 1.00 ns and 2.40 to 1.50 ns
TABLE = {(0, 0): 1.10 * NS, (0, CODE_TOP): 0.70 * NS,
         (1, 0): 1.60 * NS, (1, CODE_TOP): 1.00 * NS,
         (2, 0): 2.40 * NS, (2, CODE_TOP): 1.50 * NS}


def test_headroom_takes_the_nearer_end():
    # 1.2 ns in band 1 may get faster by 1 - 1.2/1.6 = 25 % and slower by 1.2/1.0 - 1 = 20 %
    assert headroom(TABLE, 1, 1.2 * NS) == pytest.approx(0.20)
    # 1.5 ns may get faster by 1 - 1.5/1.6 = 6.25 % only
    assert headroom(TABLE, 1, 1.5 * NS) == pytest.approx(0.0625)


def test_headroom_outside_the_band_is_negative():
    assert headroom(TABLE, 1, 1.8 * NS) == pytest.approx(1 - 1.8 / 1.6)
    assert headroom(TABLE, 1, 0.9 * NS) == pytest.approx(0.9 - 1)


def test_search_keeps_the_first_band_with_room():
    # Band 0 leaves 1 - 1.0/1.1 = 9.1 %, over the 8 % threshold, so the search stays
    assert kept_band(TABLE, 1.0 * NS) == 0


def test_search_moves_once_where_the_neighbour_leaves_more():
    # At the middle of the 0/1 overlap band 0 leaves 1 - 1/sqrt(1.1) = 4.65 %, band 1 sqrt(1.1) - 1 = 4.88 %
    middle = math.sqrt(1.10 * 1.00) * NS
    assert headroom(TABLE, 0, middle) == pytest.approx(1 - 1 / math.sqrt(1.1))
    assert kept_band(TABLE, middle) == 1
    # Past the middle band 1 leaves less than band 0, so the search keeps band 0
    assert kept_band(TABLE, 1.03 * NS) == 0


def test_search_skips_a_dead_band():
    table = dict(TABLE)
    table[1, 0] = None
    assert kept_band(table, 1.3 * NS) == 2


def test_judged_periods_are_the_reference_ends_and_the_overlap_middles_between_them():
    periods = headroom_periods(TABLE)
    expected = [1.0 * NS, math.sqrt(1.10 * 1.00) * NS, math.sqrt(1.60 * 1.50) * NS, NS / 0.6]
    assert periods == pytest.approx(expected)
    # An overlap outside the reference range is not judged
    assert len(headroom_periods(TABLE, reference=(6e8, 8e8))) == 3


def test_worst_headroom_and_drift_known_answer():
    # The 1/2 overlap is narrowest: sqrt(1.6/1.5) - 1 = 3.28 % in band 2 at 1549.2 ps
    figures = headroom_figures(TABLE, 2.4)
    assert figures["headroom_min_pct"] == pytest.approx((math.sqrt(1.6 / 1.5) - 1) * 100)
    assert figures["headroom_period_ps"] == pytest.approx(math.sqrt(1.6 * 1.5) * 1e3)
    assert figures["headroom_band"] == 2
    assert figures["drift_covered"] == 1
    assert figures["drift_headroom_ratio"] == pytest.approx(2.4 / figures["headroom_min_pct"])
    # 2.5 % is more than three quarters of 3.28 %
    assert headroom_figures(TABLE, 2.5)["drift_covered"] == 0


def test_reference_end_out_of_reach_is_not_covered():
    table = dict(TABLE)
    table[2, 0] = 1.62 * NS
    figures = headroom_figures(table, 0.0)
    assert figures["headroom_min_pct"] == pytest.approx((1 - 1 / 0.6 / 1.62) * 100)
    assert figures["headroom_min_pct"] < 0
    assert figures["drift_covered"] == 0
    assert "drift_headroom_ratio" not in figures


def test_threshold_is_the_architecture_move():
    assert bench.MOVE_THRESHOLD == pytest.approx(0.08)
    assert bench.DRIFT_SHARE == pytest.approx(0.75)
