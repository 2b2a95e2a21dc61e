#!/usr/bin/env python3
# Reference buffer on the line it drives
import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, add_condition_options, condition, prepare, run  # noqa: E402
from model import measure  # noqa: E402

DECK = ROOT / "benches" / "tb_refbuf.sp"
SETTING = re.compile(r"(?im)^\.param[ \t]+fck[ \t]*=[ \t]*(\S+)[ \t]+band[ \t]*=[ \t]*(\d+)[ \t]+code[ \t]*=[ \t]*(\d+)[ \t]*$")
SUFFIXES = {None: 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}
VECTORS = ["v(ref)", "v(en)", "v(tap0p)", "v(tap0n)", "v(tap1p)", "v(tap1n)", "v(tap8n)", "v(buf0n)",
           "v(vbn)", "v(vbp)", "i(vddr)"]

# Edges of the deck's schedule
# REF rises at (k + 0.5) T. The gate opens for rises 2 to 9 and is shut for the others.
GATED = range(2, 10)
AFTER = (10, 11)
STEADY = (6, 7, 8)
STEADY_TOLERANCE = kb.STEADY_TOLERANCE

# The line is on its period when its delay at VMID is within this share of it
LINE_TOLERANCE = 0.02
LINE_RUNS = 4
LONGEST_LINE = 2.0


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[refbuf] {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def default_setting():
    """Reference frequency, band and code that the deck gives itself."""
    found = SETTING.findall(DECK.read_text())
    if len(found) != 1:
        raise BenchError(f"{DECK.name}: {len(found)} lines of .param fck band code, need exactly one")
    fck, band, code = found[0]
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|g|k)?", fck.lower())
    if not match:
        raise BenchError(f"{DECK.name}: cannot read fck={fck}")
    return float(match.group(1)) * SUFFIXES[match.group(2)], int(band), int(code)


def deck_text(fref, band, code, quiet):
    """The deck at the given setting, started from a quiet transient of step quiet where given."""
    text = SETTING.sub(f".param fck={fref:.9g} band={band} code={code}", DECK.read_text())
    if quiet:
        text = text.replace("\nrun\n", f"\noptran 0 0 0 {quiet:.6g} {kb.QUIET_TIME:.6g} 0\nrun\n", 1)
    return text


def simulate(folder, values, params, fref, band, code, quiet):
    """Run the deck in its own folder, from a quiet transient where the operating point fails."""
    while True:
        name = f"b{band}_c{code}" + (f"_quiet{quiet * 1e12:.0f}ps" if quiet else "")
        rundir = prepare(folder / name, values["corner"], values["temp"], values["vdd"], params)
        deck = rundir / DECK.name
        deck.write_text(deck_text(fref, band, code, quiet))
        try:
            run(deck, rundir, allow=("singular matrix",))
            return rundir, quiet
        except SimulationError as error:
            retry = kb.quiet_retry(quiet, error)
            if not retry:
                raise
            progress(f"{name}: {retry[1]}")
            quiet = retry[0]


def after(times, start, count=1):
    """The first count crossings after start, or an error naming how many there were."""
    found = times[times > start]
    if found.size < count:
        raise BenchError(f"{found.size} crossings after {start * 1e9:.3f} ns, need {count}")
    return found[:count] if count > 1 else found[0]


