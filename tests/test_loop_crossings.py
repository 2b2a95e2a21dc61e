# Loop crossing runner tests
import json

import pytest

from benches import loop_crossings as crossings

GOOD = {"band": 2, "dac_code_stored": 140, "lock_cycles": 9, "relock_cycles": 12, "settled_phase_ps": -3.1,
        "duty_error_pct": 1.2, "power_mw": 7.4, "cpu_s": 95.0, "remaining_decay_ps": 0.4}


def write_run(root, run, exit_code=0, figures=GOOD, log="[kielo] loop at ss\n"):
    folder = root / run.name
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "bench.log").write_text(log)
    (folder / "status.json").write_text(json.dumps(dict(exit=exit_code, wall_s=1.0, cpu_s=1.0)))
    return folder


RUN = crossings.Run("ss", -40.0, 0.665, 6e8, 50.0)


def test_sixteen_runs_with_distinct_names():
    runs = crossings.every_run()
    assert len(runs) == 16
    assert len({run.name for run in runs}) == 16
    assert RUN.name == "ss_-40C_665mV_600MHz_+50ps"


def test_command_carries_the_condition():
    command = crossings.Run("ff", 125.0, 0.735, 1e9, -50.0).command("build/x")
    assert command[2:] == ["loop", "--corner", "ff", "--temp", "125", "--vdd", "0.735", "--fref", "1e+09",
                           "--wake-error", "-50", "--dir", "build/x"]


def test_select_by_words():
    runs = crossings.every_run()
    assert [run.name for run in crossings.select(runs, ["ss,665mV,600MHz,+50ps"])] == [RUN.name]
    assert len(crossings.select(runs, ["ff,125C", "ss,-40C,735mV"])) == 12
    assert len(crossings.select(runs, None)) == 16


def test_settled_run_passes(tmp_path):
    write_run(tmp_path, RUN)
    result = crossings.judge(RUN, tmp_path)
    assert result["problems"] == []
    assert result["figures"]["lock_cycles"] == 9


def test_missing_run_fails(tmp_path):
    assert "did not finish" in crossings.judge(RUN, tmp_path)["problems"][0]


def test_crashed_run_gives_the_bench_reason(tmp_path):
    write_run(tmp_path, RUN, exit_code=1, figures={},
              log="[kielo] probe: edges 900 ps\n[kielo] failed: settled value not reached: 1.8 ps of decay left\n")
    problems = crossings.judge(RUN, tmp_path)["problems"]
    assert problems == ["exited 1: settled value not reached: 1.8 ps of decay left"]


def test_unsettled_figures_fail(tmp_path):
    write_run(tmp_path, RUN, figures=dict(GOOD, remaining_decay_ps=1.4))
    assert "not settled" in crossings.judge(RUN, tmp_path)["problems"][0]


def test_missing_figure_fails(tmp_path):
    figures = dict(GOOD)
    del figures["power_mw"]
    write_run(tmp_path, RUN, figures=figures)
    assert crossings.judge(RUN, tmp_path)["problems"] == ["missing power_mw"]


def test_unparsed_output_fails(tmp_path):
    folder = write_run(tmp_path, RUN)
    (folder / "figures.txt").write_text("lock_cycles = 9\nTraceback (most recent call last):\n")
    assert "unparsed" in crossings.judge(RUN, tmp_path)["problems"][0]


def test_parse_rejects_a_word_for_a_number():
    with pytest.raises(ValueError):
        crossings.parse_figures("power_mw = failed\n")


def test_table_marks_the_failed_run(tmp_path):
    other = crossings.Run("ff", 125.0, 0.735, 1e9, -50.0)
    write_run(tmp_path, RUN)
    results = {RUN.name: crossings.judge(RUN, tmp_path), other.name: crossings.judge(other, tmp_path)}
    lines = crossings.table([RUN, other], results).splitlines()
    assert lines[2].startswith(f"| {RUN.name} | 2, 140 | 9 | 12 | -3.10 |") and lines[2].endswith("settled |")
    assert lines[3].endswith("FAILED |")
