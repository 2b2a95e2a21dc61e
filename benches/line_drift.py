#!/usr/bin/env python3
# Line drift at fixed codes
import argparse
import concurrent.futures
import math
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import kielo_bench as bench  # noqa: E402
from benches.spicerun import CORNERS, SimulationError  # noqa: E402

TEMPS = (-40.0, 25.0, 125.0)
SUPPLIES = (0.665, 0.70, 0.735)
NOMINAL = (25.0, 0.70)
POINTS = ((2, 128),)
FIRST_GUESS = (2, 128, 1.44e-9)

# Quiet start of a run that failed on its edges
# At ss and -40 C the bias takes up to about 29 ns to start, so a 4 ns quiet transient can leave
# the line still and tap 0 misses the first reference edge. Such a run is made once more from a
# 20 ns quiet transient of 5 ps steps.
LONG_QUIET = 20e-9


class DriftError(RuntimeError):
    pass


def progress(text):
    print(f"[line_drift] {text}", file=sys.stderr, flush=True)


def spread(delays):
    """Half the range of the delays over its middle, so +-spread covers every one."""
    values = list(delays)
    if len(values) < 2:
        raise DriftError("a spread needs two or more delays")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DriftError(f"delay {value!r} is not a positive number")
    middle = (max(values) + min(values)) / 2
    return (max(values) - min(values)) / 2 / middle


def worst(spreads):
    """The key and value of the largest spread in a mapping of spreads."""
    if not spreads:
        raise DriftError("no spread to choose from")
    for key, value in spreads.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DriftError(f"spread {value!r} of {key} is not a number of zero or more")
    key = max(sorted(spreads, key=str), key=lambda name: spreads[name])
    return key, spreads[key]


def parse_point(text):
    """A band and code from 'band:code'."""
    try:
        band, code = (int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not band:code") from None
    if not (0 <= band < bench.BANDS and 0 <= code <= bench.CODE_TOP):
        raise argparse.ArgumentTypeError(f"{text!r} is outside the bands or the DAC")
    return band, code


def first_guess(band, code):
    """A first period for a band and code, from the band shape scaled to FIRST_GUESS at tt."""
    plan = bench.shaped_plan(*FIRST_GUESS)
    return bench.delay_at([(0, plan[band][0]), (bench.CODE_TOP, plan[band][1])], code)


def condition_delay(corner, temp, vdd, band, code, guess, folder):
    """Steady delay at VMID of one band and code at one condition, and the CPU seconds it took."""
    args = argparse.Namespace(bench="blocks", corner=corner, fref=1 / guess, wake_error=0.0,
                              temp=None, vdd=None, dir=str(folder))
    setting = bench.Setting(args)
    setting.folder.mkdir(parents=True, exist_ok=True)
    condition = {"temp": temp, "vdd": vdd}
    try:
        delay = bench.end_delay(setting, band, code, guess, condition=condition, name=f"b{band}_c{code}")
    except bench.BenchError as error:
        progress(f"{corner}, {temp:g} C, {vdd:g} V: {error}, running again from a "
                 f"{LONG_QUIET * 1e9:.0f} ns quiet start")
        kept = bench.QUIET_TIME
        bench.QUIET_TIME = LONG_QUIET
        setting.fallback = (bench.QUIET_STEPS[0], setting.fallback[1])
        try:
            delay = bench.end_delay(setting, band, code, guess, condition=condition, name=f"b{band}_c{code}_long")
        finally:
            bench.QUIET_TIME = kept
    if delay is None:
        raise DriftError(f"{corner}, {temp:g} C, {vdd:g} V: band {band} code {code} passes no edge")
    return delay, setting.cpu


def main():
    parser = argparse.ArgumentParser(description="line delay at fixed codes over temperature and supply")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="process corner with its own spreads, repeatable (default all three)")
    parser.add_argument("--point", action="append", type=parse_point,
                        help="band:code, repeatable (default 2:128)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    points = args.point or list(POINTS)
    folder = pathlib.Path(args.dir or ROOT / "build" / "line_drift")
    conditions = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
    delays, cpu = {}, {}

    def launch(pool, corner, point, condition, guess):
        temp, vdd = condition
        where = folder / f"{corner}_b{point[0]}_c{point[1]}_{temp:+.0f}C_{vdd * 1e3:.0f}mV"
        return pool.submit(condition_delay, corner, temp, vdd, *point, guess, where)

    def collect(futures):
        failures = []
        for key, future in futures.items():
            corner, point, (temp, vdd) = key
            where = f"{corner} band {point[0]} code {point[1]} at {temp:+.0f} C, {vdd:.3f} V"
            try:
                delays[key], cpu[key] = future.result()
            except (bench.BenchError, SimulationError, DriftError) as error:
                failures.append(f"{where}: {error}")
                continue
            progress(f"{where}: {delays[key] * 1e12:.1f} ps, {cpu[key]:.0f} s of CPU")
        if failures:
            raise DriftError(f"{len(failures)} runs failed, the first {failures[0]}")

    # Time the nominal condition first, whose delay is the period of the other runs
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            progress(f"nominal runs at {len(corners)} corners and {len(points)} points")
            collect({(corner, point, NOMINAL): launch(pool, corner, point, NOMINAL, first_guess(*point))
                     for corner in corners for point in points})
            others = [condition for condition in conditions if condition != NOMINAL]
            progress(f"{len(others)} conditions at each corner and point")
            collect({(corner, point, condition): launch(pool, corner, point, condition,
                                                        delays[corner, point, NOMINAL])
                     for corner in corners for point in points for condition in others})
    except (bench.BenchError, SimulationError, DriftError) as error:
        progress(f"failed: {error}")
        return 1

    # Report the spread of each corner and point
    spreads = {}
    for corner in corners:
        for band, code in points:
            print(f"corner = {corner}, band {band}, code {code}")
            print("temp C   " + "".join(f"{vdd:>10.3f} V" for vdd in SUPPLIES))
            for temp in TEMPS:
                print(f"{temp:>6.0f}   " + "".join(f"{delays[corner, (band, code), (temp, vdd)] * 1e12:>9.1f} ps"
                                                    for vdd in SUPPLIES))
            values = [delays[corner, (band, code), condition] for condition in conditions]
            spreads[corner, band, code] = spread(values)
            print(f"spread_{corner}_b{band}_c{code}_pct = {spreads[corner, band, code] * 100:.3f}")
            print(f"ratio_{corner}_b{band}_c{code} = {max(values) / min(values):.4f}")
    (corner, band, code), value = worst(spreads)
    print(f"worst_spread_pct = {value * 100:.3f}")
    progress(f"worst spread at {corner}, band {band}, code {code}")
    for corner in corners:
        used = sum(seconds for key, seconds in cpu.items() if key[0] == corner)
        print(f"cpu_{corner}_s = {used:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
