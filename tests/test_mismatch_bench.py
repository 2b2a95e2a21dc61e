# Mismatch bench tests
import argparse
import math
import pathlib

import numpy as np
import pytest

import benches.mismatch as bench
from benches.kielo_bench import BenchError
from model.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1 / 600e6
VDD = 0.665
PS = 1e-12
PLAN = bench.shaped_plan(2, bench.CODE_TOP, 900 * PS)

LIBRARY = """
.subckt pair a b vdd vss
x1 a mid vdd vss inv
x2 mid b vdd vss inv
.ends pair
.subckt inv in out vdd vss
N1 out in vss vss nmos_rvt l=20n nfin=4 $ pull-down
N2 out in vdd
+ vdd pmos_rvt l=20n nfin=9
C1 out vss {1f*cspread}
.ends inv
"""


def constant(value):
    return lambda: value


# Flattening

def test_flatten_known_answer():
    lines = bench.flatten("pair", bench.subcircuits(LIBRARY), ["in0", "out0", "vdd", "0"])
    text = [" ".join(words) for words in lines]
    assert text == [
        "n1_x1 mid in0 0 0 nmos_rvt l=20n nfin=4",
        "n2_x1 mid in0 vdd vdd pmos_rvt l=20n nfin=9",
        "c1_x1 mid 0 {1f*cspread}",
        "n1_x2 out0 mid 0 0 nmos_rvt l=20n nfin=4",
        "n2_x2 out0 mid vdd vdd pmos_rvt l=20n nfin=9",
        "c1_x2 out0 0 {1f*cspread}",
    ]


def test_inner_nets_take_the_instance_path():
    library = bench.subcircuits(LIBRARY + ".subckt top p q vdd vss\nxa p q vdd vss pair\n.ends top\n")
    nets = {words[1] for words in bench.flatten("top", library, ["p", "q", "vdd", "vss"])}
    assert nets == {"mid_xa", "q"}


def product_library():
    text = "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                   for name in ("kielo_refbuf", "kielo_dcell", "kielo_line", "kielo_combiner"))
    return bench.subcircuits(text)


def test_offsets_follow_the_root_of_fins():
    netlist, _ = bench.sample_netlist("flat", product_library(), constant(-2.0))
    for line in netlist.splitlines():
        if line.startswith("n"):
            fins = int(line.split("nfin=")[1].split()[0])
            assert float(line.split("delvtrand=")[1]) == pytest.approx(-2 * 0.025 / math.sqrt(fins), rel=1e-5)


def test_clean_line_carries_no_offset():
    netlist, devices = bench.sample_netlist("flat", product_library(), None)
    assert devices > 0 and "delvtrand" not in netlist


def test_product_line_has_every_device_offset():
    netlist, devices = bench.sample_netlist("flat", product_library(), constant(1.0))
    device_lines = [line for line in netlist.splitlines() if line.startswith("n")]
    assert devices == len(device_lines) == 28 + 36 + 8 * 38 + 198
    assert all("delvtrand=" in line for line in device_lines)
    footer = next(line for line in device_lines if line.startswith("nf1_x4_xline "))
    assert footer.split()[1] == "vns_x4_xline"
    assert float(footer.split("delvtrand=")[1]) == pytest.approx(0.025 / math.sqrt(480))


def test_seeds_repeat_and_differ():
    def netlist(seed):
        return bench.sample_netlist("flat", product_library(), bench.draws(seed))[0]

    assert netlist(bench.SEEDS[0]) == netlist(bench.SEEDS[0])
    assert netlist(bench.SEEDS[0]) != netlist(bench.SEEDS[1])
    assert len(set(bench.SEEDS)) == len(bench.SEEDS) >= 100


def test_ci_keeps_its_first_thirty_seeds():
    assert bench.CI_SAMPLES == 30
    assert bench.SEEDS[:30] == [20261220 + 7919 * index for index in range(30)]


