#!/usr/bin/env python3
# Pump currents over the VC span
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import kielo_bench as bench  # noqa: E402

OFFSETS_MV = (-150, -100, -50, 0, 50, 100, 150)


def main():
    parser = argparse.ArgumentParser(description="UP and DN currents into VC from VMID - 150 mV to VMID + 150 mV")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--band", type=int, default=2)
    parser.add_argument("--code", type=int, default=55)
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    args.bench, args.fref, args.wake_error = "blocks", 1e9, 0.0
    condition = "" if args.temp is None and args.vdd is None else f"_{args.temp}C_{args.vdd}V"
    args.dir = args.dir or str(ROOT / "build" / "pump_span" / f"{args.corner}{condition}_b{args.band}_c{args.code}")
    setting = bench.Setting(args)

    # Hold VC at each offset, the bias following it as in the loop
    print(f"{'VC - VMID (mV)':>15} {'UP (uA)':>9} {'DN (uA)':>9} {'UP + DN (%)':>12}", flush=True)
    worst = 0.0
    for offset in OFFSETS_MV:
        up, down = bench.pump_currents(setting, args.band, args.code, offset * 1e-3)
        mismatch = (up + down) / ((up - down) / 2) * 100
        worst = max(worst, abs(mismatch))
        print(f"{offset:>15d} {up * 1e6:9.2f} {down * 1e6:9.2f} {mismatch:+12.1f}", flush=True)
    print(f"pump_span_worst_mismatch_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
