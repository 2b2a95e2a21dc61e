#!/usr/bin/env python3
# Delay line sweep with the stand-in bias
import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import SimulationError, leaf_cells, prepare, run  # noqa: E402
from model import measure  # noqa: E402

# Conditions: corner, temperature, supply, rspread and cspread
CONDITIONS = {
    "tt": ("tt", 25, 0.70, 1.0, 1.0),
    "ss": ("ss", 125, 0.665, 1.2, 1.2),
    "ff": ("ff", -40, 0.735, 0.8, 0.8),
    "ss_cold_lo": ("ss", -40, 0.665, 1.2, 1.2),
    "ss_cold_hi": ("ss", -40, 0.735, 1.2, 1.2),
    "ff_hot_lo": ("ff", 125, 0.665, 0.8, 0.8),
    "ff_hot_hi": ("ff", 125, 0.735, 0.8, 0.8),
    "ss_rc_low": ("ss", 125, 0.665, 0.8, 0.8),
    "ss_cold_rc_low": ("ss", -40, 0.665, 0.8, 0.8),
    "ff_rc_high": ("ff", -40, 0.735, 1.2, 1.2),
    "ff_hot_rc_high": ("ff", 125, 0.735, 1.2, 1.2),
}
PLAN_CONDITIONS = ("tt", "ss", "ff", "ss_cold_lo", "ss_cold_hi", "ff_hot_lo", "ff_hot_hi")

# Stand-in bias: I_D into each series-pair diode of 16 fins a device
UNIT_CURRENT = 48e-6 / 512
CODE_BASE = 384
CODE_TOP = 255
GAIN = 0.6
BANDS = 5
REF_START = 0.3e-9
EDGES = 4
TAPS = [f"tap{k}{side}" for k in range(9) for side in "pn"]

# Range aims of the band plan
LOWEST_OUTPUT = 2.28e9
HIGHEST_OUTPUT = 4.2e9
LEAST_OVERLAP = 0.15
SPAN_LIMIT = 1.8
SWING = 0.9
QUIET_STEP = 2e-12

# Hold the stand-in bias nodes in the sweeps
# The stand-in diodes carry only I_D, so the kick of the starting line decays over several ns and
# the delay of the first ten edges drifts by up to 8%. The steady delay is the same with these
# capacitors, which keep the first edges within a few ps of it. The first-edge runs leave them out.
STIFF = "cstiffn vbn 0 20p\ncstiffp vbp vddr 20p"
QUIET_TIME = 6e-9
QUIET_EDGES = 14

DECK = """* KIELO line point with the stand-in bias
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddr vddr 0 {{vdd}}

* bias the starve pairs through series-pair diodes, as kielo_bias does
ibn vddr vbn {{{current:.6e}*(vdd/0.7)/rspread}}
ndn1 vbn vbn xdn 0 nmos_lvt l=20n nfin=16
ndn2 xdn vbn 0 0 nmos_lvt l=20n nfin=16
ibp vbp 0 {{{current:.6e}*(vdd/0.7)/rspread}}
ndp1 vbp vbp xdp vddr pmos_lvt l=20n nfin=16
ndp2 xdp vbp vddr vddr pmos_lvt l=20n nfin=16
{bands}

* drive REF through a pad resistance, the gate open
vref refsrc 0 pulse(0 {{vdd}} {start:.6g} 20p 20p {high:.6g} {period:.6g})
rref refsrc ref 100
ven line_en 0 {{vdd}}
xref ref line_en tap0p tap0n refo refob vbn vbp vddr 0 kielo_refbuf
cro refo 0 {{4f*cspread}}
crob refob 0 {{2f*cspread}}
xline {taps} vbn vbp band1 band2 band3 band4 vddl 0 kielo_line

* load every tap with a tap buffer's first stage and the stage it drives
{loads}
{extra}
.options method=trap
.tran 1p {stop:.6g} 0 {ceiling:.6g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {vectors}
.endc
.end
"""


def progress(text):
    print(f"[line] {text}", flush=True)


def current(code, vc=0.0):
    """I_D of the stand-in bias at tt, 0.7 V, for a DAC code and VC - VMID."""
    return UNIT_CURRENT * (CODE_BASE + code) * (1 + GAIN * vc)


