#!/usr/bin/env python3
# Bias settling check
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import prepare, run, measures  # noqa: E402

# Step times of tb_bias.sp and the settling band of each
EVENTS = (("enable", 2e-9, 100e-9, 0.01), ("code 0 to 255", 100e-9, 200e-9, 0.01),
          ("code 255 to 0", 200e-9, 300e-9, 0.01), ("code 0 to 127", 300e-9, 400e-9, 0.01),
          ("code 127 to 128", 400e-9, 500e-9, 0.1))
PUMP_EVENTS = (("code 0 to 255", 100e-9, 200e-9, 0.01), ("code 255 to 0", 200e-9, 300e-9, 0.01),
               ("band 0 to 4", 500e-9, 600e-9, 0.01))


def settle(time, current, start, stop, tolerance):
    """Time from start until the current stays within tolerance of the step."""
    before = np.interp(start - 1e-12, time, current)
    final = np.interp(stop - 1e-9, time, current)
    window = (time > start) & (time < stop - 1e-9)
    outside = np.abs(current[window] - final) > tolerance * abs(final - before)
    if not outside.any():
        return 0.0, before, final
    return time[window][outside][-1] - start, before, final


def main():
    parser = argparse.ArgumentParser(description="settling of kielo_bias after enable and code steps")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    rundir = ROOT / "build" / "bias" / f"tb_bias_{args.corner}"
    prepare(rundir, args.corner)
    print(f"running tb_bias.sp at {args.corner}", flush=True)
    found = measures(run(ROOT / "benches" / "tb_bias.sp", rundir))
    data = np.loadtxt(rundir / "tb_bias_wave.txt")
    time, current, pump = data[:, 0], -data[:, 1], data[:, 5]

    # Report each step
    print(f"corner = {args.corner}")
    for name in ("ib_on", "ib_255", "ib_0", "ib_127", "ib_128"):
        print(f"{name}_ua = {-found[name] * 1e6:.4f}")
    for name in ("icp_b0", "icp_b4"):
        print(f"{name}_ua = {found[name] * 1e6:.3f}")
    for name, start, stop, tolerance in EVENTS:
        delay, before, final = settle(time, current, start, stop, tolerance)
        label = name.replace(" ", "_")
        print(f"settle_{label}_ns = {delay * 1e9:.2f}  ({before * 1e6:.3f} to {final * 1e6:.3f} uA, "
              f"{tolerance * 100:.0f} % band)")
    for name, start, stop, tolerance in PUMP_EVENTS:
        delay, before, final = settle(time, pump, start, stop, tolerance)
        label = name.replace(" ", "_")
        print(f"settle_icp_{label}_ns = {delay * 1e9:.2f}  ({before * 1e6:.2f} to {final * 1e6:.2f} uA, "
              f"{tolerance * 100:.0f} % band)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
