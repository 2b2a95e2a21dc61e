#!/usr/bin/env python3
# Line response to a VC step
import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import kielo_bench as bench  # noqa: E402
from model import measure  # noqa: E402

# Band and code that put the line at the reference period with VC at VMID
POINTS = {("tt", 1e9): (1, 36), ("tt", 6e8): (4, 71),
          ("ss", 1e9): (2, 66), ("ss", 6e8): (4, 20),
          ("ff", 1e9): (1, 28), ("ff", 6e8): (4, 16)}

LEVELS = (0.0, 0.01, 0.0, 0.03, 0.0)
WARMUP = 6
EDGES = 8
FINAL = 2
RAMP = 20e-12
START_MODES = ("op", "op-fine", "ramp", "ramp-fine")
REUSE = False
SMOOTH = 60e-12

LAUNCH = "v(buf0n)"
ARRIVAL = "v(buf8n)"
PROBES = {"vc": "v(vcx)", "xvc": "v(xbias.xvc)", "xmid": "v(xbias.xmid)", "ng": "v(xbias.ng)",
          "sum": "v(xbias.sum)", "vbn": "v(vbn)", "vbp": "v(vbp)", "in": "i(vrepn)", "ip": "i(vrepp)"}

# Replicas of the VBN and VBP diodes for the cell current, and ideal bias for the line where asked
REPLICAS = """vrepn repn 0 {vdd/2}
nrepn1 repn vbn repnm 0 nmos_lvt l=20n nfin=16
nrepn2 repnm vbn 0 0 nmos_lvt l=20n nfin=16
vrepp repp 0 {vdd/2}
nrepp1 repp vbp reppm vdd pmos_lvt l=20n nfin=16
nrepp2 reppm vbp vdd vdd pmos_lvt l=20n nfin=16
"""


def progress(text):
    print(f"[step] {text}", file=sys.stderr, flush=True)


def replace_bias(folder, path):
    """Put the kielo_bias of another netlist into a run folder's cells."""
    cells = folder / "cells.spice"
    pattern = r"(?ims)^\.subckt\s+kielo_bias\b.*?^\.ends[^\n]*"
    other = re.search(pattern, pathlib.Path(path).read_text())
    if not other:
        raise bench.BenchError(f"{path}: no kielo_bias")
    text, count = re.subn(pattern, lambda _: other.group(0), cells.read_text())
    if count != 1:
        raise bench.BenchError(f"{cells}: {count} kielo_bias cells")
    cells.write_text(text)


def use_bias(path):
    """Make every run folder of kielo_bench take its kielo_bias from another netlist."""
    original = bench.prepare

    def prepare(*args, **kwargs):
        folder = original(*args, **kwargs)
        replace_bias(folder, path)
        return folder

    bench.prepare = prepare


def deck(band, code, period, offset, stop, mode, ideal=None):
    """Tuning deck at fixed band and code, VC offset from VMID by a PWL, with bias probes."""
    start, ramp, ceiling = mode
    text = bench.TUNING_DECK.format(
        supply="vdd vdd 0 pwl(0 0 200p {vdd})" if ramp else "vdd vdd 0 {vdd}",
        reference=bench.reference_source(period, start), enable="{vdd}",
        codes=bench.code_sources(band, code), offset=offset, spine=bench.SPINE_CAP, stop=stop, ceiling=ceiling,
        mode="uic" if ramp else "", method=bench.METHOD)
    names = " ".join(PROBES.values())
    old = f"wrdata tuning.txt {LAUNCH} {ARRIVAL}"
    if old not in text:
        raise bench.BenchError("TUNING_DECK has no wrdata line to extend")
    text = text.replace(old, f"{old} v(ref) {names}")
    extra = REPLICAS
    if ideal:
        # Hold the line's bias at the levels the real bias settles to, stepping with VC
        line = "+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp band1"
        if line not in text:
            raise bench.BenchError("TUNING_DECK line instance not found")
        text = text.replace(line, "+ tap6p tap6n tap7p tap7n tap8p tap8n vbnl vbpl band1")
        extra += f"vbnl vbnl 0 {ideal['vbn']}\nvbpl vbpl 0 {ideal['vbp']}\n"
    return text.replace(".options method=", extra + "\n.options method=", 1)