def analyse(path, vdd, period):
    """Every figure of one run, each edge taken from its own REF edge."""
    wave = measure.read_wrdata(path, VECTORS)
    time = wave["time"]

    def cross(name, edge, level=0.5):
        return measure.crossings(time, wave[f"v({name})"], level * vdd, edge)

    # Find the REF edges of the schedule
    ref_rises, ref_falls = cross("ref", "rise"), cross("ref", "fall")
    expected = (np.arange(AFTER[-1] + 1) + 0.5) * period
    if ref_rises.size != expected.size or np.any(np.abs(ref_rises - expected) > 0.05 * period):
        raise BenchError(f"REF rises at {np.round(ref_rises * 1e9, 3)} ns, expected {AFTER[-1] + 1} from 0.5 T on")
    falls = [after(ref_falls, rise) for rise in ref_rises[:-1]]

    # Time each gated edge on both rails, at the tap buffer and through the line
    # The PFD and the combiner take the fall of TAP0N, so that edge is the judged one, as in the
    # blocks bench, which times the line from BUF0N to BUF8N.
    edges = {key: [] for key in ("tap0n", "tap0p", "buf0n", "tap1p")}
    for index in GATED:
        rise = ref_rises[index]
        tap0n = after(cross("tap0n", "fall"), rise)
        edges["tap0n"].append(tap0n - rise)
        edges["tap0p"].append(after(cross("tap0p", "rise"), rise) - rise)
        edges["buf0n"].append(after(cross("buf0n", "fall"), rise) - rise)
        edges["tap1p"].append(after(cross("tap1p", "rise"), tap0n) - tap0n)
        if max(edges["tap0n"][-1], edges["tap0p"][-1]) > period / 2:
            raise BenchError(f"tap 0 follows REF rise {index} by more than half a period")

    # Pair each tap 8 fall with its tap 0 fall in order
    # A line near one period long may deliver an edge just after the next one has entered, and a
    # line off its period in a placing run may be up to two periods long, which the run's length
    # leaves room for.
    launch = ref_rises[list(GATED)] + np.array(edges["tap0n"])
    arrival = cross("tap8n", "fall")
    if np.any(arrival < launch[0]):
        raise BenchError("TAP8N falls before the first gated edge")
    if arrival.size != launch.size:
        raise BenchError(f"{arrival.size} TAP8N falls for {launch.size} gated edges")
    edges["line"] = arrival - launch
    if np.any((edges["line"] <= 0) | (edges["line"] >= LONGEST_LINE * period)):
        raise BenchError(f"a line delay is outside 0 to {LONGEST_LINE:g} periods")
    edges = {key: np.array(values) for key, values in edges.items()}
    steady = [index - GATED[0] for index in STEADY]
    result = {}
    for key in ("tap0n", "tap0p", "buf0n", "line"):
        result[f"{key}_first_ps"] = (edges[key][0] - edges[key][steady[-1]]) * 1e12
        result[f"{key}_second_ps"] = (edges[key][1] - edges[key][steady[-1]]) * 1e12
        result[f"{key}_steady_spread_ps"] = np.ptp(edges[key][steady]) * 1e12
    result["ref_to_tap0n_fall_ps"] = edges["tap0n"][steady[-1]] * 1e12
    result["ref_to_tap0p_rise_ps"] = edges["tap0p"][steady[-1]] * 1e12
    result["ref_to_buf0n_fall_ps"] = edges["buf0n"][steady[-1]] * 1e12
    result["tap0n_to_tap1p_rise_ps"] = edges["tap1p"][steady[-1]] * 1e12
    result["line_delay_ps"] = edges["line"][steady[-1]] * 1e12

    # Time the falling reference edge and the skews of a steady cycle
    index = STEADY[-1]
    rise, fall = ref_rises[index], falls[index]
    tap0p_rise = after(cross("tap0p", "rise"), rise)
    tap0n_fall = after(cross("tap0n", "fall"), rise)
    tap0p_fall = after(cross("tap0p", "fall"), fall)
    tap0n_rise = after(cross("tap0n", "rise"), fall)
    result["ref_fall_to_tap0p_fall_ps"] = (tap0p_fall - fall) * 1e12
    result["ref_fall_to_tap0n_rise_ps"] = (tap0n_rise - fall) * 1e12
    result["tap0_skew_rise_ps"] = (tap0n_fall - tap0p_rise) * 1e12
    result["tap0_skew_fall_ps"] = (tap0n_rise - tap0p_fall) * 1e12

    # Measure the 20 to 80 % edges of the steady cycle
    # Each edge is the 80 % crossing after its REF edge and the last 20 % crossing before it.
    for name, edge, start in (("tap0p", "rise", rise), ("tap0n", "fall", rise), ("tap0p", "fall", fall),
                              ("tap0n", "rise", fall), ("tap1p", "rise", rise), ("tap1n", "fall", rise)):
        first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
        end = after(cross(name, edge, last), start)
        begin = cross(name, edge, first)
        begin = begin[begin < end]
        if not begin.size:
            raise BenchError(f"no {name} {edge} from {first:.0%} before {end * 1e9:.3f} ns")
        result[f"{name}_{edge}_20_80_ps"] = (end - begin[-1]) * 1e12

    # Take the levels of every tap 0 and tap 1 rail over the steady cycle
    cycle = (time >= rise) & (time <= rise + period)
    for name in ("tap0p", "tap0n", "tap1p", "tap1n"):
        result[f"{name}_high_mv"] = wave[f"v({name})"][cycle].max() * 1e3
        result[f"{name}_low_mv"] = wave[f"v({name})"][cycle].min() * 1e3

    # Take tap 0 while the gate is shut, from the start of each blocked REF rise
    # The tail of the last gated cycle is left out, since it is an edge of the open gate.
    en_rises, en_falls = cross("en", "rise"), cross("en", "fall")
    if en_rises.size != 1 or en_falls.size != 1:
        raise BenchError(f"LINE_EN rose {en_rises.size} and fell {en_falls.size} times, need once each")
    if not (ref_rises[GATED[0] - 1] < en_rises[0] < ref_rises[GATED[0]]
            and ref_rises[GATED[-1]] < en_falls[0] < ref_rises[AFTER[0]]):
        raise BenchError("LINE_EN did not open and shut between the scheduled REF rises")
    result["en_settle_ps"] = (after(cross("en", "rise", 0.8), falls[GATED[0] - 1]) - falls[GATED[0] - 1]) * 1e12
    result["en_shut_ps"] = (after(cross("en", "fall", 0.2), falls[GATED[-1]]) - falls[GATED[-1]]) * 1e12
    windows = {"before": (0.0, en_rises[0]), "after": (ref_rises[AFTER[0]] - 10e-12, time[-1])}
    for key, (start, stop) in windows.items():
        shut = (time >= start) & (time <= stop)
        result[f"tap0p_shut_{key}_mv"] = wave["v(tap0p)"][shut].max() * 1e3
        result[f"tap0n_shut_{key}_mv"] = wave["v(tap0n)"][shut].min() * 1e3

    # Average the refbuf's own supply over the steady cycles
    result["supply_current_ua"] = measure.average_power(time, 1.0, wave["i(vddr)"], ref_rises[STEADY[0]],
                                                        ref_rises[STEADY[-1] + 1]) * 1e6
    return result


