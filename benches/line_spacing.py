#!/usr/bin/env python3
# Delay line tap spacing
import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
from benches.spicerun import SimulationError, leaf_cells, measures, prepare, run  # noqa: E402

# Band and DAC code that put the line delay near one reference period, VC at VMID
# The ss and ff points were chosen with the shunt band switches and must be chosen again.
POINTS = {
    ("tt", 600): (4, 102), ("tt", 1000): (1, 59),
    ("ss", 600): (3, 85), ("ss", 1000): (1, 11),
    ("ff", 600): (4, 131), ("ff", 1000): (1, 45),
}
WINDOW = 2
HALF_LIMIT = 1.5
SKEW_LIMIT = 3.0


def progress(text):
    print(f"[spacing] {text}", flush=True)


def use_variant(rundir, variant):
    """Replace the project's copies of the blocks found in variant with the variant's own."""
    if variant is None:
        return
    variant = pathlib.Path(variant)

    def source(path):
        own = variant / path.name
        return (own if own.exists() else path).read_text() + "\n"

    (rundir / "cells.spice").write_text("".join(source(path) for path in leaf_cells()))
    line = ROOT / "spice" / "kielo_line.sp"
    (rundir / "levels.spice").write_text(source(line))


def deck(period, band, code, extra=(), rescue=False):
    # Time the edges that follow the third reference edge, so start-up glitches are not counted
    start = kb.REF_START + WINDOW * period
    stop = start + period + 0.5e-9
    text = kb.LINE_DECK.format(reference=kb.reference_source(period, kb.REF_START),
                               codes=kb.code_sources(band, code), offset=0.0, stop=stop, step="2p",
                               edge=WINDOW, start=kb.REF_START - 0.1e-9,
                               supply="vdd vdd 0 pwl(0 0 200p {vdd})", start_mode="uic")
    # Measure both edges of every tap, and GATEP and GATEN inside the refbuf
    lines = []
    for k in range(9):
        begin = start + (k / 8 - 0.3) * period
        lines.append(f".meas tran pr{k} when v(tap{k}p)={{vdd/2}} rise=1 td={begin:.5e}")
        lines.append(f".meas tran nf{k} when v(tap{k}n)={{vdd/2}} fall=1 td={begin:.5e}")
        lines.append(f".meas tran pf{k} when v(tap{k}p)={{vdd/2}} fall=1 td={begin - period / 2:.5e}")
        lines.append(f".meas tran nr{k} when v(tap{k}n)={{vdd/2}} rise=1 td={begin - period / 2:.5e}")
    lines.append(f".meas tran gatepf when v(xref.gatep)={{vdd/2}} fall=1 td={start - 0.1e-9:.5e}")
    lines.append(f".meas tran gatenr when v(xref.gaten)={{vdd/2}} rise=1 td={start - 0.1e-9:.5e}")
    lines += list(extra)

    # Use the KLU solver and start the bias nodes near their values at ff only, because the
    # operating point does not converge there without them and the nodeset moves the tt result
    if rescue:
        text = text.replace(".options method=trap\n",
                            ".options method=trap klu\n.nodeset v(vbn)=0.3 v(vbp)=0.4\n")
    return text.replace(".end\n", "\n".join(lines) + "\n.end\n")


def simulate(job):
    corner, frequency, band, code, folder, variant, temp, extra = job
    period = 1e-6 / frequency
    tag = f"{corner}_{frequency}MHz_b{band}_c{code}" + ("" if temp is None else f"_{temp:g}C")
    rundir = prepare(pathlib.Path(folder) / tag, corner, temp=temp)
    use_variant(rundir, variant)
    path = rundir / "spacing.sp"
    path.write_text(deck(period, band, code, extra, rescue=corner == "ff"))
    found = measures(run(path, rundir, allow=("singular matrix",)))
    return job, found


def report(job, found):
    corner, frequency, band, code = job[:4]
    period = 1e-6 / frequency
    rise = [found[f"pr{k}"] for k in range(9)]
    fall = [found[f"nf{k}"] for k in range(9)]
    skew = [(rise[k] - fall[k]) * 1e12 for k in range(9)]
    other = [(found[f"nr{k}"] - found[f"pf{k}"]) * 1e12 for k in range(9)]
    spacing = [(rise[k + 1] - rise[k]) * 1e12 for k in range(8)]

    # Split the output cycles at the combiner's edges
    halves = []
    for j in range(4):
        halves.append(rise[2 * j + 1] - fall[2 * j])
        halves.append(fall[2 * j + 2] - rise[2 * j + 1])
    line = fall[8] - fall[0]
    errors = [(h / (line / 8) - 1) * 100 for h in halves]

    print(f"{corner} {frequency} MHz band {band} code {code}: line delay {line * 1e12:.1f} ps "
          f"({(line / period - 1) * 100:+.1f}% of T)")
    if "gatepf" in found and "gatenr" in found:
        print(f"  GATEN rise after GATEP fall {(found['gatenr'] - found['gatepf']) * 1e12:.1f} ps, "
              f"TAP0P rise after GATEP fall {(rise[0] - found['gatepf']) * 1e12:.1f} ps")
    print("  spacing (ps)     " + " ".join(f"{value:6.1f}" for value in spacing))
    print("  half-cycle (%)   " + " ".join(f"{value:+6.2f}" for value in errors))
    print("  skew used (ps)   " + " ".join(f"{value:+6.1f}" for value in skew))
    print("  skew other (ps)  " + " ".join(f"{value:+6.1f}" for value in other))
    worst_half = max(abs(value) for value in errors)
    worst_skew = max(abs(value) for value in skew + other)
    verdict = "pass" if worst_half <= HALF_LIMIT and worst_skew < SKEW_LIMIT else "FAIL"
    print(f"  worst half-cycle {worst_half:.2f}%, worst skew {worst_skew:.1f} ps: {verdict}", flush=True)
    return verdict == "pass"


def main():
    parser = argparse.ArgumentParser(description="tap spacing of the line driven by kielo_refbuf")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--freqs", default="600,1000", help="reference frequencies in MHz")
    parser.add_argument("--point", action="append", default=[],
                        help="corner:MHz:band:code, overrides the built-in point")
    parser.add_argument("--temp", type=float, default=None, help="override the corner temperature")
    parser.add_argument("--dir", default=str(ROOT / "build" / "taps_eq" / "spacing"))
    parser.add_argument("--variant", default=None, help="folder of kielo_*.sp files to use instead")
    parser.add_argument("--extra", action="append", default=[], help="deck line to add, for diagnosis")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # Collect the corner and frequency points
    points = dict(POINTS)
    for item in args.point:
        corner, frequency, band, code = item.split(":")
        points[corner, int(frequency)] = (int(band), int(code))
    jobs = []
    for corner in args.corners.split(","):
        for frequency in (int(value) for value in args.freqs.split(",")):
            band, code = points[corner, frequency]
            jobs.append((corner, frequency, band, code, args.dir, args.variant, args.temp, tuple(args.extra)))

    # Run the points, two at a time
    passed = True
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, job) for job in jobs]
        for job in jobs:
            progress(f"queued {job[0]} {job[1]} MHz")
        for future in concurrent.futures.as_completed(futures):
            try:
                job, found = future.result()
                passed = report(job, found) and passed
            except (SimulationError, KeyError) as error:
                print(f"  run failed: {error}", flush=True)
                passed = False
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
