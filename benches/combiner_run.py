#!/usr/bin/env python3
# Combiner and buffer duty run
import argparse
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, measures, prepare, run  # noqa: E402

DECK = ROOT / "benches" / "tb_combiner.sp"
START = 200e-12
PERIODS = (1e-9, 1.667e-9)
RAMP = 350e-12


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycles(time, wave, level, period):
    """High time and duty of the four output cycles of the last reference period."""
    first = START + 3 * period
    rises = crossings(time, wave, level, True)
    falls = crossings(time, wave, level, False)
    rises = rises[rises >= first][:5]
    if len(rises) < 5:
        raise SimulationError(f"only {len(rises)} rising edges in the last period")
    result = []
    for j in range(4):
        fall = falls[falls > rises[j]][0]
        high = fall - rises[j]
        result.append((high, high / (rises[j + 1] - rises[j])))
    delay = rises[0] - first
    return result, delay


def slope(time, wave, level, rising, first):
    """Slope in V/s where the wave first crosses level after first."""
    times = crossings(time, wave, level, rising)
    times = times[times >= first]
    if not times.size:
        raise SimulationError("no buffer edge in the last period")
    index = np.searchsorted(time, times[0])
    return times[0], abs(wave[index] - wave[index - 1]) / (time[index] - time[index - 1])


def edges(data, vdd, period):
    """Delay and mid-rail slope of the buffers on taps 0N, 1P, 4N and 8N in the last period."""
    first = START + 3 * period - 0.3 * period
    result = {}
    for name, column, rising in (("0N", 3, False), ("1P", 5, True), ("8N", 7, False), ("4N", 9, False)):
        tap, _ = slope(data[:, 0], data[:, column], vdd / 2, rising, first)
        out, rate = slope(data[:, 0], data[:, column + 1], vdd / 2, rising, tap)
        result[name] = (out - tap, rate)
    return result


def simulate(corner, period, wirex=1.0, ramp=RAMP):
    label = f"{corner}_{period * 1e12:.0f}ps" + ("" if wirex == 1.0 else f"_wirex{wirex:g}")
    label += "" if ramp == RAMP else f"_ramp{ramp * 1e12:.0f}ps"
    rundir = ROOT / "build" / "combiner" / label
    prepare(rundir, corner, params={"wirex": wirex})
    deck = DECK.read_text().replace(".param tper=1n tramp=350p", f".param tper={period:.4e} tramp={ramp:.4e}")
    (rundir / DECK.name).write_text(deck)
    print(f"running {label}", flush=True)
    log = run(rundir / DECK.name, rundir)
    values = measures(log)
    data = np.loadtxt(rundir / "edges.txt", skiprows=1)
    vdd = CORNERS[corner]["vdd"]
    output, delay = cycles(data[:, 0], data[:, 1], vdd / 2, period)
    internal, _ = cycles(data[:, 0], data[:, 2], vdd / 2, period)
    buffers = edges(data, vdd, period)
    last = data[:, 0] >= START + 3 * period
    kick = {"P": np.max(np.abs(data[last, 11] - data[last, 12])),
            "N": np.max(np.abs(data[last, 9] - data[last, 13]))}
    power = {"combiner": -values["icomb"] * vdd, "buffer": -values["ibuf"] * vdd}
    charge = {rail: [abs(values[f"q{rail}{k}"]) for k in range(9)] for rail in "pn"}
    return dict(label=label, corner=corner, period=period, wirex=wirex, output=output,
                internal=internal, delay=delay, buffers=buffers, kick=kick, power=power, park=values["ypark"], charge=charge)


def report(result):
    worst = max(abs(duty - 0.5) for _, duty in result["output"])
    highs = " ".join(f"{high * 1e12:6.2f}" for high, _ in result["output"])
    duties = " ".join(f"{duty * 100:6.2f}" for _, duty in result["output"])
    inner = " ".join(f"{duty * 100:6.2f}" for _, duty in result["internal"])
    print(f"{result['label']:>22}  high ps {highs}  duty % {duties}  "
          f"worst {worst * 100:5.2f} %  CKI duty % {inner}  tap0 to Y {result['delay'] * 1e12:5.1f} ps  "
          f"park {result['park'] * 1e3:5.2f} mV  power uW combiner "
          f"{result['power']['combiner'] * 1e6:6.1f} buffer {result['power']['buffer'] * 1e6:6.1f}",
          flush=True)
    print(f"{'':>22}  buffers " + "  ".join(
        f"{name} delay {delay * 1e12:5.1f} ps slope {rate * 1e-9:5.1f} mV/ps"
        for name, (delay, rate) in result["buffers"].items())
          + f"  kick on tap 4 P {result['kick']['P'] * 1e3:.1f} mV N {result['kick']['N'] * 1e3:.1f} mV", flush=True)
    return worst


def report_load(result):
    """Charge each rail of taps 1 to 8 draws at its rising-tap edge, and the spread."""
    spreads = []
    for rail, charge in result["charge"].items():
        taps = np.array(charge[1:])
        spread = (taps.max() - taps.min()) / taps.mean()
        spreads.append(spread)
        print(f"{result['label']:>22}  rail {rail.upper()} charge fC tap 0 {charge[0] * 1e15:.4f} "
              f"taps 1 to 8 {taps.min() * 1e15:.4f} to {taps.max() * 1e15:.4f}, spread {spread * 100:.3f} %",
              flush=True)
    return max(spreads)


def main():
    parser = argparse.ArgumentParser(description="combiner and buffer duty at the corners")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--ramp", type=float, default=RAMP, help="tap ramp, 0 to 100 %%, in seconds")
    parser.add_argument("--no-wire", action="store_true", help="skip the wirex=2 runs")
    args = parser.parse_args()
    cases = [(corner, period, 1.0, args.ramp) for corner in (args.corner or ["tt", "ss", "ff"])
             for period in PERIODS]
    if not args.no_wire:
        cases += [("tt", period, 2.0, args.ramp) for period in PERIODS]

    # run two decks at a time
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(simulate, *case) for case in cases]
        try:
            results = [job.result() for job in jobs]
        except SimulationError as error:
            print(error, file=sys.stderr)
            return 1

    # print the table and the wire sensitivity
    print("\nY cycles 0 to 3 of the last reference period")
    worst = {result["label"]: report(result) for result in results}
    for period in PERIODS:
        base = next((r for r in results if r["corner"] == "tt" and r["period"] == period
                     and r["wirex"] == 1.0), None)
        heavy = next((r for r in results if r["period"] == period and r["wirex"] == 2.0), None)
        if base and heavy:
            shift = [(h2 - h1) * 1e12 for (h1, _), (h2, _) in zip(base["output"], heavy["output"])]
            print(f"wirex 2 at tt, {period * 1e12:.0f} ps: high time change ps "
                  + " ".join(f"{value:+.2f}" for value in shift)
                  + f", delay change {(heavy['delay'] - base['delay']) * 1e12:+.2f} ps")
    print("\nTap rail charge at the rising-tap edge")
    load = max(report_load(result) for result in results)
    print(f"worst_duty_error_pct = {max(worst.values()) * 100:.3f}")
    print(f"tap_load_spread_pct = {load * 100:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