def tap_loads():
    lines = []
    for tap in TAPS:
        lines += [f"nb{tap}n bx{tap} {tap} 0 0 nmos_rvt l=20n nfin=72",
                  f"nb{tap}p bx{tap} {tap} vdd vdd pmos_rvt l=20n nfin=72",
                  f"no{tap}n bo{tap} bx{tap} 0 0 nmos_rvt l=20n nfin=12",
                  f"no{tap}p bo{tap} bx{tap} vdd vdd pmos_rvt l=20n nfin=12",
                  f"cbo{tap} bo{tap} 0 {{2f*cspread}}",
                  f"cbx{tap} bx{tap} 0 {{cwire*cspread}}"]
    return "\n".join(lines)


def deck(band, code, period, vc=0.0, edges=EDGES, longest=None, ceiling=2e-12, extra="", vectors=None):
    longest = longest or max(1.4 * period, 5.0e-9)
    stop = REF_START + (edges - 1) * period + longest + 0.3e-9
    bands = "\n".join(f"vband{k} band{k} 0 {'{vdd}' if band >= k else '0'}" for k in range(1, 5))
    vectors = vectors or " ".join(f"v({tap})" for tap in TAPS) + " i(vddl) i(vddr)"
    text = DECK.format(current=current(code, vc), bands=bands, start=REF_START, high=period / 2 - 20e-12,
                       period=period, taps=" ".join(TAPS), loads=tap_loads(), extra=extra, stop=stop,
                       ceiling=ceiling, vectors=vectors)
    return text, stop


def use_netlists(rundir, variant):
    """Lay out the blocks, with the variant folder's own copies where it has them."""
    def source(path):
        own = pathlib.Path(variant) / path.name if variant else None
        return (own if own and own.exists() else path).read_text() + "\n"

    (rundir / "cells.spice").write_text("".join(source(path) for path in leaf_cells()))
    (rundir / "levels.spice").write_text(source(ROOT / "spice" / "kielo_line.sp"))


def simulate(folder, condition, text, variant=None):
    corner, temp, vdd, rspread, cspread = CONDITIONS[condition]
    rundir = prepare(pathlib.Path(folder), corner, temp, vdd, {"rspread": rspread, "cspread": cspread})
    use_netlists(rundir, variant)
    (rundir / "line.sp").write_text(text)
    run(rundir / "line.sp", rundir)
    return measure.read_wrdata(rundir / "waves.txt", [f"v({tap})" for tap in TAPS] + ["i(vddl)", "i(vddr)"])


def path_edges(wave, vdd, start, first="n"):
    """Tap times of the edge that leaves after start along one path of the line.

    Path n is the combiner's (TAP0N falls, TAP1P rises, TAP2N falls, ...) and path p the other.
    """
    times = []
    for k in range(9):
        side = first if k % 2 == 0 else ("p" if first == "n" else "n")
        edge = "fall" if side == "n" else "rise"
        found = measure.crossings(wave["time"], wave[f"v(tap{k}{side})"], vdd / 2, edge)
        found = found[found > (times[-1] if times else start)]
        if not found.size:
            raise measure.MeasureError(f"tap {k}{side} has no {edge} after {start * 1e12:.0f} ps")
        times.append(found[0])
    return np.array(times)


def launches(wave, vdd):
    return measure.crossings(wave["time"], wave["v(tap0n)"], vdd / 2, "fall")


def line_delays(wave, vdd, period):
    """Delay of every REF edge through the line on the combiner's path, paired edge by edge."""
    launch = launches(wave, vdd)
    arrival = measure.crossings(wave["time"], wave["v(tap8n)"], vdd / 2, "fall")
    launch = launch[launch > REF_START]
    count = min(launch.size, arrival.size)
    if count < 2:
        raise measure.MeasureError(f"{launch.size} tap 0 and {arrival.size} tap 8 falls")
    delays = arrival[:count] - launch[:count]
    if np.any(delays <= 0):
        raise measure.MeasureError("a tap 8 fall comes before its tap 0 fall")
    return launch[:count], delays