def test_every_buffer_output_is_a_port_of_the_sample():
    netlist, _ = bench.sample_netlist("flat", product_library(), None)
    ports = netlist.splitlines()[0].split()[2:]
    assert ports == bench.SAMPLE_PORTS
    assert set(bench.BUFFERS) <= set(ports)
    body = netlist.splitlines()[1:]
    assert any(line.split()[1] == "buf4p" for line in body if line.startswith("n"))
    nodes = {node for line in body if line[0] in "nrc" for node in line.split()[1:3]}
    assert "buf4p" in nodes and "buf4p_xcomb" not in nodes


def test_missing_buffer_output_fails():
    library = product_library()
    ports, body = library["kielo_combiner"]
    library["kielo_combiner"] = (ports, [["BUX5N" if word.lower() == "buf5n" else word
                                          for word in words] for words in body])
    with pytest.raises(bench.NetlistError, match="BUF5N"):
        bench.sample_netlist("flat", library, None)


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nV1 x y 1\n.ends a\n", "kind"),
    (".subckt a x y\nX1 x y b\n.ends a\n", "no subcircuit"),
    (".subckt a x y\nX1 x y inv\n.ends a\n" + LIBRARY, "nets for"),
    (".subckt a x y\nN1 x y x x nmos_rvt l=20n\n.ends a\n", None),
    (".subckt a x y params: w=1\n.ends a\n", "parameters"),
    (".subckt a x y\nN1 x y x x nmos_rvt l=20n nfin=2\n", "no .ends"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(bench.NetlistError, match=message):
        library = bench.subcircuits(text)
        lines = bench.flatten("a", library, ["p", "q"])
        for words in lines:
            bench.fins(words)


def test_existing_offset_fails():
    library = product_library()
    ports, body = library["kielo_dcell"]
    library["kielo_dcell"] = (ports, [[*body[0], "delvtrand=0.01"], *body[1:]])
    with pytest.raises(bench.NetlistError, match="already"):
        bench.sample_netlist("flat", library, constant(1.0))


# Edges of a synthetic run

def square(time, rises, falls, start_high=False):
    """A rail-to-rail wave with 20 ps ramps centred on the given rises and falls."""
    level = np.full(time.size, VDD if start_high else 0.0)
    for edge, sign in sorted([(t, 1) for t in rises] + [(t, -1) for t in falls]):
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * VDD
        level = np.where(time >= edge - 10e-12, ramp if sign > 0 else VDD - ramp, level)
    return level


def synthetic(cells, rises=3, launch_lag=200 * PS, drop=None, comb=(10 * PS, 12 * PS), buffers=None, pn=0.0):
    """Taps, buffer outputs and CKI of a line of the given cells; buffer k lags tap k by buffers[k]."""
    times = np.concatenate([[0], np.cumsum(cells)])
    lags = np.full(bench.CELLS + 1, 15 * PS) if buffers is None else np.asarray(buffers)
    ref = [100 * PS + k * PERIOD for k in range(rises)]
    time = np.arange(0, ref[-1] + 1.3 * PERIOD, 1 * PS)
    wave = {"time": time, "v(ref)": square(time, ref, [r + PERIOD / 2 for r in ref])}
    launches = [r + launch_lag for r in ref]
    for k in range(bench.CELLS + 1):
        used = [launch + times[k] for launch in launches]
        other = [launch + PERIOD / 2 + times[k] for launch in launches]
        if k == drop:
            used, other = used[:1], other[:1]
        shift = pn if k == bench.CELLS else 0.0
        if k % 2 == 0:
            wave[f"v(tap{k}n)"] = square(time, other, used, start_high=True)
            wave[f"v(tap{k}p)"] = square(time, [t + shift for t in used], other)
        else:
            wave[f"v(tap{k}p)"] = square(time, used, other)
            wave[f"v(tap{k}n)"] = square(time, other, used, start_high=True)
        late = [t + lags[k] for t in used]
        late_other = [t + lags[k] for t in other]
        wave[f"v(buf{k}n)"] = square(time, late_other, late, start_high=True) if k % 2 == 0 else \
            square(time, late_other, late, start_high=True)
        wave[f"v(buf{k}p)"] = square(time, late, late_other)
    cki_rises = [launch + times[2 * j] + comb[0] for launch in launches for j in range(4)]
    cki_falls = [launch + times[2 * j + 1] + comb[1] for launch in launches for j in range(4)]
    wave["v(cki)"] = square(time, cki_rises, cki_falls)
    return wave, times


def test_edges_known_answer():
    cells = np.array([210, 205, 209, 207, 206, 208, 211, 204]) * PS
    lags = np.array([15, 16, 14, 15, 17, 15, 13, 15, 16]) * PS
    wave, times = synthetic(cells, rises=bench.CHECK_EDGE + 1, buffers=lags, pn=3 * PS)
    result = bench.edges(wave, VDD, PERIOD, bench.CHECK_EDGE, "synthetic", bench.CHECK_EDGE + 1)
    assert result["times"] == pytest.approx(times, abs=0.05 * PS)
    assert result["previous"] == pytest.approx(times, abs=0.05 * PS)
    assert result["buffers"] == pytest.approx(times + lags, abs=0.05 * PS)
    assert result["previous_buffers"] == pytest.approx(times + lags, abs=0.05 * PS)
    assert result["pn"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert result["previous_pn"] == pytest.approx(3 * PS, abs=0.05 * PS)
    highs = np.diff(times)[0::2] + 2 * PS
    assert result["highs"] == pytest.approx(highs, abs=0.05 * PS)


def test_edges_take_the_timed_edge():
    # A timed edge two takes no previous edge
    wave, _ = synthetic(np.full(8, 208 * PS))
    result = bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)
    assert "previous" not in result


def test_missing_tap_edge_fails():
    wave, _ = synthetic(np.full(8, 208 * PS), drop=5)
    with pytest.raises(MeasureError, match="TAP5P"):
        bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)


