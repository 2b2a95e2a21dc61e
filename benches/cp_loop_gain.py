#!/usr/bin/env python3
# Loop gain of the pump's calibration loop
"""Loop gain of the loop that holds the pump's dummy node at VC.

The amplifier compares the dummy node with VC and drives the UP source's gate (vbp), and the idle
sources' difference charges the dummy node. The loop is broken at the amplifier's dummy input: every
device whose gate is the dummy node gets its gate from a new node, amp_sense, with an ac source of
1 V from the dummy node to it. The loop gain is -v(dummy)/v(amp_sense), with the pump idle (both
sources into the dummy node, the amplifier gated onto vbp), VC held by an ideal source and the
reference current from an ideal sink.

The script runs one deck for each condition (tt, ss, ff, ss at -40 C, ff at 125 C) with a pump copy
for each ICP and VC offset, prints the unity-gain frequency and the phase margin of each copy, and
exits non-zero when a deck fails, when a copy has no unity-gain crossing, or when a phase margin is
under the limit.
"""
import argparse
import cmath
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import SimulationError, prepare, run  # noqa: E402

CONDITIONS = (("tt", "tt", None), ("ss", "ss", None), ("ff", "ff", None), ("ss_cold", "ss", -40.0),
              ("ff_hot", "ff", 125.0))
ICP_UA = (20, 50, 140)
VC_OFFSETS_MV = (-150, 0, 150)
MIN_MARGIN_DEG = 60.0
SWEEP = "dec 40 1e4 1e11"


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[cp_loop_gain] {text}", file=sys.stderr, flush=True)


def open_loop_cell(cells):
    """The pump subcircuit renamed kielo_cp_open, its dummy-node gates moved to amp_sense behind an ac source."""
    match = re.search(r"(?ims)^\.subckt\s+kielo_cp\b.*?^\.ends\b[^\n]*", cells)
    if not match:
        raise BenchError("no kielo_cp subcircuit in the cells")
    lines, moved = [], 0
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(words[1], "kielo_cp_open", 1)
        elif words and words[0].lower().startswith(".ends"):
            lines.append("Vloop amp_sense dummy dc 0 ac 1")
            line = ".ends kielo_cp_open"
        elif words and words[0][0] in "Nn" and len(words) > 4 and words[2].lower() == "dummy":
            words[2] = "amp_sense"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if not moved:
        raise BenchError("no device of kielo_cp has its gate on the dummy node")
    return "\n".join(lines) + "\n"


def tag(icp, offset):
    return f"i{icp}_v{'m' if offset < 0 else 'p'}{abs(offset)}"


def deck(icp, offset):
    """One idle pump copy with VC held at VMID plus the offset and an ideal reference sink."""
    name = tag(icp, offset)
    lines = ["* Pump calibration loop gain", ".include header.spice", ".include open.spice",
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vmid vmid 0 {vdd/2}",
             f"vvc vc vmid dc {offset * 1e-3:.4f}", f"iicp icp 0 {icp * 1e-6:.4g}",
             "x1 0 high 0 high icp high 0 vmid vc vdd 0 kielo_cp_open",
             # the dummy node starts at VC: at ff and -40 C some copies found no operating point from 0 V
             f".nodeset v(x1.dummy)={{vdd/2+{offset * 1e-3:.4f}}}",
             ".control", "set wr_singlescale", f"ac {SWEEP}",
             "let t = -v(x1.dummy)/v(x1.amp_sense)",
             f"wrdata {name}.txt real(t) imag(t)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(path, name):
    """Unity-gain frequency, phase margin and low-frequency gain of one copy."""
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    data = [[float(value) for value in row] for row in rows]
    if not data or len(data[0]) != 3:
        raise BenchError(f"{pathlib.Path(path).name} does not hold the loop gain")
    points = [(row[0], complex(row[1], row[2])) for row in data]

    # unwrap the phase from the lowest frequency up
    phase, last = [], None
    for _, value in points:
        angle = math.degrees(cmath.phase(value))
        if last is not None:
            angle += 360 * round((last - angle) / 360)
        phase.append(angle)
        last = angle

    # first fall through unity, interpolated on log frequency and log gain
    if abs(points[0][1]) < 1:
        raise BenchError(f"{name}: gain {abs(points[0][1]):.3g} at {points[0][0]:.3g} Hz is under unity")
    for k in range(1, len(points)):
        if abs(points[k][1]) < 1:
            (f0, t0), (f1, t1) = points[k - 1], points[k]
            g0, g1 = math.log(abs(t0)), math.log(abs(t1))
            share = g0 / (g0 - g1)
            frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return dict(ugf=frequency, margin=180 + angle, dc_db=20 * math.log10(abs(points[0][1])))
    raise BenchError(f"{name}: no unity-gain crossing below {points[-1][0]:.3g} Hz")


def condition_run(label, corner, temp, folder, cells=None):
    """Loop gain of every ICP and VC copy at one condition, each copy in its own deck."""
    rundir = prepare(folder / label, corner, temp)
    text = cells if cells is not None else (rundir / "cells.spice").read_text()
    (rundir / "open.spice").write_text(open_loop_cell(text))
    found = {}
    for icp in ICP_UA:
        for offset in VC_OFFSETS_MV:
            name = tag(icp, offset)
            path = rundir / f"{name}.sp"
            path.write_text(deck(icp, offset))
            run(path, rundir, allow=("Warning: singular matrix",))
            found[name] = margins(rundir / f"{name}.txt", name)
    return found


def main():
    parser = argparse.ArgumentParser(description="phase margin of the pump's calibration loop")
    parser.add_argument("--dir", help="run folder (default build/cp_loop_gain)")
    parser.add_argument("--condition", action="append", choices=[c[0] for c in CONDITIONS])
    args = parser.parse_args()
    folder = pathlib.Path(args.dir or ROOT / "build" / "cp_loop_gain")
    chosen = [c for c in CONDITIONS if not args.condition or c[0] in args.condition]
    failures, worst = [], None
    print(f"{'condition':<9} {'ICP (uA)':>8} {'VC - VMID (mV)':>15} {'DC gain (dB)':>13} {'UGF (MHz)':>10} "
          f"{'margin (deg)':>13}", flush=True)
    for label, corner, temp in chosen:
        try:
            found = condition_run(label, corner, temp, folder)
        except (BenchError, SimulationError) as error:
            failures.append(f"{label}: {error}")
            progress(f"{label}: FAIL {error}")
            continue
        for icp in ICP_UA:
            for offset in VC_OFFSETS_MV:
                item = found[tag(icp, offset)]
                print(f"{label:<9} {icp:>8d} {offset:>+15d} {item['dc_db']:>13.1f} {item['ugf'] / 1e6:>10.1f} "
                      f"{item['margin']:>13.1f}", flush=True)
                if item["margin"] < MIN_MARGIN_DEG:
                    failures.append(f"{label}, {icp} uA, {offset:+d} mV: margin {item['margin']:.1f} deg")
                worst = item["margin"] if worst is None else min(worst, item["margin"])
    if worst is not None:
        print(f"cp_loop_margin_min_deg = {worst:.2f}")
    for text in failures:
        progress(f"FAIL {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