def simulate(setting, name, text, reuse=False):
    folder = setting.folder / name
    path = folder / f"{name}.sp"
    done = reuse and path.exists() and path.read_text() == text and (folder / "tuning.txt").exists()
    if done:
        progress(f"{name}: reusing the earlier run")
    else:
        folder = bench.prepare(folder, setting.corner, setting.temp, setting.vdd)
        path.write_text(text)
        bench.run(path, folder)
    return measure.read_wrdata(folder / "tuning.txt", [LAUNCH, ARRIVAL, *PROBES.values()])


def edges(wave, vdd, count, period, start):
    launch = measure.crossings(wave["time"], wave[LAUNCH], vdd / 2, "fall")
    launch = launch[launch > start]
    arrival = measure.crossings(wave["time"], wave[ARRIVAL], vdd / 2, "fall")
    arrival = arrival[arrival > launch[0]] if launch.size else arrival
    if launch.size < count or arrival.size < count:
        raise bench.BenchError(f"{launch.size} tap 0 and {arrival.size} tap 8 falls, need {count}")
    launch, arrival = launch[:count], arrival[:count]
    delay = arrival - launch
    if np.any(delay <= 0) or np.any(delay >= bench.LONGEST * period):
        raise bench.BenchError("tap 8 falls do not pair with tap 0 falls")
    return launch, arrival


def shares(change, start):
    """Final delay change of a step at edge start, and the share of it seen by edges start - 1 onwards."""
    if start < 2 or start + EDGES > len(change):
        raise bench.BenchError(f"step at edge {start} needs edges {start - 2} to {start + EDGES - 1}")
    before = change[start - 2:start - 1].mean()
    final = change[start + EDGES - FINAL:start + EDGES].mean() - before
    if not np.isfinite(final) or final == 0:
        raise bench.BenchError(f"step at edge {start} moves the delay by {final}")
    return float(final), [float((change[start + k] - before) / final) for k in range(-1, EDGES)]


def step_plan(levels):
    """Edge index of each step, and the edge count of the run."""
    starts = [WARMUP + index * EDGES for index in range(len(levels) - 1)]
    return starts, WARMUP + (len(levels) - 1) * EDGES + 1


def smooth(time, values, start, stop):
    grid = np.arange(start, stop, 1e-12)
    sampled = np.interp(grid, time, values)
    width = int(SMOOTH / 1e-12)
    kernel = np.ones(width) / width
    return grid, np.convolve(sampled, kernel, mode="same")


def node_lags(base, stepped, times, period, levels):
    """Time from each step to 50 % and 63 % of the final change of every probe."""
    lags = {}
    for name, probe in PROBES.items():
        rows = []
        for index, start in enumerate(times):
            stop = times[index + 1] if index + 1 < len(times) else start + EDGES * period
            grid, low = smooth(base["time"], base[probe], start - period, stop)
            _, high = smooth(stepped["time"], stepped[probe], start - period, stop)
            change = high - low
            before = change[(grid > start - 0.8 * period) & (grid < start - 0.2 * period)].mean()
            final = change[(grid > stop - 1.8 * period) & (grid < stop - 0.2 * period)].mean() - before
            after = grid >= start
            share = (change[after] - before) / final if final else np.zeros(np.count_nonzero(after))
            marks = []
            for level in (0.5, 1 - np.exp(-1), 0.9):
                reached = np.flatnonzero(share >= level)
                marks.append(float(grid[after][reached[0]] - start) if reached.size else float("nan"))
            rows.append(dict(final=float(final), t50=marks[0], t63=marks[1], t90=marks[2]))
        lags[name] = rows
    return lags


