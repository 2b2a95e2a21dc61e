#!/usr/bin/env python3
# Datasheet plots from bench runs
import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402


def figures(log):
    """The `name = number` lines of a bench log."""
    found = {}
    for match in re.finditer(r"(?m)^([a-z_0-9]+) = ([-+0-9.eE]+)$", pathlib.Path(log).read_text()):
        found[match.group(1)] = float(match.group(2))
    return found


def tuning(logs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axis = plt.subplots(figsize=(6, 3.8))
    for column, log in enumerate(logs):
        values = figures(log)
        corner = pathlib.Path(log).parent.name.split("_")[0]
        for band in range(5):
            low, high = values.get(f"band{band}_fout_low_ghz"), values.get(f"band{band}_fout_high_ghz")
            if low is None or high is None:
                raise SystemExit(f"{log}: band {band} missing")
            axis.plot([column + band * 0.12] * 2, [low, high], linewidth=6, solid_capstyle="butt",
                      color=f"C{band}", label=f"band {band}" if column == 0 else None)
        axis.text(column + 0.24, 1.2, corner, ha="center")
    axis.axhspan(2.4, 4.0, color="gray", alpha=0.15)
    axis.set_xticks([])
    axis.set_ylim(1.0, 8.5)
    axis.set_ylabel("4/T at VC = VMID (GHz)")
    axis.set_title("KIELO bands over the DAC range, by corner")
    axis.legend(fontsize=7, ncol=5, loc="upper center")
    figure_.tight_layout()
    figure_.savefig(out, dpi=90)
    print(f"wrote {out}")


def lock(wave, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = measure.read_wrdata(wave, ["v(xdll.tap0n)", "v(xdll.tap8n)", "v(stby)", "v(xdll.vc)"])
    t = data["time"]
    half = 0.5 * np.max(data["v(stby)"])
    wake = measure.crossings(t, data["v(stby)"], half, "fall")[0]
    tap0 = measure.crossings(t, data["v(xdll.tap0n)"], half, "fall")
    tap8 = measure.crossings(t, data["v(xdll.tap8n)"], half, "fall")
    tap0, tap8 = tap0[tap0 > wake], tap8[tap8 > wake]
    errors = measure.phase_errors(tap0, tap8)
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(t * 1e9, data["v(xdll.vc)"] * 1e3)
    top.axvline(wake * 1e9, color="gray", linestyle=":")
    top.set_ylabel("VC (mV)")
    bottom.plot(tap0[1:len(errors) + 1] * 1e9, errors * 1e12, "o-", color="tab:red", markersize=3)
    bottom.axhline(0, color="gray", linewidth=0.5)
    bottom.set_ylabel("TAP8N fall - next TAP0N fall (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(title)
    figure_.tight_layout()
    figure_.savefig(out, dpi=90)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="plots for the datasheet from bench runs")
    parser.add_argument("kind", choices=["tuning", "lock"])
    parser.add_argument("inputs", nargs="+", help="blocks command logs, or one loop waveform")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="KIELO relock from standby")
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.inputs, args.out)
    else:
        lock(args.inputs[0], args.out, args.title)


if __name__ == "__main__":
    main()
