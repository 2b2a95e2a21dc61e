#!/usr/bin/env python3
# Line operating point without the supply ramp
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import kielo_bench as bench  # noqa: E402
from benches.spicerun import SimulationError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="line tuning points from a DC operating point, no ramp fallback")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--bands", default="0,1,2,3,4")
    parser.add_argument("--codes", default="0,255")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--guess", type=float, default=1.2e-9, help="band 2, code 255 delay that shapes the periods")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    setting = bench.Setting(argparse.Namespace(bench="blocks", corner=args.corner, fref=6e8, wake_error=0,
                                               temp=args.temp, vdd=args.vdd, dir=args.dir), env={})
    plan = bench.shaped_plan(bench.PROBE_BAND, bench.PROBE_CODE, args.guess)

    # Run each point once at its planned delay, with no quiet-start retry
    failures = 0
    for band in map(int, args.bands.split(",")):
        for code in map(int, args.codes.split(",")):
            name = f"line_b{band}_c{code}"
            try:
                segment = bench.Segment(band, code, period=plan[band][0 if code == 0 else 1], settle=3)
                text, schedule = bench.tuning_deck([segment], False, False, bench.TUNING_CEILING)
                folder, _ = setting.simulate(name, text)
                delay = bench.edge_delays(folder / "tuning.txt", setting.vdd, schedule)[2][-1]
                print(f"{args.corner} band {band} code {code}: operating point found, line delay {delay * 1e12:.1f} ps",
                      flush=True)
            except (SimulationError, bench.BenchError) as error:
                failures += 1
                print(f"{args.corner} band {band} code {code}: FAILED {error}", flush=True)
    print(f"cpu_s = {setting.cpu:.0f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
