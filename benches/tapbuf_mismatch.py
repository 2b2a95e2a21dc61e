#!/usr/bin/env python3
# Tap buffer and combiner mismatch bench
import argparse
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

SIGMA_ONE_FIN = 0.025
SEEDS = [20261220 + 7919 * index for index in range(30)]
TEMPERATURES = (-40.0, 125.0)
CORNER = "ss"

# Taps of a line locked at 600 MHz
# Tap k rises on P and falls on N at k/8 of the period, and the edges cross mid-rail at about
# 2 mV/ps from a line tap's own load.
PERIOD = 1 / 600e6
SLEW = 2e-3 / 1e-12
START = 0.2e-9
MEASURED = 1
STOP = START + 2.3 * PERIOD
STEP = 1e-12

# Buffers on the combiner's path, with the edge each one passes
PATH = [(k, "n" if k % 2 == 0 else "p") for k in range(9)]
EDGES = {"n": "fall", "p": "rise"}

DECK = """* Tap buffer mismatch sample
.include header.spice
.include cells.spice
.include sample.spice
.param tper={period:.6e} tramp={ramp:.6e} tstart={start:.6e}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}

* drive the taps through a line tap's load
.subckt tapsource P N
.param k=0
Vp sp 0 PULSE(0 {{vdd}} {{tstart+k*tper/8-tramp/2}} {{tramp}} {{tramp}} {{tper/2-tramp}} {{tper}})
Vn sn 0 PULSE({{vdd}} 0 {{tstart+k*tper/8-tramp/2}} {{tramp}} {{tramp}} {{tper/2-tramp}} {{tper}})
Rp sp P {{100*rspread}}
Rn sn N {{100*rspread}}
Cp P 0 {{300f*cspread}}
Cn N 0 {{300f*cspread}}
.ends tapsource
{sources}

xcomb tap0p tap1p tap2p tap3p tap4p tap5p tap6p tap7p tap8p
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki buf0n buf8n vdd 0 {subckt}
xobuf cki en ckout vdd 0 kielo_obuf
cspine ckout 0 {{50f*cspread}}

* load BUF0N and BUF8N with the PFD's input inverters
npfd0n pfd0 buf0n 0 0 nmos_rvt l=20n nfin=4
npfd0p pfd0 buf0n vdd vdd pmos_rvt l=20n nfin=4
cpfd0 pfd0 0 {{0.6f*cspread}}
npfd8n pfd8 buf8n 0 0 nmos_rvt l=20n nfin=4
npfd8p pfd8 buf8n vdd vdd pmos_rvt l=20n nfin=4
cpfd8 pfd8 0 {{0.6f*cspread}}

* start from the levels before the first edge
.ic v(tap0p)=0 v(tap1p)=0 v(tap2p)=0 v(tap3p)=0 v(tap4p)=0 v(tap5p)=0 v(tap6p)=0 v(tap7p)=0 v(tap8p)=0
+ v(tap0n)={{vdd}} v(tap1n)={{vdd}} v(tap2n)={{vdd}} v(tap3n)={{vdd}} v(tap4n)={{vdd}} v(tap5n)={{vdd}}
+ v(tap6n)={{vdd}} v(tap7n)={{vdd}} v(tap8n)={{vdd}} v(xcomb.pair01)={{vdd}} v(xcomb.pair23)={{vdd}} v(cki)=0
{buffers}
+ v(xobuf.ab)={{vdd}} v(xobuf.b1)=0 v(xobuf.b2)={{vdd}} v(ckout)=0 v(en)={{vdd}} v(pfd0)=0 v(pfd8)=0
+ v(buf0n)={{vdd}} v(buf8n)={{vdd}}

* Start without an operating point, because gmin and source stepping fail on some cold samples
.options method=trap
.tran 1p {stop:.6e} 0 {step:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {vectors}
quit
.endc
.end
"""


def progress(text):
    print(f"[tapbuf] {text}", file=sys.stderr, flush=True)


def tap_name(k, side):
    return f"tap{k}{side}"


def buffer_name(k, side):
    name = f"buf{k}{side}"
    return name if name in ("buf0n", "buf8n") else f"xcomb.{name}"


def vectors():
    names = ["v(cki)"]
    for k, side in PATH:
        names += [f"v({tap_name(k, side)})", f"v({buffer_name(k, side)})"]
    return names


# Sampling

def combiner_text(cells):
    """The kielo_combiner subcircuit from the run's cell netlist."""
    match = re.search(r"(?ims)^\.subckt\s+kielo_combiner\b.*?^\.ends\b[^\n]*", cells)
    if not match:
        raise SimulationError("the cell netlist has no kielo_combiner subcircuit")
    return match.group(0)


