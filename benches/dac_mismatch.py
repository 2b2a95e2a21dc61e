#!/usr/bin/env python3
# Bias DAC mismatch bench
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.kielo_bench import BenchError, figure, metered_run  # noqa: E402
from benches.mismatch import (SEEDS, SIGMA_ONE_FIN, NetlistError, draws, flatten,  # noqa: E402
                              offset_subcircuit, subcircuits)
from benches.spicerun import CORNERS, SimulationError, prepare  # noqa: E402

BITS = 8
CODES = 1 << BITS
BAND = 0
SUBCKT = "kielo_bias_sample"
PORTS = ["vc", *(f"d{k}" for k in range(BITS)), "band1", "band2", "band3", "band4", "en", "vbn", "vbp", "icp",
         "vmid", "vhi", "vlo", "vdd", "vss"]

# Device whose drain current is the DAC's output into VBN
SENSED = "np2"
SENSE_NET = "vbn_sense"

# Sweep points from one code to the next
SWEEP_STEP = 0.0625

# Budget of one step, as a share of the current at its code
STEP_SHARE_BUDGET = 0.26
SIGMAS = 3

DECK = """* KIELO bias DAC mismatch sample
.include header.spice
.include {flat}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{bands}
{codes}

* VC sits on VMID, and the bias's own diodes load VBN and VBP
vsense {sense} vbn 0
xbias vmid d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 en vbn vbp icp vmid vhi vlo vdd 0 {sense}
+ {subckt}

* One LSB is about 0.2 % of the sensed current, so the default reltol of 1e-3 would blur the steps
.options reltol=1e-4 abstol=1e-13 vntol=1e-8 itl2=500

.control
dc vcode 0 {last} {step}
wrdata currents.txt i(vsense)
.endc
.end
"""


def progress(text):
    print(f"[dac_mismatch] {text}", file=sys.stderr, flush=True)


def code_lines():
    """One swept source for the code and a bit source for each of D0 to D7.

    One DC sweep starts every point from the last one's solution, which costs far less than an
    operating point from zero at every code. The bits move as ramps over the middle half of the
    way from one code to the next, because a bit that jumps within one sweep point left Newton
    without a solution at some codes. At whole codes every bit sits at 0 or VDD.
    """
    whole = "floor(v(code) + 1e-6)"
    share = f"min(max(2 * (v(code) - {whole}) - 0.5, 0), 1)"
    lines = ["vcode code 0 0"]
    for bit in range(BITS):
        now = f"(floor({whole} / {1 << bit}) - 2 * floor({whole} / {2 << bit}))"
        later = f"(floor(({whole} + 1) / {1 << bit}) - 2 * floor(({whole} + 1) / {2 << bit}))"
        lines.append(f"bd{bit} d{bit} 0 v = {{vdd}} * ({now} + ({later} - {now}) * {share})")
    return "\n".join(lines)


def sensed_netlist(library, offsets):
    """kielo_bias flattened, NP2's drain brought out on its own port, each device offset."""
    lines = flatten("kielo_bias", library, PORTS)
    found = [words for words in lines if words[0] == SENSED]
    if len(found) != 1 or found[0][1] != "vbn":
        raise NetlistError(f"kielo_bias has no single {SENSED.upper()} with its drain on VBN")
    found[0][1] = SENSE_NET
    return offset_subcircuit(SUBCKT, [*PORTS, SENSE_NET], lines, offsets)


def currents(table):
    """The sensed current at every code, from the sweep's wrdata table (code and current a line)."""
    found = {}
    for line in table.splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        try:
            code, current = float(words[0]), float(words[1])
        except ValueError:
            continue
        if abs(code - round(code)) < 1e-6:
            found[int(round(code))] = current
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise BenchError(f"{len(missing)} codes printed no current, the first {missing[0]}")
    return np.array([found[code] for code in range(CODES)])