def swing_margin(wave, vdd, after):
    """The least share of the supply that any tap reaches on either side after a time.

    Each stretch between two mid-rail crossings must reach within 1 - SWING of its rail.
    """
    time = wave["time"]
    worst = 1.0
    for tap in TAPS[2:]:
        voltage = wave[f"v({tap})"]
        crossing = np.sort(np.concatenate([measure.crossings(time, voltage, vdd / 2, edge) for edge in ("rise", "fall")]))
        crossing = crossing[crossing > after]
        for begin, end in zip(crossing[:-1], crossing[1:]):
            inside = (time > begin) & (time < end)
            if not inside.any():
                continue
            segment = voltage[inside]
            reach = segment.max() / vdd if segment.mean() > vdd / 2 else 1 - segment.min() / vdd
            worst = min(worst, reach)
    return worst


def supply_power(wave, vdd, begin, period):
    time = wave["time"]
    inside = (time >= begin) & (time <= begin + period)
    if inside.sum() < 10:
        raise measure.MeasureError("too few points for the power")
    line = -np.trapezoid(wave["i(vddl)"][inside], time[inside]) / period * vdd
    stage = -np.trapezoid(wave["i(vddr)"][inside], time[inside]) / period * vdd
    return line, stage


def point(folder, condition, band, code, period, vc=0.0, variant=None, edges=EDGES, extra="", quiet=None):
    """Run one band, code and period; return the delays, the first-edge offset, the swing and power.

    The run starts from the DC operating point. Where that fails, the point is run again from a
    quiet transient of QUIET_STEP steps and marked as such, so the failure stays on record.
    """
    corner, temp, vdd, _, _ = CONDITIONS[condition]
    text, stop = deck(band, code, period, vc, edges, extra=extra)
    if quiet:
        text = text.replace("\nrun\n", f"\noptran 0 0 0 {QUIET_STEP:.6g} {QUIET_TIME:.6g} 0\nrun\n", 1)
    try:
        wave = simulate(folder, condition, text, variant)
    except SimulationError as error:
        if quiet is not None or "op failed" not in str(error).lower():
            raise
        progress(f"{condition} band {band} code {code}: no operating point, running from a quiet start")
        # Drop the stiff bias capacitors, which the quiet start cannot charge, and run more edges instead
        result = point(folder + "_quiet", condition, band, code, period, vc, variant, max(edges, QUIET_EDGES),
                       extra.replace(STIFF, ""), quiet=True)
        result["quiet"] = True
        return result
    launch, delays = line_delays(wave, vdd, period)
    steady = delays[-1]
    result = dict(condition=condition, band=band, code=code, period=period, vc=vc,
                  delays=[float(value) for value in delays], delay=float(steady),
                  first_offset=float(delays[0] - steady), settled=float(delays[-1] - delays[-2]))
    result["swing"] = swing_margin(wave, vdd, launch[0])
    begin = launch[-2]
    if begin + period < wave["time"][-1]:
        line, stage = supply_power(wave, vdd, begin, period)
        result.update(line_power=float(line), stage_power=float(stage))
    tn = path_edges(wave, vdd, launch[-1] - 50e-12, "n")
    tp = path_edges(wave, vdd, launch[-1] - 50e-12, "p")
    result["pn_skew8"] = float((tp[8] - tn[8]) - (tp[0] - tn[0]))
    skews = [(tp[k] - tn[k]) * (1 if k % 2 == 0 else -1) for k in range(9)]
    result["pn_skews"] = [float(value - skews[0]) for value in skews]
    result["taps"] = [float(value - tn[0]) for value in tn]
    return result


def run_points(jobs, workers, extra=STIFF):
    """Run (folder, condition, band, code, period, vc, variant) jobs two at a time."""
    results = []
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(point, *job, EDGES, extra): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results.append(future.result())
            except (SimulationError, measure.MeasureError) as error:
                results.append(dict(condition=job[1], band=job[2], code=job[3], period=job[4], vc=job[5],
                                    error=str(error)))
                progress(f"{job[1]} band {job[2]} code {job[3]}: FAILED {error}")
    return results