def sample_subckt(text, rng, name, only=None):
    """The subcircuit renamed, with a threshold offset of 25 mV over root nfin on every device.

    With only set, devices whose names do not match it keep their draw but get no offset, so the
    samples stay the same parts.
    """
    lines, count = [], 0
    for line in text.splitlines():
        if re.match(r"(?i)^\.subckt\s", line):
            line = re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{name}", line)
        elif re.match(r"(?i)^\.ends", line):
            line = f".ends {name}"
        elif line[:1] and line[0] in "Nn":
            body, _, _ = line.partition("$")
            fins = re.search(r"(?i)\bnfin=(\d+)", body)
            if not fins:
                raise SimulationError(f"device without nfin: {line}")
            offset = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1))))
            if only and not re.fullmatch(only, body.split()[0], flags=re.IGNORECASE):
                offset = 0.0
            line = f"{body.rstrip()} delvtrand={offset:.6e}"
            count += 1
        lines.append(line)
    if not count:
        raise SimulationError("no devices in the combiner")
    return "\n".join(lines) + "\n", count


# Measurement

def edge_after(time, signal, level, edge, after):
    """The first crossing of level in the given direction at or after a time."""
    times = measure.crossings(time, signal, level, edge)
    times = times[times >= after]
    if not times.size:
        raise measure.MeasureError(f"no {edge} crossing after {after:.4e} s")
    return float(times[0])


def buffer_delays(wave, vdd, period=PERIOD, start=START, measured=MEASURED):
    """Delay of every buffer on the combiner's path, its tap's mid-rail crossing to its own."""
    missing = [name for name in ["time", *vectors()[1:]] if name not in wave]
    if missing:
        raise measure.MeasureError(f"no wave for {' '.join(missing)}")
    time = wave["time"]
    delays = []
    for k, side in PATH:
        nominal = start + (measured + k / 8) * period
        edge = EDGES[side]
        tap = edge_after(time, wave[f"v({tap_name(k, side)})"], vdd / 2, edge, nominal - period / 8)
        if tap > nominal + period / 8:
            raise measure.MeasureError(f"tap {k}{side} crosses {(tap - nominal) * 1e12:.0f} ps late")
        out = edge_after(time, wave[f"v({buffer_name(k, side)})"], vdd / 2, edge, tap)
        if out - tap > period / 8:
            raise measure.MeasureError(f"buffer {k}{side} takes {(out - tap) * 1e12:.0f} ps")
        delays.append(out - tap)
    return np.array(delays)