def next_setting(runs, period):
    """Band and code for the line to meet period, from the runs made so far.

    The last run's band is kept where it reaches the period, by the secant of two runs in it or by
    the band shape through the last run, and the loop's choice of band is taken where it does not.
    """
    band, code, delay = runs[-1]
    same = [(other_code, other_delay) for other_band, other_code, other_delay in runs[:-1]
            if other_band == band and other_code != code]
    plan = kb.shaped_plan(band, code, delay)
    guess = kb.code_for([same[-1], (code, delay)] if same else [(0, plan[band][0]), (kb.CODE_TOP, plan[band][1])],
                        period)
    if 0 <= guess <= kb.CODE_TOP:
        return band, guess
    table = {(other, 0): slow for other, (slow, _) in plan.items()}
    table.update({(other, kb.CODE_TOP): fast for other, (_, fast) in plan.items()})
    chosen, guess, _ = kb.reach(table, period)
    return chosen, guess


def main():
    parser = argparse.ArgumentParser(description="reference buffer with the line near its period, from standby")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    add_condition_options(parser)
    parser.add_argument("--fref", type=float, help="reference frequency (Hz), the deck's own unless given")
    parser.add_argument("--setting", help="band:code to run at, without placing the line")
    parser.add_argument("--dir", help="run folder (default build/refbuf/CORNER)")
    args = parser.parse_args()
    values, params = condition(args)
    values["corner"] = args.corner
    fref, band, code = default_setting()
    fref = args.fref or fref
    period = 1 / fref
    folder = pathlib.Path(args.dir or ROOT / "build" / "refbuf" / args.corner).resolve()
    quiet = None
    if args.setting:
        band, code = (int(value) for value in args.setting.split(":"))

    # Run until the line meets the period, each run from the line at rest
    runs = []
    try:
        while True:
            progress(f"band {band}, code {code} at {fref / 1e6:.0f} MHz: running")
            rundir, quiet = simulate(folder, values, params, fref, band, code, quiet)
            result = analyse(rundir / "refbuf.txt", values["vdd"], period)
            delay = result["line_delay_ps"] * 1e-12
            progress(f"band {band}, code {code}: line {delay * 1e12:.1f} ps against {period * 1e12:.1f} ps")
            runs.append((band, code, delay))
            if args.setting or abs(delay / period - 1) <= LINE_TOLERANCE:
                break
            if len(runs) == LINE_RUNS:
                raise BenchError(f"the line is not within {LINE_TOLERANCE:.0%} of its period after {LINE_RUNS} runs")
            band, code = next_setting(runs, period)
            if (band, code) in [(other_band, other_code) for other_band, other_code, _ in runs]:
                raise BenchError(f"band {band}, code {code} was run already and missed the period")
    except (SimulationError, measure.MeasureError, BenchError, kb.BenchError) as error:
        print(f"refbuf run failed: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures of the last run
    print(f"run folder {rundir}", flush=True)
    figure("period_ps", period * 1e12)
    figure("band", band)
    figure("code", code)
    figure("line_runs", len(runs))
    for name, value in result.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