def ends(args):
    """Delay of every band end at each condition, run at its own delay as a locked line would be."""
    conditions = args.conditions.split(",")
    bands = [int(value) for value in args.bands.split(",")]
    guess = {}
    jobs = [(f"{args.dir}/guess_{c}_b{b}_c{k}", c, b, k, 1.0e-9 * (1.3 ** b) * (1.3 if k == 0 else 0.85), 0.0, args.variant)
            for c in conditions for b in bands for k in (0, CODE_TOP)]
    progress(f"first pass, {len(jobs)} runs")
    for result in run_points(jobs, args.jobs):
        if "error" not in result:
            guess[(result["condition"], result["band"], result["code"])] = result["delay"]
    jobs = [(f"{args.dir}/end_{c}_b{b}_c{k}", c, b, k, guess[(c, b, k)], 0.0, args.variant)
            for c in conditions for b in bands for k in (0, CODE_TOP) if (c, b, k) in guess]
    progress(f"second pass at each end's own delay, {len(jobs)} runs")
    table = {}
    failed = 0
    for result in run_points(jobs, args.jobs):
        key = (result["condition"], result["band"], result["code"])
        if "error" in result:
            failed += 1
            continue
        table[key] = result
    for condition in conditions:
        for band in bands:
            if (condition, band, 0) not in table or (condition, band, CODE_TOP) not in table:
                failed += 1
    report_plan(table, conditions, bands)
    pathlib.Path(args.dir).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(args.dir) / "ends.json").write_text(json.dumps({f"{c} {b} {k}": value for (c, b, k), value in table.items()}, indent=1))
    return failed


def report_plan(table, conditions, bands):
    print("condition band  code0_ps  code255_ps  span   out_GHz       overlap_pct  swing  first_ps")
    worst = dict(low=0.0, high=1e12, overlap=1.0, span=0.0)
    for condition in conditions:
        for band in bands:
            slow = table.get((condition, band, 0))
            fast = table.get((condition, band, CODE_TOP))
            if not slow or not fast:
                print(f"{condition:14s} {band}  no edge")
                continue
            span = slow["delay"] / fast["delay"]
            text = (f"{condition:14s} {band}  {slow['delay'] * 1e12:8.1f}  {fast['delay'] * 1e12:9.1f}  {span:5.3f}  "
                    f"{4 / slow['delay'] / 1e9:5.2f}-{4 / fast['delay'] / 1e9:5.2f}")
            previous = table.get((condition, band - 1, 0))
            if previous:
                overlap = previous["delay"] / fast["delay"] - 1
                text += f"  {100 * overlap:8.1f}"
                worst["overlap"] = min(worst["overlap"], overlap)
            else:
                text += "          "
            text += (f"  {min(slow['swing'], fast['swing']):5.3f}{'q' if slow.get('quiet') or fast.get('quiet') else ' '} "
                     f"{slow['first_offset'] * 1e12:+.2f} {fast['first_offset'] * 1e12:+.2f}")
            worst["span"] = max(worst["span"], span)
            print(text, flush=True)
        low = table.get((condition, max(bands), 0))
        high = table.get((condition, min(bands), CODE_TOP))
        if low and high:
            print(f"{condition}: lowest output {4 / low['delay'] / 1e9:.3f} GHz, highest {4 / high['delay'] / 1e9:.3f} GHz")
            worst["low"] = max(worst["low"], 4 / low["delay"])
            worst["high"] = min(worst["high"], 4 / high["delay"])
    print(f"lowest_output_ghz = {worst['low'] / 1e9:.4g}")
    print(f"highest_output_ghz = {worst['high'] / 1e9:.4g}")
    print(f"least_overlap_pct = {100 * worst['overlap']:.4g}")
    print(f"widest_span = {worst['span']:.4g}")


def code_for(delays, target):
    """DAC code that puts the line on target, from the delays at both ends taken as a power law of I_D."""
    slow, fast = delays
    exponent = math.log(slow / fast) / math.log((CODE_BASE + CODE_TOP) / CODE_BASE)
    current_ratio = (slow / target) ** (1 / exponent)
    return CODE_BASE * current_ratio - CODE_BASE


def swing(args):
    """Full swing at every tap, in every band at both DAC ends, at 600 MHz and 1 GHz."""
    conditions = args.conditions.split(",")
    bands = [int(value) for value in args.bands.split(",")]
    jobs = [(f"{args.dir}/swing_{c}_b{b}_c{k}_{f / 1e6:.0f}", c, b, k, 1 / f, 0.0, args.variant)
            for c in conditions for b in bands for k in (0, CODE_TOP) for f in (600e6, 1e9)]
    failed = 0
    least = 1.0
    for result in sorted(run_points(jobs, args.jobs), key=lambda r: (r["condition"], r["band"], r["code"], r["period"])):
        label = f"{result['condition']} band {result['band']} code {result['code']} {1e-6 / result['period']:.0f} MHz"
        if "error" in result:
            failed += 1
            print(f"{label}: no edge ({result['error']})", flush=True)
            continue
        good = result["swing"] >= SWING
        failed += not good
        least = min(least, result["swing"])
        print(f"{label}: line {result['delay'] * 1e12:.1f} ps, swing {result['swing']:.3f}{'' if good else ' SHORT'}", flush=True)
    print(f"least_swing = {least:.4g}")
    return failed


