#!/usr/bin/env python3
# First edge after standby at chosen bands and codes
import argparse
import concurrent.futures
import pathlib
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
import benches.line_spacing as ls  # noqa: E402
from benches.spicerun import SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

TAPS = [f"v(tap{k}{side})" for k in range(9) for side in "pn"]


def progress(text):
    print(f"[first-edge] {text}", flush=True)


def cell_offsets(folder, vdd):
    """First minus fourth delay of each cell along the PFD path, TAP0N fall, TAP1P rise, ..."""
    wave = measure.read_wrdata(folder / "tuning.txt", TAPS)

    def cross(name, edge):
        return measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, edge)

    rows = []
    for start in cross("tap0n", "fall")[[0, 3]]:
        times = [start]
        for k in range(1, 9):
            name, edge = (f"tap{k}n", "fall") if k % 2 == 0 else (f"tap{k}p", "rise")
            found = cross(name, edge)
            times.append(found[found > times[-1]][0])
        rows.append(np.diff(times))
    return rows[0] - rows[1]


def main():
    parser = argparse.ArgumentParser(description="first-edge offset of the blocks bench at chosen points")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fref", type=float, default=6e8)
    parser.add_argument("--gain", action="append", default=[], help="band:code, run as the blocks bench's gain run")
    parser.add_argument("--dir", default=str(ROOT / "build" / "first_edge"))
    parser.add_argument("--variant", help="folder of kielo_*.sp files to use instead")
    parser.add_argument("--extra", action="append", default=[], help="deck line to add, for diagnosis")
    parser.add_argument("--probe", action="append", default=[], help="node to write, for diagnosis")
    parser.add_argument("--quiet-time", type=float, help="length of the quiet transient (s), where no operating point is found")
    parser.add_argument("--period", type=float, help="reference period of the gain runs (s), 1/fref unless given")
    parser.add_argument("--start", nargs=2, type=float, metavar=("QUIET", "CEILING"),
                        help="quiet step and time step ceiling (s) to start from, skipping the fallbacks")
    parser.add_argument("--edges", type=int, help="run one segment of this many edges at VMID instead of the gain run")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.quiet_time:
        kb.QUIET_TIME = args.quiet_time

    # Write every tap, and the probes, from the blocks bench's tuning deck
    vectors = " ".join(TAPS + [f"v({name})" for name in args.probe])
    kb.TUNING_DECK = kb.TUNING_DECK.replace("wrdata tuning.txt v(buf0n) v(buf8n)",
                                            f"wrdata tuning.txt v(buf0n) v(buf8n) {vectors}")
    extra = "\n".join(args.extra).replace("{", "{{").replace("}", "}}")
    kb.TUNING_DECK = kb.TUNING_DECK.replace("\n.options method", f"\n{extra}\n.options method")

    # Run the decks on the variant's blocks where one is given
    options = types.SimpleNamespace(bench="blocks", corner=args.corner, fref=args.fref, wake_error=0.0, dir=args.dir)
    setting = kb.Setting(options, env={})
    if args.start:
        setting.fallback = tuple(args.start)

    def simulate(self, name, text, allow=()):
        folder = prepare(self.folder / name, self.corner, self.temp, self.vdd)
        ls.use_variant(folder, args.variant)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return folder, run(deck, folder, allow=allow)

    setting.simulate = types.MethodType(simulate, setting)
    period = args.period or 1 / args.fref

    def point(item):
        band, code = (int(value) for value in item.split(":"))
        name = f"gain_b{band}_c{code}"
        label = f"{args.corner} {1e-6 / period:.0f} MHz band {band} code {code}"
        progress(f"{label}: running")
        if args.edges:
            segments = [kb.Segment(band, code, 0.0, period, settle=0, measure=args.edges)]
            (delays,), first = kb.tuning_run(setting, name, segments, gated=True)
            cells = cell_offsets(sorted(setting.folder.glob(name + "*"))[-1], setting.vdd)
            return (f"{label}: edges " + " ".join(f"{value * 1e12:.2f}" for value in delays)
                    + f" ps, first_edge_offset {(first - delays[-1]) * 1e12:+.2f} ps, second "
                    f"{(delays[1] - delays[-1]) * 1e12:+.2f} ps, third {(delays[2] - delays[-1]) * 1e12:+.2f} ps\n"
                    "  cells 1 to 8, first minus fourth (ps): " + " ".join(f"{value * 1e12:+.2f}" for value in cells))
        segments = [kb.Segment(band, code, -kb.VC_STEP, period), kb.Segment(band, code, +kb.VC_STEP, period)]
        (low, high), first = kb.tuning_run(setting, name, segments, gated=True)
        steady = float(low[-1])
        folders = sorted(setting.folder.glob(name + "*"))
        cells = cell_offsets(folders[-1], setting.vdd)
        return (f"{label}: first {first * 1e12:.2f} ps, "
                f"steady {steady * 1e12:.2f} ps, first_edge_offset {(first - steady) * 1e12:+.2f} ps, "
                f"K_line {(steady - high[-1]) / (2 * kb.VC_STEP) * 1e9:.3f} ps/mV\n"
                "  cells 1 to 8, first minus fourth (ps): " + " ".join(f"{value * 1e12:+.2f}" for value in cells))

    # Run the points
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(point, item) for item in args.gain]):
            try:
                print(future.result(), flush=True)
            except (SimulationError, kb.BenchError, measure.MeasureError, IndexError) as error:
                print(f"  run failed: {error}", flush=True)
                failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