def point_run(setting, band, code, period, ideal_run, levels, first="op"):
    """Per-edge response at one point, from an operating point or, where none converges, a supply ramp.

    Every run of the point uses the same start, so that the steps fall on the baseline's edges.
    A run that stops on its time step is made again, all of the point's runs with it, at a finer one.
    """
    modes = [(0.2e-9, False, bench.TUNING_CEILING), (0.2e-9, False, bench.FINE_CEILING),
             (bench.REF_START, True, bench.TUNING_CEILING), (bench.REF_START, True, bench.FINE_CEILING)]
    modes = modes[START_MODES.index(first):]
    for mode in modes:
        try:
            return point_mode(setting, band, code, period, ideal_run, levels, mode)
        except bench.SimulationError as error:
            message = str(error).lower()
            if "op failed" not in message and "timestep too small" not in message:
                raise
            if "op failed" in message and not mode[1]:
                modes = [item for item in modes if item[1]]
            progress(f"b{band} c{code}: {message.split(':')[0]} failed, next start mode")
    raise bench.SimulationError(f"b{band} c{code}: no run completed")


def point_mode(setting, band, code, period, ideal_run, levels, mode):
    starts, count = step_plan(levels)
    begin = mode[0]
    stop = begin + (count + 1) * period + bench.LONGEST * period
    tag = f"b{band}_c{code}_p{period * 1e12:.0f}"

    # Run the line without a step
    progress(f"{tag}: baseline")
    base = simulate(setting, f"{tag}_base", deck(band, code, period, "0", stop, mode), REUSE)
    launch0, arrival0 = edges(base, setting.vdd, count, period, begin)
    delay0 = arrival0 - launch0

    # Step VC as each planned tap 0 edge crosses mid-supply
    times = [float(launch0[index]) for index in starts]
    offset = bench.pwl(list(levels), [0.0] + [time - RAMP / 2 for time in times], volts=True)
    progress(f"{tag}: steps at edges {starts}")
    stepped = simulate(setting, f"{tag}_step", deck(band, code, period, offset, stop, mode), REUSE)
    launch1, arrival1 = edges(stepped, setting.vdd, count, period, begin)
    delay1 = arrival1 - launch1
    rises = begin + period * np.arange(count)

    result = dict(band=band, code=code, period=period, delay=float(delay0[WARMUP - 1]),
                  drift=float(delay0[-1] - delay0[WARMUP - 1]), steps=[])
    lag = (launch1 - rises) - (launch0 - rises)
    for index, edge in enumerate(starts):
        size = levels[index + 1] - levels[index]
        final, fractions = shares(delay1 - delay0, edge)
        result["steps"].append(dict(size=size, final=final, kline=-final / size, fractions=fractions,
                                    launch_shift=[float(lag[edge + k] - lag[edge - 1]) for k in range(0, 3)]))
    result["lags"] = node_lags(base, stepped, times, period, levels)
    result["levels"] = list(levels)

    # Run the line on ideal bias levels stepping at the same times
    if ideal_run:
        held, flat = {}, {}
        for probe in ("vbn", "vbp"):
            values = []
            for moment in times + [times[-1] + EDGES * period]:
                window = (stepped["time"] > moment - period) & (stepped["time"] < moment - 0.05 * period)
                values.append(float(np.trapezoid(stepped[f"v({probe})"][window], stepped["time"][window])
                                    / np.ptp(stepped["time"][window])))
            held[probe] = bench.pwl(values, [0.0] + [time - RAMP / 2 for time in times], volts=True)
            flat[probe] = f"{values[0]:.6g}"
        progress(f"{tag}: ideal bias")
        ideal_base = simulate(setting, f"{tag}_ideal_base", deck(band, code, period, "0", stop, mode, flat), REUSE)
        ideal = simulate(setting, f"{tag}_ideal", deck(band, code, period, "0", stop, mode, held), REUSE)
        launch2, arrival2 = edges(ideal, setting.vdd, count, period, begin)
        launch3, arrival3 = edges(ideal_base, setting.vdd, count, period, begin)
        change = (arrival2 - launch2) - (arrival3 - launch3)
        result["ideal"] = []
        for index, edge in enumerate(starts):
            final, fractions = shares(change, edge)
            result["ideal"].append(dict(size=levels[index + 1] - levels[index], final=final, fractions=fractions))
    return result