@pytest.mark.parametrize("pn", [-6 * PS, 6 * PS])
def test_pn_skew_takes_its_sign(pn):
    wave, _ = synthetic(np.full(8, 208 * PS), pn=pn)
    assert bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)["pn"] == pytest.approx(pn, abs=0.05 * PS)


def test_missing_tap8p_rise_fails():
    wave, _ = synthetic(np.full(8, 208 * PS), pn=PERIOD / 3)
    with pytest.raises(MeasureError, match="TAP8P"):
        bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)


def test_missing_buffer_edge_fails():
    wave, _ = synthetic(np.full(8, 208 * PS))
    wave["v(buf3p)"] = np.zeros_like(wave["v(buf3p)"])
    with pytest.raises(MeasureError, match="BUF3P"):
        bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)


def test_wrong_reference_count_fails():
    wave, _ = synthetic(np.full(8, 208 * PS))
    with pytest.raises(BenchError, match="REF rises"):
        bench.edges(wave, VDD, PERIOD, 2, "synthetic", 4)


def test_swapped_rail_fails():
    # TAP1P and TAP1N swapped, so the path's rise of tap 1 comes half a period late
    wave, _ = synthetic(np.full(8, 208 * PS))
    wave["v(tap1p)"], wave["v(tap1n)"] = wave["v(tap1n)"], wave["v(tap1p)"]
    with pytest.raises(MeasureError, match="TAP1P"):
        bench.edges(wave, VDD, PERIOD, 2, "synthetic", 3)


def test_single_sample_fails():
    clean = clean_result(np.full(8, 208 * PS))
    with pytest.raises(BenchError):
        bench.sample_figures([result_of(np.full(8, 208 * PS))], clean, PERIOD)


# Figures against the clean line

LAGS = np.full(9, 15 * PS)


