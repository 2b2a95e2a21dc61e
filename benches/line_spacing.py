#!/usr/bin/env python3
# Delay line tap spacing and output duty
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

# Band, DAC code and VC offset from VMID (mV) that put the line delay on the reference period
POINTS = {
    ("tt", 600): (4, 69, -9.6), ("tt", 1000): (1, 39, -7.9),
    ("ss", 600): (4, 17, -35.5), ("ss", 1000): (2, 59, -26.6),
    ("ff", 600): (4, 22, -28.3), ("ff", 1000): (1, 27, -0.4),
}
WINDOW = 4
HALF_TARGET = 1.5
SKEW_TARGET = 3.0
DUTY_LIMIT = {"tt": 1.0, "ss": 2.0, "ff": 2.0}
LOCK_TOLERANCE = 0.3e-12
VC_RANGE = 0.15
TAPS = [f"tap{k}{side}" for k in range(9) for side in "pn"]

# The PFD takes the falls of TAP0N and TAP8N, as in the product. It is held reset, so it only
# loads the taps, and VC is set by an ideal source in place of the pump.
DECK = """* KIELO line spacing point
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 pwl(0 0 200p {{vdd}})
{reference}
{gate}
vbias bias_en 0 {{vdd}}
vout out_en 0 {{vdd}}
{codes}
evc vc 0 vmid 0 1
vdvc vcx vc {offset:.6g}
xref ref line_en tap0p tap0n refo refob vbn vbp vdd 0 kielo_refbuf
xline tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp band1 band2 band3 band4 vdd 0 kielo_line
xcomb tap0p tap1p tap2p tap3p tap4p tap5p tap6p tap7p tap8p
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki buf0n buf8n vdd 0 kielo_combiner
xobuf cki out_en ckout vdd 0 kielo_obuf
cspine ckout 0 {spine}
xpfd buf0n buf8n 0 up upb dn dnb vdd 0 kielo_pfd
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
xcpl up upb dn dnb icp 0 0 vmid cpvc vdd 0 kielo_cp
{extra}
.options method=trap{solver}
.tran 1p {stop:.6g} 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} {vectors}
quit
.endc
.end
"""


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

    from benches.spicerun import leaf_cells
    (rundir / "cells.spice").write_text("".join(source(path) for path in leaf_cells()))
    (rundir / "levels.spice").write_text(source(ROOT / "spice" / "kielo_line.sp"))


def line_deck(period, band, code, offset, stop, gate=None, extra=(), probes=(), waves="taps.txt"):
    """The line with its real loads, REF from REF_START, and the gate open unless given."""
    gate = gate or "ven line_en 0 {vdd}"
    vectors = " ".join(f"v({name})" for name in [*TAPS, "ckout", "cki", "ref", *probes])
    return DECK.format(reference=kb.reference_source(period, kb.REF_START), gate=gate,
                       codes=kb.code_sources(band, code), offset=offset, spine=kb.SPINE_CAP,
                       extra="\n".join(extra), solver="", stop=stop, waves=waves, vectors=vectors)


def edges(wave, name, level, edge, after):
    times = measure.crossings(wave["time"], wave[f"v({name})"], level, edge)
    return times[times > after]


def tap_times(wave, vdd, period):
    """Both edges of every tap that follow reference edge WINDOW."""
    start = kb.REF_START + WINDOW * period
    times = {}
    for k in range(9):
        begin = start + (k / 8 - 0.3) * period
        for side, edge, key in (("p", "rise", "pr"), ("n", "fall", "nf")):
            times[f"{key}{k}"] = edges(wave, f"tap{k}{side}", vdd / 2, edge, begin)[0]
        # The opposite edges come from the reference fall half a period later
        for side, edge, key in (("p", "fall", "pf"), ("n", "rise", "nr")):
            times[f"{key}{k}"] = edges(wave, f"tap{k}{side}", vdd / 2, edge, begin + period / 2)[0]
    return times