def gains(args):
    """K_line at each band's middle code at 600 MHz and 1 GHz, and the line power at tt, 1 GHz."""
    condition = args.conditions.split(",")[0]
    bands = [int(value) for value in args.bands.split(",")]
    step = 0.02
    jobs = []
    for band in bands:
        for frequency in (600e6, 1e9):
            for vc in (-step, step):
                jobs.append((f"{args.dir}/gain_{condition}_b{band}_{frequency / 1e6:.0f}_{vc * 1e3:+.0f}", condition, band,
                             128, 1 / frequency, vc, args.variant))
    found = {(r["band"], round(1e-6 / r["period"]), round(r["vc"] * 1e3)): r for r in run_points(jobs, args.jobs)}
    failed = 0
    for band in bands:
        for frequency in (600, 1000):
            low, high = found.get((band, frequency, -20)), found.get((band, frequency, 20))
            if not low or not high or "error" in low or "error" in high:
                failed += 1
                print(f"{condition} band {band} {frequency} MHz: no gain")
                continue
            gain = (low["delay"] - high["delay"]) / (2 * step) * 1e9
            print(f"{condition} band {band} code 128 {frequency} MHz: line {0.5 * (low['delay'] + high['delay']) * 1e12:.1f} ps, "
                  f"K_line {gain:.3f} ps/mV", flush=True)
    return failed


def power(args):
    """Line and tap 0 stage power at tt and 1 GHz, at the code that puts the line on the period."""
    band = int(args.bands.split(",")[0])
    period = 1e-9
    ends_found = run_points([(f"{args.dir}/power_end_{k}", "tt", band, k, period, 0.0, args.variant) for k in (0, CODE_TOP)], args.jobs)
    delays = {r["code"]: r["delay"] for r in ends_found if "error" not in r}
    if len(delays) < 2:
        return 1
    code = min(max(code_for((delays[0], delays[CODE_TOP]), period), 0), CODE_TOP)
    result = point(f"{args.dir}/power_lock", "tt", band, round(code), period, 0.0, args.variant, edges=6, extra=STIFF)
    print(f"tt band {band} code {round(code)} 1 GHz: line {result['delay'] * 1e12:.1f} ps", flush=True)
    print(f"line_power_mw = {result['line_power'] * 1e3:.4g}")
    print(f"tap0_stage_power_mw = {result['stage_power'] * 1e3:.4g}")
    return 0


def end_gain(bench, setting, band, code, period):
    """K_line about VMID at one band end, the line running at that end's delay.

    Each VC step gets five edges to settle, because the low step at band 0 and code 0 still moved
    by 0.7 ps after three at tt.
    """
    step = bench.VC_STEP
    segments = [bench.Segment(band, code, -step, period, settle=5, delay=period),
                bench.Segment(band, code, +step, period, settle=5, delay=period)]
    (low, high), _ = bench.tuning_run(setting, f"kline_b{band}_c{code}", segments)
    late = bench.steady(f"band {band} code {code} VC low", low, relative=bench.END_TOLERANCE)
    early = bench.steady(f"band {band} code {code} VC high", high, relative=bench.END_TOLERANCE)
    return (late - early) / (2 * step)


def end_klines(args):
    """K_line at both DAC ends of every band, on the range bench's deck with the real bias and loads."""
    from benches import kielo_bench as bench
    corner = args.conditions.split(",")[0]
    if corner not in ("tt", "ss", "ff"):
        raise SystemExit("kline runs at a corner: tt, ss or ff")
    setting = bench.Setting(argparse.Namespace(bench="range", corner=corner, fref=6e8, wake_error=0, temp=None,
                                               vdd=None, dir=args.dir), env={})

    # Time the band ends, then step VC about VMID at each
    table = bench.band_ends(setting, bench.probe(setting, 1 / 6e8))
    failed = 0
    print("band  code  line_ps  kline_ps_per_mv", flush=True)
    for band in range(BANDS):
        for code in (0, CODE_TOP):
            if not table[band, code]:
                failed += 1
                print(f"{band:4d}  {code:4d}  no edge", flush=True)
                continue
            kline = end_gain(bench, setting, band, code, table[band, code])
            print(f"{band:4d}  {code:4d}  {table[band, code] * 1e12:7.1f}  {kline * 1e9:.3f}", flush=True)
    print(f"cpu_s = {setting.cpu:.0f}")
    return failed