def clean_result(cells, pn=0.0):
    times = np.concatenate([[0], np.cumsum(cells)])
    return dict(previous=times, times=times, previous_buffers=times + LAGS, buffers=times + LAGS,
                previous_pn=pn, pn=pn)


def result_of(cells, highs=None, lags=LAGS, pn=0.0):
    times = np.concatenate([[0], np.cumsum(cells)])
    return dict(times=times, highs=np.diff(times)[0::2] if highs is None else np.asarray(highs),
                buffers=times + lags, pn=pn)


def test_figures_known_answer():
    clean = clean_result(np.full(8, 208 * PS))
    slow = np.full(8, 208 * PS)
    slow[2] += 8 * PS
    fast = np.full(8, 208 * PS)
    fast[2] -= 8 * PS
    figures, deviation, duties = bench.sample_figures([result_of(slow), result_of(fast)], clean, PERIOD)

    # Cell 3 is 8 ps off: tap 4 carries 8 ps less half of the share of tap 8
    assert figures["skew_mid_rms_ps"] == pytest.approx(8 * (1 - 4 / 8))
    assert figures["skew_rms_tap2_ps"] == pytest.approx(8 * 2 / 8)
    assert figures["sigma_e_cell3_pct"] == pytest.approx(8 / 208 * 100)
    assert figures["sigma_e_cell1_pct"] == pytest.approx(0)
    assert figures["sigma_e_pct"] == pytest.approx(8 / 208 * 100 / math.sqrt(8))
    assert figures["skew_mid_law_ps"] == pytest.approx(PERIOD / PS * figures["sigma_e_pct"] / 100 / math.sqrt(32))
    assert figures["skew_mid_upper90_ps"] > figures["skew_mid_rms_ps"]
    assert figures["samples"] == 2
    assert figures["skew_mid_line_ps"] == pytest.approx(4.0)
    assert figures["skew_mid_buffers_ps"] == pytest.approx(0.0)
    assert figures["skew_mid_line_share_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_buffer_share_and_worst_sample(order):
    # Equal cells, and buffer 4 of the samples 3 ps early and 6 ps late: only the buffers add skew
    clean = clean_result(np.full(8, 208 * PS))
    early, late = LAGS.copy(), LAGS.copy()
    early[4] -= 3 * PS
    late[4] += 6 * PS
    samples = [result_of(np.full(8, 208 * PS), lags=early), result_of(np.full(8, 208 * PS), lags=late)]
    if order == "large first":
        samples.reverse()
    figures, _, _ = bench.sample_figures(samples, clean, PERIOD)
    assert figures["skew_mid_rms_ps"] == pytest.approx(math.sqrt((9 + 36) / 2))
    assert figures["skew_mid_buffers_ps"] == pytest.approx(math.sqrt((9 + 36) / 2))
    assert figures["skew_mid_line_ps"] == pytest.approx(0.0)
    assert figures["skew_mid_buffers_share_pct"] == pytest.approx(100.0)
    assert figures["skew_mid_worst_ps"] == pytest.approx(6.0)
    assert figures["skew_mid_worst_sample"] == (0 if order == "large first" else 1)


@pytest.mark.parametrize("order", ["large first", "large last"])
def test_pn_skew_figures_against_the_clean_line(order):
    # The clean line's own P/N skew of 2 ps is taken off every sample
    clean = clean_result(np.full(8, 208 * PS), pn=2 * PS)
    values = [2 * PS - 9 * PS, 2 * PS + 4 * PS, 2 * PS]
    if order == "large last":
        values.reverse()
    samples = [result_of(np.full(8, 208 * PS), pn=value) for value in values]
    figures, _, _ = bench.sample_figures(samples, clean, PERIOD)
    assert figures["pn_skew_rms_ps"] == pytest.approx(math.sqrt((81 + 16) / 3))
    assert figures["pn_skew_worst_ps"] == pytest.approx(-9.0)
    assert figures["pn_skew_s00_ps"] == pytest.approx(-9.0 if order == "large first" else 0.0)


def test_duty_known_answer():
    clean = clean_result(np.full(8, 208 * PS))
    cells = np.full(8, 208 * PS)
    line = 8 * 208 * PS
    highs = [208 * PS, 198 * PS, 208 * PS, 218 * PS]
    figures, _, duties = bench.sample_figures([result_of(cells, highs), result_of(cells)], clean, PERIOD)
    assert duties[1] == pytest.approx(np.full(4, 50))
    assert duties[0] == pytest.approx([50, 198 / 416 * 100, 50, 218 / 416 * 100])
    assert figures["duty_error_max_pct"] == pytest.approx((218 * PS / (line / 4) - 0.5) * 100)
    assert figures["duty_s00_cycle1_pct"] == pytest.approx(198 / 416 * 100)
    # Two samples a cycle give a sigma of the difference over the root of 2
    assert figures["duty_sigma_c0_pts"] == pytest.approx(0.0)
    assert figures["duty_sigma_c1_pts"] == pytest.approx((50 - 198 / 416 * 100) / math.sqrt(2))
    assert figures["duty_sigma_c3_pts"] == pytest.approx((218 / 416 * 100 - 50) / math.sqrt(2))
    assert figures["duty_sigma_max_pts"] == pytest.approx(figures["duty_sigma_c3_pts"])


def test_duty_is_taken_over_the_buffered_line():
    # Buffer 8 lags 8 ps more than buffer 0, so the locked output cycle is 2 ps longer
    clean = clean_result(np.full(8, 208 * PS))
    lags = LAGS.copy()
    lags[8] += 8 * PS
    figures, _, duties = bench.sample_figures([result_of(np.full(8, 208 * PS), lags=lags),
                                               result_of(np.full(8, 208 * PS))], clean, PERIOD)
    assert duties[0][0] == pytest.approx(4 * 208 / (8 * 208 + 8) * 100)


def test_planned_meets_the_band_ends():
    plan = {0: (1000 * PS, 600 * PS)}
    assert bench.planned(plan, 0, 0) == pytest.approx(1000 * PS)
    assert bench.planned(plan, 0, bench.CODE_TOP) == pytest.approx(600 * PS)
    assert 600 * PS < bench.planned(plan, 0, 100) < 1000 * PS


# Search and lock against a line law

class LawBench:
    """Stands in for the simulator: delay = scale (c0 + c1 / (384 + code)) per band, less K_line VC."""

    def __init__(self, scale, kline=0.5 * PERIOD, cells=None):
        self.scale = scale
        self.kline = kline
        self.period = PERIOD
        self.corner = "ss"
        self.cells = np.full(8, 1 / 8) if cells is None else np.asarray(cells)
        self.names = []

    def simulate(self, name, band, code, offset=0.0, seed=None, timed=2, probe=False):
        self.names.append(name)
        delay = self.scale * bench.planned(PLAN, band, code) - self.kline * offset
        times = np.concatenate([[0], np.cumsum(self.cells * delay)])
        result = dict(times=times, highs=np.diff(times)[0::2], buffers=times + LAGS, pn=0.0)
        if timed >= bench.CHECK_EDGE:
            result.update(previous=times.copy(), previous_buffers=times + LAGS, previous_pn=0.0)
        return result


@pytest.mark.parametrize("scale", [1.0, 1.3, 1.9])
def test_search_lands_near_the_period(scale):
    fake = LawBench(scale)
    band, code, best = bench.operating_point(fake)
    assert abs(best["delay"] / PERIOD - 1) <= bench.NEAR
    assert fake.names[0].startswith("probe")


def test_search_without_a_band_fails():
    with pytest.raises(BenchError):
        bench.operating_point(LawBench(5.0))


def test_lock_matches_the_correction():
    # A free line 1% slow: the correction and the lock then differ by 1% of each tap's error
    cells = np.array([1.02, 0.99, 1.0, 0.98, 1.01, 1.0, 1.01, 0.99]) / 8
    fake = LawBench(1.01 * PERIOD / bench.planned(PLAN, 4, 20), cells=cells)
    free = fake.simulate("free", 4, 20)
    figures = bench.lock_check(fake, 4, 20, 0, free)
    assert abs(figures["lock_line_error_ps"]) <= bench.LOCK_TOLERANCE / PS
    assert 0 < figures["lock_worst_difference_ps"] < 0.01 * 4.2 + 1e-3


def test_lock_out_of_range_fails():
    fake = LawBench(1.0, kline=0.001 * PERIOD)
    free = fake.simulate("free", 4, 0)
    with pytest.raises(BenchError):
        bench.lock_check(fake, 4, 0, 0, free)


def test_signoff_run_needs_its_variables():
    args = argparse.Namespace(corner="ss", temp=None, fref=6e8, dir=None)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        bench.Bench(args, env={"SIGNOFF_HEADER": "h", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665",
                               "SIGNOFF_FREF": "6e8", "SIGNOFF_DIR": "/tmp/x"})
    setting = bench.Bench(args, env={"SIGNOFF_HEADER": "h", "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665",
                                     "SIGNOFF_TEMP": "-40", "SIGNOFF_FREF": "6e8", "SIGNOFF_DIR": "/tmp/x"})
    assert setting.temp == -40 and setting.period == pytest.approx(PERIOD)


# Start of a run

OP_FAILED = "Error: Transient op failed, timestep too small; Error: The operating point could not be simulated"


def scripted_bench(tmp_path, monkeypatch, messages):
    """A bench whose ngspice runs fail with the given messages in turn, then complete."""
    args = argparse.Namespace(corner="ss", temp=-40.0, fref=6e8, dir=str(tmp_path))
    setting = bench.Bench(args, env={})
    decks = []

    def scripted_run(owner, deck, folder, allow=()):
        decks.append(deck.read_text())
        owner.cpu += 1.0
        if messages:
            raise bench.SimulationError(messages.pop(0))
        return "done"

    monkeypatch.setattr(bench, "metered_run", scripted_run)
    return setting, decks


def test_failed_operating_point_starts_quiet_then_finer(tmp_path, monkeypatch):
    setting, decks = scripted_bench(tmp_path, monkeypatch, ["Error: op failed", OP_FAILED])
    setting.deck("probe", 4, 0, 0.0, None, [0.1e-9], [PERIOD], bench.OPERATING_POINT)
    assert "optran" not in decks[0]
    assert f"optran 0 0 0 5e-12 {bench.QUIET_TIME:g}" in decks[1]
    assert f"optran 0 0 0 2e-12 {bench.QUIET_TIME:g}" in decks[2]
    assert (setting.runs, setting.cpu, setting.quiet) == (3, 3.0, 2e-12)


def test_quiet_start_that_fails_at_the_finest_step_stops(tmp_path, monkeypatch):
    setting, decks = scripted_bench(tmp_path, monkeypatch, ["Error: op failed", OP_FAILED, OP_FAILED])
    with pytest.raises(bench.SimulationError, match="Transient op failed"):
        setting.deck("probe", 4, 0, 0.0, None, [0.1e-9], [PERIOD], bench.OPERATING_POINT)
    assert (setting.runs, setting.cpu) == (3, 3.0)


def test_runs_with_a_guess_start_from_the_operating_point(tmp_path, monkeypatch):
    setting, decks = scripted_bench(tmp_path, monkeypatch, [])
    setting.quiet = 2e-12
    setting.guess = ".nodeset v(vbn)=0.3\n"
    setting.deck("sample_00", 4, 0, 0.0, None, [0.1e-9], [PERIOD], bench.OPERATING_POINT)
    assert "optran" not in decks[0]
    assert setting.quiet == 2e-12
