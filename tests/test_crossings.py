# Crossing runner tests
import pathlib

import pytest

from benches.crossings import BenchError, Condition, div4_judge, line_judge, rtflop_judge, sign_resolution

OFFSETS = (-10, -8, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 6, 8, 10)


def decisions(unresolved=(), wrong=()):
    result = []
    for offset in OFFSETS:
        late, early = offset < 0, offset >= 0
        if offset in unresolved:
            late, early = True, True
        if offset in wrong:
            late, early = early, late
        result.append((offset, late, early))
    return result


def sign_text(table):
    return "".join(f"sign_offset_ps = {offset} late = {int(late)} early = {int(early)}\n"
                   for offset, late, early in table)


# Sign pair resolution

def test_resolution_clean_pair():
    assert sign_resolution(decisions()) == 1


def test_resolution_skips_the_dead_zone():
    assert sign_resolution(decisions(unresolved=(-3, -2), wrong=(-1,))) == 4


def test_resolution_counts_a_wrong_sign_far_out():
    # A wrong decision at +6 ps is as bad as a dead zone out to 6 ps, whichever side it is on
    assert sign_resolution(decisions(wrong=(6,))) == 8
    assert sign_resolution(decisions(wrong=(-6,))) == 8


def test_resolution_never():
    assert sign_resolution(decisions(unresolved=(10,))) is None


FLOP_TEXT = """setup_rise_ps = 1.0
setup_fall_ps = 5.3
hold_rise_ps = -1.3
hold_fall_ps = 4.1
tcq_rise_ps = 25.0
tcq_fall_ps = 26.6
tcq_slow_rise_ps = 34.1
tcq_slow_fall_ps = 35.8
clear_q_ps = 40.9
clear_held = 1.0
"""


def test_flop_fails_a_wide_dead_zone():
    rows = rtflop_judge(Condition("tt"), pathlib.Path("."),
                        FLOP_TEXT + sign_text(decisions(unresolved=(-8, -6, -4, -3, -2))))
    verdict = {row.label: row.passed for row in rows}
    assert verdict["sign pair correct from (ps)"] is False
    assert verdict["setup, D falling (ps)"] is True


def test_flop_missing_decision_fails():
    with pytest.raises(BenchError):
        rtflop_judge(Condition("tt"), pathlib.Path("."), FLOP_TEXT + sign_text(decisions()[:-1]))


def test_flop_missing_figure_fails():
    text = FLOP_TEXT.replace("setup_fall_ps = 5.3\n", "") + sign_text(decisions())
    with pytest.raises(BenchError):
        rtflop_judge(Condition("tt"), pathlib.Path("."), text)


# Divider and line

DIV_BLOCK = """ratio = 4.000000e+00
duty_pct = 5.0e+01
tcq_ps = 3.35e+01
clear_q_ps = 1.48e+01
q_in_reset = 5.4e-05
q_after_clear = 5.3e-05
"""


def test_divider_counts_both_frequencies():
    rows = div4_judge(Condition("tt"), pathlib.Path("."), DIV_BLOCK + DIV_BLOCK.replace("4.000000e+00", "3.000000e+00"))
    ratios = [row for row in rows if row.label.endswith("output over input period")]
    assert [row.passed for row in ratios] == [True, False]


def test_divider_with_one_frequency_fails():
    with pytest.raises(BenchError):
        div4_judge(Condition("tt"), pathlib.Path("."), DIV_BLOCK)


def line_text(delays):
    lines = [f"dline = {sum(delays) * 1e-12:.6e} targ= 1 trig= 0"]
    lines += [f"d{k} = {value * 1e-12:.6e} targ= 1 trig= 0" for k, value in enumerate(delays, start=1)]
    return "\n".join(lines) + "\n"


def test_line_flags_an_uneven_cell():
    rows = line_judge(Condition("tt"), pathlib.Path("."), line_text([60, 75, 70, 75, 85, 75, 71, 85]))
    failed = [row.label for row in rows if row.passed is False]
    assert failed == ["cell 5 delay (ps)"]


def test_line_missing_tap_fails():
    text = line_text([60, 75, 70, 75, 71, 75, 71, 85]).replace("d8 =", "d8_missing =")
    with pytest.raises(BenchError):
        line_judge(Condition("tt"), pathlib.Path("."), text)