def step_figures(current):
    """LSB, step errors in LSB, the worst step, its code, and the steps of the wrong sign."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise BenchError(f"{current.size} currents, need {CODES}")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise BenchError(f"the current does not rise over the codes (LSB {lsb:.3e} A)")
    steps = np.diff(current)
    errors = steps / lsb - 1
    worst = int(np.argmax(np.abs(errors)))
    shares = np.abs(steps) / current[:-1] * 100
    share_code = int(np.argmax(shares))
    return dict(first=float(current[0]), last=float(current[-1]), lsb=lsb, errors=errors, worst=float(errors[worst]), worst_code=worst,
                wrong_sign=int(np.sum(steps < 0)), share=float(shares[share_code]), share_code=share_code)


def carries():
    """Codes k whose step to k + 1 carries into bit 1 and up, lowest first."""
    return [(1 << bit) - 1 for bit in range(1, BITS)]


def sample_summary(results):
    """Figures over the seeded samples: worst step, carry spreads and the largest step share."""
    if len(results) < 2:
        raise BenchError("the figures need at least two samples")
    errors = np.array([result["errors"] for result in results])
    worst = max(results, key=lambda result: abs(result["worst"]))
    summary = dict(samples=len(results), worst_step_lsb=worst["worst"], worst_step_code=worst["worst_code"],
                   wrong_sign_samples=sum(result["wrong_sign"] > 0 for result in results),
                   wrong_sign_steps_max=max(result["wrong_sign"] for result in results))

    # Spread of each carry, and the worst carry's 3-sigma step
    estimates = {}
    for code in carries():
        mean = float(np.mean(errors[:, code]))
        sigma = float(np.std(errors[:, code], ddof=1))
        summary[f"carry{code + 1}_mean_lsb"] = mean
        summary[f"carry{code + 1}_sigma_lsb"] = sigma
        estimates[code] = abs(mean) + SIGMAS * sigma
    code = max(estimates, key=estimates.get)
    summary["carry_3sigma_lsb"] = estimates[code]
    summary["carry_3sigma_code"] = code

    # Same over every step, for the carries of the unary segments
    spreads = np.abs(np.mean(errors, axis=0)) + SIGMAS * np.std(errors, axis=0, ddof=1)
    code = int(np.argmax(spreads))
    summary["step_3sigma_lsb"] = float(spreads[code])
    summary["step_3sigma_code"] = code
    share = max(results, key=lambda result: result["share"])
    summary["step_share_max_pct"] = share["share"]
    summary["step_share_max_code"] = share["share_code"]
    summary["step_share_budget_pct"] = STEP_SHARE_BUDGET
    return summary


class Bench:
    def __init__(self, corner, temp, folder):
        self.corner = corner
        self.vdd = CORNERS[corner]["vdd"]
        self.temp = CORNERS[corner]["temp"] if temp is None else temp
        default = ROOT / "build" / "dac_mismatch" / f"{corner}_{self.temp:+.0f}C"
        self.folder = pathlib.Path(folder or default)
        self.cpu = 0.0
        self.devices = 0

    def sample(self, name, seed):
        """Sweep every code of one sample (seed None for the clean bias) and return its currents."""
        folder = prepare(self.folder / name, self.corner, self.temp, self.vdd)
        library = subcircuits((folder / "cells.spice").read_text())
        netlist, self.devices = sensed_netlist(library, None if seed is None else draws(seed))
        source = "clean" if seed is None else f"seed {seed}, {SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin"
        (folder / "bias_flat.spice").write_text(
            f"* Generated by benches/dac_mismatch.py: kielo_bias, flattened ({source})\n" + netlist)
        bands = "\n".join(f"vband{k} band{k} 0 {{{'vdd' if BAND >= k else '0'}}}" for k in range(1, 5))
        deck = folder / "sample.sp"
        deck.write_text(DECK.format(flat="bias_flat.spice", bands=bands, codes=code_lines(), sense=SENSE_NET,
                                    subckt=SUBCKT, last=CODES - 1, step=SWEEP_STEP))
        table = folder / "currents.txt"
        table.unlink(missing_ok=True)
        metered_run(self, deck, folder)
        if not table.is_file():
            raise BenchError(f"{table} was not written")
        return currents(table.read_text())


def report(label, result):
    progress(f"{label}: LSB {result['lsb'] * 1e9:.2f} nA, worst step {result['worst']:+.2f} LSB at "
             f"{result['worst_code']} to {result['worst_code'] + 1}, {result['wrong_sign']} steps of the wrong "
             f"sign, largest step {result['share']:.3f} % of I")


def main():
    parser = argparse.ArgumentParser(description="seeded threshold mismatch of the bias DAC over every code")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--samples", type=int, default=len(SEEDS), help="first samples of the seed list to run")
    parser.add_argument("--dir")
    args = parser.parse_args()
    if not 2 <= args.samples <= len(SEEDS):
        parser.error(f"--samples must lie in 2 to {len(SEEDS)}")
    bench = Bench(args.corner, args.temp, args.dir)
    progress(f"bias DAC at {bench.corner}, {bench.vdd} V, {bench.temp} C, band {BAND}, VC at VMID, "
             f"clean and {args.samples} samples, in {bench.folder}")
    try:
        clean = step_figures(bench.sample("clean", None))
        report("clean", clean)
        results = []
        for index, seed in enumerate(SEEDS[:args.samples]):
            results.append(step_figures(bench.sample(f"sample_{index:02d}", seed)))
            report(f"sample {index:2d} (seed {seed})", results[-1])
            progress(f"{index + 1} of {args.samples} samples, {bench.cpu:.0f} s of CPU so far")
        if len(results) != args.samples:
            raise BenchError(f"{len(results)} samples of {args.samples}")
        summary = sample_summary(results)
    except (BenchError, SimulationError, NetlistError, ValueError) as error:
        progress(f"failed: {error}")
        return 1

    # Print the figures
    figure("temp_c", bench.temp)
    figure("band", BAND)
    figure("devices_with_offsets", bench.devices)
    figure("clean_lsb_na", clean["lsb"] * 1e9)
    figure("clean_worst_step_lsb", clean["worst"])
    figure("clean_worst_step_code", clean["worst_code"])
    figure("clean_wrong_sign_steps", clean["wrong_sign"])
    figure("clean_i_code0_ua", clean["first"] * 1e6)
    figure("clean_i_code255_ua", clean["last"] * 1e6)
    for index, result in enumerate(results):
        figure(f"s{index:02d}_lsb_na", result["lsb"] * 1e9)
        figure(f"s{index:02d}_worst_step_lsb", result["worst"])
        figure(f"s{index:02d}_worst_step_code", result["worst_code"])
        figure(f"s{index:02d}_wrong_sign_steps", result["wrong_sign"])
    for name, value in summary.items():
        figure(name, value)
    figure("cpu_s", bench.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
