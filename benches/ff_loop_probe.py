#!/usr/bin/env python3
# Loop deck run at fixed codes
import argparse
import pathlib
import re
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import kielo_bench as bench  # noqa: E402
from benches.spicerun import SimulationError  # noqa: E402


def picoseconds(text):
    return float(text[:-1]) * 1e-12 if text.endswith("p") else float(text)


def main():
    parser = argparse.ArgumentParser(
        description="run the closed-loop deck of kielo_bench.py at given codes and report where it stops")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--period", type=float, required=True, help="reference period in s")
    parser.add_argument("--step", type=picoseconds, default="5p", help="maximum time step of the transient (5p)")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    setting = bench.Setting(argparse.Namespace(bench="loop", corner=args.corner, fref=1 / args.period,
                                               wake_error=0, dir=args.dir), env={})

    # Build the deck exactly as the loop bench does, with only the step ceiling as a choice
    folder = setting.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = bench.build_logic(folder)
    standby = bench.standby_cycles(args.period)
    plusargs = f'"+band={args.band}" "+dac={args.code}" "+wake={standby}"'
    logic = bench.LOGIC.format(vvp=vvp.name, plusargs=plusargs)
    span = 28 * args.period
    stop = bench.LOOP_REF_START + (standby + 2) * 4 * args.period + span
    text = bench.LOOP_DECK.format(reference=bench.reference_source(args.period, bench.LOOP_REF_START),
                                  spine=bench.SPINE_CAP, logic=logic, limit=stop, ceiling=args.step,
                                  method=bench.METHOD, waves="loop.txt", armed=bench.LOOP_REF_START + 4 * args.period,
                                  half=setting.vdd / 2, span=span)
    print(f"[probe] {args.corner}, band {args.band}, code {args.code}, period {args.period * 1e12:.1f} ps, "
          f"step ceiling {args.step * 1e12:g} ps, stop {stop * 1e9:.2f} ns", flush=True)
    start = time.time()
    try:
        setting.simulate("loop", text, allow=("simulation interrupted",))
        print(f"[probe] ran to {stop * 1e9:.2f} ns", flush=True)
        status = 0
    except SimulationError as error:
        match = re.search(r"time = ([0-9.eE+-]+)", str(error))
        where = f" at {float(match.group(1)) * 1e9:.2f} ns" if match else ""
        print(f"[probe] stopped{where}: {error}", flush=True)
        status = 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    print(f"wall_s = {time.time() - start:.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
