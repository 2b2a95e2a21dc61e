#!/usr/bin/env python3
# Line delay of the first edges after standby
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
import benches.line_spacing as ls  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

RUN_BEFORE = 4
IDLE = 20
EDGES = 6
LIMIT = 2e-12



def progress(text):
    print(f"[history] {text}", flush=True)


def gate_source(period):
    """LINE_EN as the retiming flop drives it: open, shut for IDLE cycles, open again.

    Each change comes 100 ps after a fall of REF, while the gate is allowed to move.
    """
    shut = kb.REF_START + (RUN_BEFORE + 0.5) * period + 100e-12
    reopen = shut + IDLE * period
    points = f"0 {{vdd}} {shut:.6g} {{vdd}} {shut + 30e-12:.6g} 0 {reopen:.6g} 0 {reopen + 30e-12:.6g} {{vdd}}"
    return f"vgate gatesrc 0 pwl({points})\nrgate gatesrc line_en 100", reopen


def delays(wave, vdd, period, reopen):
    """Delays through the line, and from REF to tap 0, of each edge after the gate opens."""
    def cross(name, edge):
        return measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, edge)

    ref = cross("ref", "rise")
    ref = ref[ref > reopen][:EDGES]
    result = {"n": [], "p": [], "ref": [], "cells": []}
    for start in ref:
        for key, first, last, edge in (("n", "tap0n", "tap8n", "fall"), ("p", "tap0p", "tap8p", "rise")):
            zero = cross(first, edge)
            zero = zero[zero > start][0]
            eight = cross(last, edge)
            eight = eight[eight > zero + 0.5 * period][0]
            result[key].append(eight - zero)
            if key == "n":
                result["ref"].append(zero - start)

        # Time each cell on the PFD path: TAP0N falls, TAP1P rises, TAP2N falls, ...
        times = [result["ref"][-1] + start]
        for k in range(1, 9):
            name, edge = (f"tap{k}n", "fall") if k % 2 == 0 else (f"tap{k}p", "rise")
            found = cross(name, edge)
            times.append(found[found > times[-1]][0])
        result["cells"].append(np.diff(times))
    if len(result["n"]) < 5:
        raise measure.MeasureError(f"only {len(result['n'])} edges after the gate opened")
    return {key: np.array(values) for key, values in result.items()}


def point(job):
    corner, frequency, band, code, offset, folder, variant, probes, extra, swaps = job
    period = 1e-6 / frequency
    vdd = CORNERS[corner]["vdd"]
    tag = f"{corner}_{frequency}MHz_b{band}_c{code}"
    rundir = prepare(pathlib.Path(folder) / tag, corner)
    ls.use_variant(rundir, variant)
    gate, reopen = gate_source(period)
    stop = reopen + (EDGES + 1.5) * period
    text = ls.line_deck(period, band, code, offset, stop, gate=gate, extra=extra, probes=("vbn", "vbp", *probes))
    for swap in swaps:
        old, new = swap.split("|")
        if old not in text:
            raise SimulationError(f"no {old!r} in the deck")
        text = text.replace(old, new)
    path = rundir / "history.sp"
    path.write_text(text)
    progress(f"{tag}: running, gate shut for {IDLE} cycles")
    run(path, rundir, allow=("singular matrix",))
    names = ["v(ref)"] + [f"v(tap{k}{side})" for k in range(9) for side in "pn"]
    wave = measure.read_wrdata(rundir / "taps.txt", names)
    return job, delays(wave, vdd, period, reopen)


def show(job, found):
    corner, frequency, band, code = job[:4]
    passed = True
    for key, label in (("n", "TAP0N fall to TAP8N fall"), ("p", "TAP0P rise to TAP8P rise"),
                       ("ref", "REF rise to TAP0N fall")):
        values = found[key]
        offset = values[0] - values[4]
        text = " ".join(f"{value * 1e12:7.1f}" for value in values)
        print(f"{corner} {frequency} MHz band {band} code {code}, {label} (ps): {text}")
        print(f"  first edge {offset * 1e12:+.2f} ps, second edge {(values[1] - values[4]) * 1e12:+.2f} ps "
              "against the fifth")
        passed = passed and abs(offset) <= LIMIT
    cells = found["cells"]
    print("  cells 1 to 8, first minus fifth (ps): "
          + " ".join(f"{value * 1e12:+5.2f}" for value in cells[0] - cells[4]))
    print(f"  {'pass' if passed else 'FAIL'}", flush=True)
    return passed


def main():
    parser = argparse.ArgumentParser(description="first edge through the line after standby")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--freqs", default="600,1000", help="reference frequencies in MHz")
    parser.add_argument("--point", action="append", default=[],
                        help="corner:MHz:band:code[:VC offset in mV], overrides the built-in point")
    parser.add_argument("--dir", default=str(ROOT / "build" / "history"))
    parser.add_argument("--variant", default=None, help="folder of kielo_*.sp files to use instead")
    parser.add_argument("--probe", action="append", default=[], help="node to write, for diagnosis")
    parser.add_argument("--extra", action="append", default=[], help="deck line to add, for diagnosis")
    parser.add_argument("--swap", action="append", default=[], help="OLD|NEW deck text, for diagnosis")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # Collect the points
    points = {key: (band, code, offset * 1e-3) for key, (band, code, offset) in ls.POINTS.items()}
    for item in args.point:
        fields = item.split(":")
        offset = float(fields[4]) * 1e-3 if len(fields) > 4 else 0.0
        points[fields[0], int(fields[1])] = (int(fields[2]), int(fields[3]), offset)
    jobs = []
    for corner in args.corners.split(","):
        for frequency in (int(value) for value in args.freqs.split(",")):
            band, code, offset = points[corner, frequency]
            jobs.append((corner, frequency, band, code, offset, args.dir, args.variant, tuple(args.probe),
                         tuple(args.extra), tuple(args.swap)))
            progress(f"queued {corner} {frequency} MHz")

    # Run the points in parallel
    passed = True
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(point, job) for job in jobs]):
            try:
                passed = show(*future.result()) and passed
            except (SimulationError, measure.MeasureError, IndexError) as error:
                print(f"  run failed: {error}", flush=True)
                passed = False
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