def simulate(job, offset, name):
    corner, frequency, band, code, folder, variant, extra, swaps, probes = job
    period = 1e-6 / frequency
    rundir = prepare(pathlib.Path(folder) / name, corner)
    use_variant(rundir, variant)
    stop = kb.REF_START + (WINDOW + 1.8) * period + 0.3e-9
    text = line_deck(period, band, code, offset, stop, extra=extra, probes=("vbn", "vbp", *probes))
    for swap in swaps:
        old, new = swap.split("|")
        if old not in text:
            raise SimulationError(f"no {old!r} in the deck")
        text = text.replace(old, new)
    path = rundir / "spacing.sp"
    path.write_text(text)
    run(path, rundir, allow=("singular matrix",))
    wave = measure.read_wrdata(rundir / "taps.txt", [f"v({name})" for name in [*TAPS, "ckout"]])
    return wave


def lock(job, offset, tries=6):
    """Move VC from VMID until the fall of TAP8N lands one period after the fall of TAP0N.

    A code that leaves the line more than 3% off the period at VMID is moved first, taking the
    delay as inversely proportional to the DAC current.
    """
    corner, frequency, band, code = job[:4]
    period = 1e-6 / frequency
    vdd = CORNERS[corner]["vdd"]
    gain = 0.4 * period
    offsets, delays = [], []
    for step in range(tries + 3):
        tag = f"{corner}_{frequency}MHz_b{band}_c{code}"
        wave = simulate((corner, frequency, band, code, *job[4:]), offset, f"{tag}/vc{len(offsets)}")
        times = tap_times(wave, vdd, period)
        delay = times["nf8"] - times["nf0"]
        progress(f"{tag}: VC offset {offset * 1e3:+.2f} mV, line delay {delay * 1e12:.2f} ps "
                 f"({(delay / period - 1) * 100:+.2f}% of T)")
        if not offsets and abs(delay / period - 1) > 0.03 and tries > 1:
            moved = round((kb.CODE_BASE + code) * delay / period - kb.CODE_BASE)
            if not 0 <= moved <= kb.CODE_TOP:
                raise SimulationError(f"{tag}: code {moved} needed, choose another band")
            code = moved
            continue
        offsets.append(offset)
        delays.append(delay)
        if abs(delay - period) < LOCK_TOLERANCE or len(offsets) == tries:
            break
        if len(offsets) >= 2 and delays[-1] != delays[-2]:
            gain = -(delays[-1] - delays[-2]) / (offsets[-1] - offsets[-2])
        offset = offset + (delay - period) / gain
        if abs(offset) > VC_RANGE:
            raise SimulationError(f"{tag}: VC offset {offset * 1e3:.0f} mV needed, choose another code")
    if tries > 1 and abs(delays[-1] - period) >= LOCK_TOLERANCE:
        raise SimulationError(f"{tag}: line delay did not converge on the period")
    return (corner, frequency, band, code, *job[4:]), wave, times, offsets[-1]


def spine_duty(wave, vdd, times):
    """Duty of the four spine cycles that start at the fall of TAP0N."""
    rises = edges(wave, "ckout", vdd / 2, "rise", times["nf0"])
    falls = edges(wave, "ckout", vdd / 2, "fall", times["nf0"])
    return measure.duty_cycles(rises, falls, times["nf0"], 4)


