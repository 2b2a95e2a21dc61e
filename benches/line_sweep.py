#!/usr/bin/env python3
# Delay line band sweep
import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import prepare, run, measures  # noqa: E402

DAC_ENDS = (19.2e-6, 31.95e-6)
TAPS = [f"TAP{k}{side}" for k in range(9) for side in "PN"]


def line_deck(band, bias, stop, period=None):
    lines = ["* Delay line testbench", ".include header.spice", ".include cells.spice",
             ".include levels.spice", "",
             "VDD VDD 0 {vdd}", "VDDL VDDL 0 {vdd}", "VSS VSS 0 0"]

    # Bias the starve devices through the 8-fin diodes of the bias block
    lines += [f"IBN VDD VBN {{{bias:.5e}/rspread}}", "NDN VBN VBN VSS VSS nmos_lvt l=20n nfin=8",
              f"IBP VBP VSS {{{bias:.5e}/rspread}}", "NDP VBP VBP VDD VDD pmos_lvt l=20n nfin=8"]
    for index in range(1, 5):
        lines.append(f"VB{index} BAND{index} 0 {'{vdd}' if index <= band else 0}")

    # Drive tap 0 with starved-stage edges behind 200 ohm
    if period is None:
        lines += ["VIP SP 0 PWL(0 0 0.2n 0 0.28n {vdd})", "VIN SN 0 PWL(0 {vdd} 0.2n {vdd} 0.28n 0)"]
    else:
        high = period / 2 - 80e-12
        lines += [f"VIP SP 0 PULSE(0 {{vdd}} 0.2n 80p 80p {high:.4e} {period:.4e})",
                  f"VIN SN 0 PULSE({{vdd}} 0 0.2n 80p 80p {high:.4e} {period:.4e})"]
    lines += ["RIP SP TAP0P 200", "RIN SN TAP0N 200",
              "XLINE " + " ".join(TAPS) + " VBN VBP BAND1 BAND2 BAND3 BAND4 VDDL VSS kielo_line"]

    # Load every tap with the combiner gate stand-in, and tap 8 also with the PFD input
    # Each stand-in drains into its own source through a resistor. A drain tied straight to
    # the source makes the operating point singular, and a floating drain fails it at -40 C.
    loads = [(f"C{tap}", tap) for tap in TAPS] + [("FB", "TAP8N")]
    for name, tap in loads:
        lines.append(f"N{name}N D{name}N {tap} VSS VSS nmos_rvt l=20n nfin=2")
        lines.append(f"N{name}P D{name}P {tap} VDD VDD pmos_rvt l=20n nfin=2")
        lines.append(f"RD{name}N D{name}N VSS {{200*rspread}}")
        lines.append(f"RD{name}P D{name}P VDD {{200*rspread}}")

    # Start the bias nodes near their values
    lines += ["", ".options method=trap klu", ".nodeset v(VBN)=0.3 v(VBP)=0.4",
              f".tran 1p {stop:.4e}"]
    if period is None:
        lines.append(".meas tran dline trig v(TAP0P) val={vdd/2} rise=1 targ v(TAP8P) val={vdd/2} rise=1")
        for k in range(1, 9):
            lines.append(f".meas tran d{k} trig v(TAP{k - 1}P) val={{vdd/2}} rise=1 "
                         f"targ v(TAP{k}P) val={{vdd/2}} rise=1")
    else:
        lines.append(f".meas tran iline avg i(VDDL) from={stop - 2 * period:.4e} to={stop:.4e}")
        lines.append(".meas tran pline param='-iline*vdd'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(job):
    corner, band, bias, stop, period, workdir = job
    tag = f"{corner}_b{band}_{bias * 1e9:.0f}n" + ("" if period is None else f"_p{period * 1e12:.0f}")
    rundir = prepare(pathlib.Path(workdir) / tag, corner)
    deck = rundir / "tb_line.sp"
    deck.write_text(line_deck(band, bias, stop, period))
    found = measures(run(deck, rundir, allow=("singular matrix",)))
    return job, found


def delay_stop(corner, band):
    scale = {"tt": 1.0, "ss": 1.1, "ff": 0.95}[corner]
    return 0.6e-9 + 8 * 1.6 * 190e-12 * 1.12 ** band * scale


def main():
    parser = argparse.ArgumentParser(description="line delay by band, DAC end and corner")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--bands", default="0,1,2,3,4")
    parser.add_argument("--dir", default="build/line_sweep")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--power", help="band,I_B: only measure the line supply power with a 1 GHz input at tt")
    parser.add_argument("--out", default="build/line_sweep/line_sweep.json")
    args = parser.parse_args()
    corners = args.corners.split(",")
    bands = [int(value) for value in args.bands.split(",")]

    # Measure the supply power over the last two of six 1 GHz cycles
    if args.power:
        band, bias = args.power.split(",")
        job = ("tt", int(band), float(bias), 6e-9, 1e-9, args.dir)
        _, found = simulate(job)
        print(f"tt band {band} I_B {float(bias) * 1e6:.2f} uA, 1 GHz: "
              f"line_power_mw = {found['pline'] * 1e3:.3f}", flush=True)
        return

    # Queue the DAC ends at every corner and a 5% step about 25 uA at tt
    jobs = [(corner, band, bias, delay_stop(corner, band), None, args.dir)
            for corner in corners for band in bands for bias in DAC_ENDS]
    if "tt" in corners:
        jobs += [("tt", band, bias, delay_stop("tt", band), None, args.dir)
                 for band in bands for bias in (25e-6 / 1.025, 25e-6 * 1.025)]

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for (corner, band, bias, _, _, _), found in pool.map(simulate, jobs):
            results[f"{corner} {band} {bias:.4e}"] = found
            print(f"{corner} band {band} I_B {bias * 1e6:.2f} uA: line {found['dline'] * 1e12:.1f} ps, "
                  f"cell {found['dline'] / 8 * 1e12:.1f} ps", flush=True)

    # Tabulate cell delay, band ratios and overlaps
    table = {}
    for corner in corners:
        for band in bands:
            slow = results[f"{corner} {band} {DAC_ENDS[0]:.4e}"]["dline"] / 8
            fast = results[f"{corner} {band} {DAC_ENDS[1]:.4e}"]["dline"] / 8
            table[(corner, band)] = (fast, slow)
    print("corner band  fast_ps  slow_ps  fout_GHz_range  ratio_to_prev  overlap_pct")
    for corner in corners:
        for band in bands:
            fast, slow = table[(corner, band)]
            text = f"{corner:6s} {band:4d} {fast * 1e12:8.1f} {slow * 1e12:8.1f}   " \
                   f"{4 / (8 * slow) / 1e9:.2f}-{4 / (8 * fast) / 1e9:.2f}"
            if (corner, band - 1) in table:
                previous = table[(corner, band - 1)]
                text += f"   {fast / previous[0]:.3f}   {100 * (previous[1] / fast - 1):.1f}"
            print(text, flush=True)
    if "tt" in corners:
        for band in bands:
            low = results[f"tt {band} {25e-6 / 1.025:.4e}"]["dline"]
            high = results[f"tt {band} {25e-6 * 1.025:.4e}"]["dline"]
            local = -np.log(high / low) / np.log(1.025 ** 2)
            fast, slow = table[("tt", band)]
            ends = np.log(slow / fast) / np.log(DAC_ENDS[1] / DAC_ENDS[0])
            print(f"tt band {band}: sensitivity -dln(delay)/dln(I_B) = {local:.3f} at 25 uA, "
                  f"{ends:.3f} over the DAC range", flush=True)
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(json.dumps(results, indent=1))


if __name__ == "__main__":
    main()