# Band plan fit from range bench runs
PLAN_LOADS = ("CLP", "CB1P", "CB2P", "CB3P", "CB4P")
LEAST_LOAD = 10.0
FIT_MARGIN = 0.02


def plan_loads(text):
    """Fixed load and band capacitors of a cell netlist, in fF."""
    values = []
    for name in PLAN_LOADS:
        found = re.findall(rf"(?im)^{name}\s+\S+\s+\S+\s+{{([0-9.]+)f\*cspread}}", text)
        if len(found) != 1:
            raise SystemExit(f"{name}: {len(found)} lines in the cell netlist, need exactly one")
        values.append(float(found[0]))
    return np.array(values)


def range_ends(path):
    """Band end delays in ps of one range bench output, as {(band, code): delay}, or a reason it has none."""
    figures = dict(re.findall(r"(?m)^(band\d_fout_(?:low|high)_ghz) = (\S+)$", pathlib.Path(path).read_text()))
    table = {}
    for band in range(BANDS):
        for code, side in ((0, "low"), (CODE_TOP, "high")):
            value = figures.get(f"band{band}_fout_{side}_ghz")
            if value is None:
                return f"no band {band} {side} end"
            table[band, code] = 4e3 / float(value)
    return table


def switched(loads):
    """Ideal capacitance on an output in each band, fixed load included, in fF."""
    return np.cumsum(loads)


def fit_condition(runs):
    """Least-squares delay = a + s C + t band at each DAC end, in ps, C the ideal capacitance in fF.

    runs pairs each run's band-end table with the loads it was made with. The band term carries
    the device capacitance of every transmission gate that is switched in.
    """
    rows = np.vstack([np.column_stack([np.ones(BANDS), switched(loads), np.arange(BANDS)]) for _, loads in runs])
    fits, worst = {}, 0.0
    for code in (0, CODE_TOP):
        delays = np.array([table[band, code] for table, _ in runs for band in range(BANDS)])
        coefficients = np.linalg.lstsq(rows, delays, rcond=None)[0]
        worst = max(worst, float(np.max(np.abs(rows @ coefficients / delays - 1))))
        fits[code] = coefficients
    return fits, worst


def predict(fits, loads):
    """Delays of every band end for a plan, from one condition's fits."""
    rows = np.column_stack([np.ones(BANDS), switched(loads), np.arange(BANDS)])
    return {(band, code): float(rows[band] @ fits[code]) for code in fits for band in range(BANDS)}


def plan_figures(delays):
    lowest = 4e3 / delays[BANDS - 1, 0]
    highest = 4e3 / delays[0, CODE_TOP]
    overlaps = [delays[band, 0] / delays[band + 1, CODE_TOP] - 1 for band in range(BANDS - 1)]
    spans = [delays[band, 0] / delays[band, CODE_TOP] for band in range(BANDS)]
    return lowest, highest, overlaps, spans


def feasible_plan(fits, overlap, margin):
    """A plan with every overlap at least overlap and both range ends met, or None (a linear program)."""
    from scipy.optimize import linprog

    # Sum the loads that each band switches in
    below = np.tril(np.ones((BANDS, BANDS)))
    rows, bounds = [], []
    for fit in fits.values():
        slow, fast = fit[0], fit[CODE_TOP]

        # Keep band 4 slow enough and band 0 fast enough
        rows.append(-slow[1] * below[BANDS - 1])
        bounds.append(slow[0] + slow[2] * (BANDS - 1) - 4e12 / LOWEST_OUTPUT * (1 + margin))
        rows.append(fast[1] * below[0])
        bounds.append(4e12 / HIGHEST_OUTPUT / (1 + margin) - fast[0])

        # Overlap each band with the next
        for band in range(BANDS - 1):
            rows.append((1 + overlap) * fast[1] * below[band + 1] - slow[1] * below[band])
            bounds.append(slow[0] + slow[2] * band - (1 + overlap) * (fast[0] + fast[2] * (band + 1)))
    result = linprog(np.ones(BANDS), A_ub=np.array(rows), b_ub=np.array(bounds),
                     bounds=[(LEAST_LOAD, None)] * BANDS, method="highs")
    return result.x if result.status == 0 else None