def report(job, wave, times, offset):
    corner, frequency, band, code = job[:4]
    period = 1e-6 / frequency
    vdd = CORNERS[corner]["vdd"]
    line = times["nf8"] - times["nf0"]

    # Normalise on the PFD path, as the loop will
    scale = period / line

    def at(key):
        return (times[key] - times["nf0"]) * scale

    path = [at(f"nf{k}") if k % 2 == 0 else at(f"pr{k}") for k in range(9)]
    halves = np.diff(path)
    errors = (halves / (period / 8) - 1) * 100
    skew = [(times[f"pr{k}"] - times[f"nf{k}"]) * 1e12 for k in range(9)]
    other = [(times[f"nr{k}"] - times[f"pf{k}"]) * 1e12 for k in range(9)]
    line_duty = [halves[2 * j] / (halves[2 * j] + halves[2 * j + 1]) * 100 for j in range(4)]
    duty = spine_duty(wave, vdd, times) * 100

    print(f"{corner} {frequency} MHz band {band} code {code}, VC offset {offset * 1e3:+.2f} mV: "
          f"line delay TAP0N to TAP8N {line * 1e12:.1f} ps ({(line / period - 1) * 100:+.2f}% of T), "
          f"TAP0P to TAP8P {(times['pr8'] - times['pr0']) * 1e12:.1f} ps")
    print("  half-cycle (ps)    " + " ".join(f"{value * 1e12:6.1f}" for value in halves))
    print("  half-cycle (%)     " + " ".join(f"{value:+6.2f}" for value in errors))
    print("  skew used (ps)     " + " ".join(f"{value:+6.1f}" for value in skew))
    print("  skew other (ps)    " + " ".join(f"{value:+6.1f}" for value in other))
    print("  line duty (%)      " + " ".join(f"{value:6.2f}" for value in line_duty))
    print("  spine duty (%)     " + " ".join(f"{value:6.2f}" for value in duty))
    worst_half = max(abs(errors))
    worst_skew = max(abs(value) for value in skew + other)
    worst_duty = max(abs(duty - 50))
    print(f"  worst half-cycle {worst_half:.2f}% (target {HALF_TARGET}%), worst skew {worst_skew:.1f} ps "
          f"(target {SKEW_TARGET} ps)")
    # Hold the duty to its design limit at 4 GHz only, where the specification sets it
    if frequency != 1000:
        print(f"  worst spine duty error {worst_duty:.2f}%", flush=True)
        return True
    passed = worst_duty <= DUTY_LIMIT[corner]
    print(f"  worst spine duty error {worst_duty:.2f}% against {DUTY_LIMIT[corner]}%: "
          f"{'pass' if passed else 'FAIL'}", flush=True)
    return passed


def main():
    global WINDOW
    parser = argparse.ArgumentParser(description="tap spacing of the line driven by kielo_refbuf")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--freqs", default="600,1000", help="reference frequencies in MHz")
    parser.add_argument("--point", action="append", default=[],
                        help="corner:MHz:band:code[:VC offset in mV], overrides the built-in point")
    parser.add_argument("--dir", default=str(ROOT / "build" / "spacing"))
    parser.add_argument("--variant", default=None, help="folder of kielo_*.sp files to use instead")
    parser.add_argument("--extra", action="append", default=[], help="deck line to add, for diagnosis")
    parser.add_argument("--swap", action="append", default=[], help="OLD|NEW deck text, for diagnosis")
    parser.add_argument("--no-lock", action="store_true", help="one run at VMID, normalised only")
    parser.add_argument("--probe", action="append", default=[], help="node to write, for diagnosis")
    parser.add_argument("--window", type=int, default=WINDOW, help="reference edge that is timed")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    WINDOW = args.window

    # Collect the corner and frequency points
    points = dict(POINTS)
    for item in args.point:
        fields = item.split(":")
        offset = float(fields[4]) if len(fields) > 4 else 0.0
        points[fields[0], int(fields[1])] = (int(fields[2]), int(fields[3]), offset)
    jobs = []
    for corner in args.corners.split(","):
        for frequency in (int(value) for value in args.freqs.split(",")):
            band, code, offset = points[corner, frequency]
            jobs.append(((corner, frequency, band, code, args.dir, args.variant, tuple(args.extra),
                          tuple(args.swap), tuple(args.probe)), offset * 1e-3))
            progress(f"queued {corner} {frequency} MHz")

    # Lock each point on VC, then report it
    passed = True
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(lock, job, offset, 1 if args.no_lock else 6) for job, offset in jobs]
        for future in concurrent.futures.as_completed(futures):
            try:
                passed = report(*future.result()) and passed
            except (SimulationError, measure.MeasureError, IndexError) as error:
                print(f"  run failed: {error}", flush=True)
                passed = False
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