def report(setting, results):
    print(f"corner = {setting.corner}")
    for result in results:
        print(f"band {result['band']} code {result['code']}, period {result['period'] * 1e12:.1f} ps, "
              f"line {result['delay'] * 1e12:.1f} ps, baseline drift {result['drift'] * 1e12:+.2f} ps")
        print(f"{'step mV':>8} {'final ps':>9} {'ps/mV':>6}  in flight, then edges 0 to {EDGES - 1} (share of final)")
        for step in result["steps"]:
            shares = " ".join(f"{value:6.3f}" for value in step["fractions"])
            print(f"{step['size'] * 1e3:>+8.0f} {step['final'] * 1e12:>+9.2f} {step['kline'] * 1e9:>6.3f}  {shares}")
        shifts = [" ".join(f"{value * 1e12:+.2f}" for value in step["launch_shift"]) for step in result["steps"]]
        print("tap 0 launch shift of edges 0 to 2 (ps): " + ", ".join(shifts))
        for step in result.get("ideal", []):
            shares = " ".join(f"{value:6.3f}" for value in step["fractions"])
            print(f"{'ideal':>5}{step['size'] * 1e3:>+3.0f} {step['final'] * 1e12:>+9.2f} {'':>6}  {shares}")
        print(f"{'node':>5} {'final':>10} {'t50 ps':>7} {'t63 ps':>7} {'t90 ps':>7}  (30 mV steps, mean of both signs)")
        for name, rows in result["lags"].items():
            chosen = [row for row, size in zip(rows, np.diff(result["levels"])) if abs(size) > 0.02]
            unit = 1e6 if name in ("in", "ip") else 1e3
            print(f"{name:>5} {chosen[0]['final'] * unit:>+10.3f} "
                  + " ".join(f"{np.mean([row[key] for row in chosen]) * 1e12:>7.0f}" for key in ("t50", "t63", "t90")))
        first = [step["fractions"][1] for step in result["steps"]]
        bench.figure(f"first_edge_share_min_p{result['period'] * 1e12:.0f}", min(first))


def main():
    parser = argparse.ArgumentParser(description="line delay after a VC step, edge by edge")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--fref", default="1e9,6e8")
    parser.add_argument("--point", action="append", default=[], help="band,code for each reference in turn")
    parser.add_argument("--bias", help="netlist whose kielo_bias replaces the present one")
    parser.add_argument("--ideal", action="store_true", help="also run the line on ideal stepped bias levels")
    parser.add_argument("--levels", default=",".join(f"{level * 1e3:g}" for level in LEVELS),
                        help="VC offsets from VMID in mV, one step between each pair")
    parser.add_argument("--start", default="op", choices=START_MODES,
                        help="first way to start the runs: from an operating point or a supply ramp, finer step")
    parser.add_argument("--reuse", action="store_true", help="analyse earlier runs whose decks are unchanged")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir")
    args = parser.parse_args()
    references = [float(value) for value in args.fref.split(",")]
    levels = [float(value) * 1e-3 for value in args.levels.split(",")]
    args.bench, args.wake_error, args.fref = "blocks", 0.0, references[0]
    args.dir = args.dir or str(ROOT / "build" / "step" / args.corner)
    if args.bias:
        use_bias(args.bias)
    global REUSE
    REUSE = args.reuse
    setting = bench.Setting(args)
    setting.folder.mkdir(parents=True, exist_ok=True)
    progress(f"VC steps at {setting.corner}, {setting.vdd} V, {setting.temp} C, in {setting.folder}")
    points = []
    for index, fref in enumerate(references):
        if index < len(args.point):
            band, code = (int(value) for value in args.point[index].split(","))
        else:
            band, code = POINTS[setting.corner, fref]
        points.append((band, code, 1 / fref))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(point_run, setting, band, code, period, args.ideal, levels, args.start)
                       for band, code, period in points]
            results = [future.result() for future in futures]
    except (bench.BenchError, bench.SimulationError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        return 1
    (setting.folder / "step.json").write_text(json.dumps(results, indent=1))
    report(setting, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