def best_plan(fits, margin):
    """The plan with the largest least overlap, by bisection on the overlap."""
    low, high = 0.0, 0.5
    plan = feasible_plan(fits, low, margin)
    if plan is None:
        return None, None
    while high - low > 1e-4:
        middle = 0.5 * (low + high)
        found = feasible_plan(fits, middle, margin)
        if found is None:
            high = middle
        else:
            low, plan = middle, found
    return plan, low


def run_loads(folder, name, default):
    """Loads of one range run, from the cell netlists of its decks, or default where it kept none.

    Every deck of the run must carry the same loads, so a run made across a netlist change fails.
    """
    found = {tuple(plan_loads(deck.read_text())) for deck in (folder / name).glob("*/cells.spice")}
    if len(found) > 1:
        raise SystemExit(f"{folder / name}: its decks carry {len(found)} different plans")
    if found:
        return np.array(found.pop())
    if default is None:
        raise SystemExit(f"{folder / name}: no deck with a cell netlist, give the plan with --plan")
    return default


def fit(args):
    """Fit every condition's band ends against capacitance and print the plan of largest least overlap.

    Each folder of --dir holds range bench outputs as NAME.out beside the run folder NAME, and runs
    of the same NAME in several folders are fitted together.
    """
    default = np.array([float(value) for value in args.plan.split(",")]) if args.plan else None
    runs, failed = {}, 0
    for folder in [pathlib.Path(value) for value in args.dir.split(",")]:
        for path in sorted(folder.glob("*.out")):
            table = range_ends(path)
            if isinstance(table, str):
                progress(f"{folder.name}/{path.stem}: {table}, left out of the fit")
                failed += 1
                continue
            loads = run_loads(folder, path.stem, default)
            progress(f"{folder.name}/{path.stem}: loads " + ", ".join(f"{value:g}" for value in loads) + " fF")
            runs.setdefault(path.stem, []).append((table, loads))
    fits = {}
    for name, found in runs.items():
        fits[name], worst = fit_condition(found)
        progress(f"{name}: {len(found)} runs fitted, worst residual {100 * worst:.2f} %")
    if not fits:
        progress("no range run to fit")
        return 1

    plan, overlap = best_plan(fits, args.margin)
    if plan is None:
        progress("no plan meets both range ends")
        return failed + 1
    plan = np.round(plan)
    print("fixed_load_ff = %g" % plan[0])
    for band in range(1, BANDS):
        print(f"band{band}_capacitor_ff = {plan[band]:g}")
    print(f"least_overlap_fit_pct = {100 * overlap:.4g}")
    print("condition       lowest_GHz  highest_GHz  overlaps_pct                 spans")
    for name, condition in fits.items():
        lowest, highest, overlaps, spans = plan_figures(predict(condition, plan))
        print(f"{name:15s} {lowest:10.3f}  {highest:11.3f}  " + ", ".join(f"{100 * value:5.1f}" for value in overlaps)
              + "   " + ", ".join(f"{value:.3f}" for value in spans), flush=True)
    return failed


def main():
    parser = argparse.ArgumentParser(description="delay line band ends, swing, gain and power with the stand-in bias")
    parser.add_argument("mode", choices=("ends", "swing", "gain", "power", "kline", "fit"))
    parser.add_argument("--conditions", default=",".join(PLAN_CONDITIONS))
    parser.add_argument("--bands", default="0,1,2,3,4")
    parser.add_argument("--dir", default=str(ROOT / "build" / "line_sweep"))
    parser.add_argument("--variant", help="folder of kielo_*.sp files to use in place of the project's")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plan", help="fixed load and band capacitors in fF (CL,CB1,..,CB4) of runs that kept no deck")
    parser.add_argument("--margin", type=float, default=FIT_MARGIN, help="share kept beyond each range end in the fit")
    args = parser.parse_args()
    failed = {"ends": ends, "swing": swing, "gain": gains, "power": power, "kline": end_klines, "fit": fit}[args.mode](args)
    if failed:
        print(f"{failed} points failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