def skew_share(delays):
    """The buffers' part of the tap 4 error once the loop has put BUF8N one period after BUF0N."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape[-1] != 9:
        raise measure.MeasureError(f"need nine buffer delays, have {delays.shape[-1]}")
    return delays[..., 4] - (delays[..., 0] + delays[..., 8]) / 2


def cycle_duties(time, cki, vdd, delays, period=PERIOD, start=START, measured=MEASURED):
    """Duty of the four output cycles of the measured period, each high time over a quarter period.

    The loop moves the line until BUF8N falls one period after BUF0N, so the taps close up by
    (b8 - b0) over eight cells and each high time, one cell long, by an eighth of that.
    """
    first = start + measured * period - period / 16
    rises = measure.crossings(time, cki, vdd / 2, "rise")
    falls = measure.crossings(time, cki, vdd / 2, "fall")
    rises = rises[rises >= first]
    if rises.size < 4:
        raise measure.MeasureError(f"only {rises.size} CKI rises in the measured period")
    correction = (delays[8] - delays[0]) / 8
    duties = []
    for rise in rises[:4]:
        after = falls[falls > rise]
        if not after.size or after[0] - rise > period / 4:
            raise measure.MeasureError(f"no CKI fall within a quarter period of {rise:.4e} s")
        duties.append((after[0] - rise - correction) / (period / 4) * 100)
    return np.array(duties)


def rms(values):
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values")
    return float(np.sqrt(np.mean(values ** 2)))


def summary(clean, samples):
    """Delay error of each buffer, the tap 4 share and the duty spread of each cycle."""
    delays = np.array([sample["delays"] for sample in samples])
    duties = np.array([sample["duties"] for sample in samples])
    if len(samples) < 2:
        raise measure.MeasureError("need at least two samples")
    errors = delays - clean["delays"]
    result = {"delay_rms_ps": [rms(errors[:, index]) * 1e12 for index in range(9)],
              "tap4_skew_rms_ps": rms(skew_share(delays) - skew_share(clean["delays"])) * 1e12,
              "duty_sigma_pct": [float(np.std(duties[:, cycle], ddof=1)) for cycle in range(4)],
              "duty_clean_pct": [float(value) for value in clean["duties"]]}
    result["duty_worst_pct"] = float(measure.worst((duties - 50).ravel()))
    return result


# Runs

def preset_levels():
    """Levels of the combiner's inner nodes before the first edge, in groups of a few.

    The stack nodes of the off first-stage pairs are held only by leakage, so they start at the
    rail of their on neighbour and settle within the first period.
    """
    groups = []
    for k in range(9):
        for side, bx, buf, inverter in (("p", "{vdd}", "0", "{vdd}"), ("n", "0", "{vdd}", "0")):
            group = [(f"bx{k}{side}", bx), (f"ns{k}{side}", "0"), (f"ps{k}{side}", "{vdd}")]
            group.append((f"buf{k}{side}", buf) if f"{k}{side}" not in ("0n", "8n") else None)
            group.append((f"pi{k}{side}", inverter) if f"{k}{side}" not in ("0n", "8n") else None)
            groups.append([item for item in group if item])
    gates = [(f"pulse{j}", "0") for j in range(4)] + [(f"dummy{j}", "0") for j in range(4)]
    stacks = [(f"stack{j}", "{vdd}") for j in range(4)] + [(f"dstack{j}", "{vdd}") for j in range(4)]
    rest = [("dummyt8", "0"), ("dstackt8", "{vdd}"), ("merget8", "{vdd}"), ("dummyt0", "{vdd}"),
            ("pstack01a", "{vdd}"), ("pstack01b", "{vdd}"), ("pstack23a", "{vdd}"), ("pstack23b", "{vdd}"),
            ("nstacka", "0"), ("nstackb", "0")]
    groups += [gates, stacks, rest]
    return groups


def simulate(temp, seed, only=None):
    label = f"t{temp:+.0f}_" + ("clean" if seed is None else f"s{seed}")
    rundir = ROOT / "build" / "tapbuf_mismatch" / label
    prepare(rundir, CORNER, temp=temp)
    cells = (rundir / "cells.spice").read_text()
    if seed is None:
        (rundir / "sample.spice").write_text("* clean\n")
        subckt = "kielo_combiner"
    else:
        subckt = "kielo_combiner_sample"
        text, _ = sample_subckt(combiner_text(cells), np.random.default_rng(seed), subckt, only)
        (rundir / "sample.spice").write_text(text)
    vdd = CORNERS[CORNER]["vdd"]
    sources = "\n".join(f"xt{k} tap{k}p tap{k}n tapsource k={k}" for k in range(9))
    buffers = "\n".join("+ " + " ".join(f"v(xcomb.{node})={level}" for node, level in group)
                        for group in preset_levels())
    deck = DECK.format(period=PERIOD, ramp=vdd / SLEW, start=START, sources=sources, buffers=buffers, subckt=subckt,
                       stop=STOP, step=STEP, vectors=" ".join(vectors()))
    (rundir / "sample.sp").write_text(deck)
    run(rundir / "sample.sp", rundir)
    wave = measure.read_wrdata(rundir / "waves.txt", vectors())
    delays = buffer_delays(wave, vdd)
    duties = cycle_duties(wave["time"], wave["v(cki)"], vdd, delays)
    return dict(label=label, delays=delays, duties=duties)


def main():
    parser = argparse.ArgumentParser(description="tap buffer and combiner mismatch at ss, hot and cold")
    parser.add_argument("--samples", type=int, default=len(SEEDS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="offsets only on devices whose names match this pattern, for example NB.*")
    args = parser.parse_args()
    seeds = SEEDS[:args.samples]

    # run the clean parts and the samples, two decks at a time
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {(temp, seed): pool.submit(simulate, temp, seed, args.only) for temp in TEMPERATURES
                for seed in [None, *seeds]}
        try:
            for (temp, seed), job in jobs.items():
                results[temp, seed] = job.result()
                progress(f"{results[temp, seed]['label']}: duty "
                         + " ".join(f"{value:.2f}" for value in results[temp, seed]["duties"]) + " %")
        except (SimulationError, measure.MeasureError) as error:
            print(f"tapbuf_mismatch: {error}", file=sys.stderr)
            return 1

    # print the figures of each temperature
    for temp in TEMPERATURES:
        result = summary(results[temp, None], [results[temp, seed] for seed in seeds])
        tag = "cold" if temp < 0 else "hot"
        print(f"\nss, {temp:+.0f} C, {len(seeds)} samples")
        for (k, side), value in zip(PATH, result["delay_rms_ps"]):
            print(f"buffer_{k}{side}_delay_rms_ps_{tag} = {value:.4f}")
        print(f"tap4_skew_buffers_rms_ps_{tag} = {result['tap4_skew_rms_ps']:.4f}")
        for cycle in range(4):
            print(f"duty_clean_cycle{cycle}_pct_{tag} = {result['duty_clean_pct'][cycle]:.3f}")
        for cycle in range(4):
            print(f"duty_sigma_cycle{cycle}_pct_{tag} = {result['duty_sigma_pct'][cycle]:.4f}")
        print(f"duty_worst_offset_pct_{tag} = {result['duty_worst_pct']:+.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
