#!/usr/bin/env python3
# KIELO block and loop benches
import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.device_offsets import PUMP_SEEDS, OffsetError, offset_cells  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from benches import plot_results  # noqa: E402

CODE_BASE = 384
CODE_TOP = 255
BANDS = 5
SPINE_CAP = "50f"
REF_START = 3e-9

# Settling of the loop
SETTLE_TOLERANCE = 5e-12
SETTLED_LIMIT = 1e-12
RUN_MARGIN = 0.3e-12
RUN_SAFETY = 1.25
WAKE_LATENCY = 3
MIN_CYCLES = 30
MAX_CYCLES = 90
FIRST_CHECK = 16
CHECK_STEP = 2

# Tuning runs
TUNING_CEILING = 5e-12
FINE_CEILING = 2e-12
CEILINGS = (TUNING_CEILING, 3e-12, FINE_CEILING)
QUIET_STEPS = (5e-12, 2e-12)
QUIET_TIME = 12e-9
TUNING_START = 0.2e-9
LOOP_CEILING = 3e-12
METHOD = "trap"
LONGEST = 1.35
EXPECTED_MARGIN = 1.15
GATED_EDGES = 1
STEADY_TOLERANCE = 0.5e-12
END_TOLERANCE = 1e-3
VC_STEP = 0.02
RELATIVE_GAIN_GUESS = 0.5
MAX_CANDIDATES = 6

# First guess of the band ends
# Each band is BAND_STEP slower than the one below it and each band's code 0 end is BAND_SPAN
# slower than its code 255 end. One probe edge scales this shape at the run's own condition. Only
# the periods of the first band-end runs and the first candidates of the searches come from it,
# and an end whose delay lands more than PERIOD_TOLERANCE off its period runs again at its delay.
BAND_STEP = 1.21
BAND_SPAN = 1.53
PROBE_BAND = 2
PROBE_CODE = CODE_TOP
PROBE_STRETCH = 1.0
PERIOD_TOLERANCE = 0.05
END_RUNS = 3
DEAD_STRETCH = 2.0
UNSTEADY_SETTLE = 3

# Code 0 delay over code 255 delay of a band, for the periods of the code 0 ends
# The measured spans lie between 1.447 (ff, 125 C) and 1.564 (ss, -40 C, 0.735 V), so 1.50 puts
# every code 0 end within 4.3 % of its period. BAND_SPAN, the shape of the wake search's first
# guess, stays at the typical 1.53, so the loop's candidates do not move.
END_SPAN = 1.50

# Supply and temperature ranges of the drift runs
VDD_RANGE = (0.665, 0.735)
TEMP_RANGE = (-40.0, 125.0)

# Reference range, the search's band move and the share of the headroom the drift may use
REFERENCE_RANGE = (6e8, 1e9)
MOVE_THRESHOLD = 0.08
DRIFT_SHARE = 0.75


def shaped_plan(band, code, delay):
    """Delays of every band end, scaled from one measured band and code through the band shape."""
    if not delay > 0:
        raise BenchError(f"probe delay {delay} is not positive")
    relative = delay_at([(0, 1.0), (CODE_TOP, 1 / BAND_SPAN)], code) * BAND_STEP ** band
    scale = delay / relative
    return {other: (scale * BAND_STEP ** other, scale * BAND_STEP ** other / BAND_SPAN) for other in range(BANDS)}


# Start and ceiling of the first tuning run at a corner and temperature
# The operating point fails at -40 C, in every band at ff and in some at ss
# (doc/failures/line-ff-operating-point.md), so cold runs begin from a quiet start of 5 ps steps.
# It converges at 25 and 125 C, also at ff, so warm runs begin there and fall back to a quiet start
# only where it fails. At ff the 5 ps ceiling stops the band-end transient at code 0, where 3 ps
# runs. The blocks bench at ff read the same figures as with 2 ps quiet steps and took 248 s of one
# core against 385 s.
COLD = 0.0
KNOWN_CEILINGS = {"ff": CEILINGS[1]}


def known_start(corner, temp):
    """Quiet-start step (None for the operating point) and step ceiling of a first tuning run."""
    return (QUIET_STEPS[0] if temp < COLD else None), KNOWN_CEILINGS.get(corner, TUNING_CEILING)


# Edges that settle the line after a band and period step while it runs, by corner and DAC end
# On the coupled line with the diode-referenced bias a band step settles within two edges at every
# corner and DAC end, so each DAC end runs as one transient through the bands.
BAND_STEP_SETTLE = {"tt": {0: 2, CODE_TOP: 2}, "ss": {0: 2, CODE_TOP: 2}, "ff": {0: 2, CODE_TOP: 2}}


def band_step_settle(corner, code):
    """Settling edges after a band step at a DAC end, or None where each band end runs alone."""
    return BAND_STEP_SETTLE.get(corner, {}).get(code)


# SIGNOFF_ variables that a sign-off run must set, by bench
REQUIRED = {"blocks": ("CORNER", "VDD", "TEMP", "CSPREAD", "RSPREAD", "FREF", "DIR"),
            "range": ("CORNER", "VDD", "TEMP", "CSPREAD", "RSPREAD", "FREF", "DIR"),
            "gains": ("CORNER", "VDD", "TEMP", "CSPREAD", "RSPREAD", "FREF", "DIR"),
            "loop": ("CORNER", "VDD", "TEMP", "CSPREAD", "RSPREAD", "FREF", "WAKE_ERROR_PS", "DIR")}


class BenchError(RuntimeError):
    pass


class LineStill(BenchError):
    """Tap 8 passes no edge at all."""


def progress(text):
    # Progress goes to stderr so that only figures appear as `name = number` on stdout.
    print(f"[kielo] {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Setting:
    """Corner, supply and conditions of one bench run, from signoff's variables or the command line."""

    def __init__(self, args, env=None):
        env = os.environ if env is None else env
        self.signoff = bool(env.get("SIGNOFF_HEADER"))
        if self.signoff:
            missing = [f"SIGNOFF_{name}" for name in REQUIRED[args.bench] if not env.get(f"SIGNOFF_{name}")]
            if missing:
                raise BenchError("sign-off run without " + ", ".join(missing))
            values = {name: env[f"SIGNOFF_{name}"] for name in REQUIRED[args.bench]}
        else:
            base = CORNERS[args.corner]
            values = dict(CORNER=args.corner, VDD=base["vdd"], TEMP=base["temp"], CSPREAD=base["cspread"],
                          RSPREAD=base["rspread"], FREF=args.fref, WAKE_ERROR_PS=args.wake_error, DIR=args.dir)
            if getattr(args, "temp", None) is not None:
                values["TEMP"] = args.temp
            if getattr(args, "vdd", None) is not None:
                values["VDD"] = args.vdd
        try:
            self.corner = str(values["CORNER"])
            self.vdd = float(values["VDD"])
            self.temp = float(values["TEMP"])
            self.cspread = float(values["CSPREAD"])
            self.rspread = float(values["RSPREAD"])
            self.fref = float(values["FREF"])
            self.wake_error = float(values.get("WAKE_ERROR_PS", 0.0)) * 1e-12
        except ValueError as error:
            raise BenchError(f"bad run setting: {error}") from None
        default = ROOT / "build" / "bench" / f"{args.bench}_{self.corner}_{self.fref / 1e6:.0f}MHz"
        if not self.signoff and (self.temp, self.vdd) != (CORNERS[self.corner]["temp"], CORNERS[self.corner]["vdd"]):
            default = default.with_name(default.name + f"_{self.temp:+.0f}C_{self.vdd * 1e3:.0f}mV")
        if args.bench == "loop":
            default = default.with_name(default.name + f"_{self.wake_error * 1e12:+.0f}ps")
        self.pump_sample = getattr(args, "pump_sample", None)
        if self.pump_sample is not None:
            default = default.with_name(default.name + f"_s{self.pump_sample:02d}")
        self.folder = pathlib.Path(values["DIR"] or default)
        self.cpu = 0.0
        self.fallback = known_start(self.corner, self.temp)

    def simulate(self, name, text, allow=(), condition=None, seed=None):
        """Write one deck in its own folder, run it, and return the folder and the log.

        condition moves the run's temperature or supply, as {"temp": ..., "vdd": ...}. seed puts
        seeded threshold offsets on every device of the PFD and pump in this deck's cells.spice.
        """
        folder = prepare(self.folder / name, self.corner, self.temp, self.vdd)
        if condition:
            header = folder / "header.spice"
            header.write_text(retarget_header(header.read_text(), **condition))
        if seed is not None:
            cells = folder / "cells.spice"
            offset, counts = offset_cells(cells.read_text(), seed)
            cells.write_text(offset)
            progress(f"{name}: offsets of seed {seed} on " + ", ".join(f"{count} devices of {cell}"
                                                                      for cell, count in counts.items()))
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        return folder, metered_run(self, deck, folder, allow)


def retarget_header(text, temp=None, vdd=None):
    """The header with its .temp line and its vdd parameter replaced where given.

    Each must occur exactly once, so a header of another shape fails rather than runs at the
    corner's own condition.
    """
    changes = [(r"(?im)^\.temp[ \t]+\S+[ \t]*$", temp, ".temp {:g}"),
               (r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", vdd, ".param vdd={:g}")]
    for pattern, value, line in changes:
        if value is None:
            continue
        count = len(re.findall(pattern, text))
        if count != 1:
            raise BenchError(f"header has {count} lines for {line.format(value)!r}, need exactly one")
        text = re.sub(pattern, line.format(value), text)
    return text


def metered_run(owner, deck, folder, allow=()):
    """Run a deck and add its CPU seconds to owner.cpu, whether it completes or not."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return run(deck, folder, allow=allow)
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        owner.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def quiet_retry(quiet, error):
    """The quiet-start step to run a failed deck again with, and why, or None where it cannot help.

    A failed operating point is found again from a quiet transient, and a quiet transient that
    stopped is made again with the next finer step.
    """
    message = str(error).lower()
    quieter = [step for step in QUIET_STEPS if quiet and step < quiet]
    if "op failed" in message and not quiet:
        return QUIET_STEPS[0], "no operating point, running again from a quiet transient"
    if "transient op failed" in message and quieter:
        return quieter[0], f"quiet start stopped, running again with {quieter[0] * 1e12:g} ps steps"
    return None


def code_sources(band, code, prefix="v"):
    lines = [f"{prefix}band{k} band{k} 0 {{{'vdd' if band >= k else '0'}}}" for k in range(1, 5)]
    lines += [f"{prefix}d{k} d{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(8)]
    return "\n".join(lines)


def reference_source(period, delay=0.2e-9):
    return (f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})\n"
            "rref refsrc ref 100")


# Open-line deck of the line benches (spacing and edge history), which add their own measures
LINE_DECK = """* KIELO line tuning point
.include header.spice
.include cells.spice
.include levels.spice
{supply}
{reference}
ven line_en 0 {{vdd}}
vbias bias_en 0 {{vdd}}
{codes}
evc vc 0 vmid 0 1
vdvc vcx vc {offset:.6g}
xref ref line_en tap0p tap0n refo refob vbn vbp vdd 0 kielo_refbuf
xline tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp band1 band2 band3 band4 vdd 0 kielo_line
xcomb tap0p tap1p tap2p tap3p tap4p tap5p tap6p tap7p tap8p
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki buf0n buf8n vdd 0 kielo_combiner
xpfd buf0n buf8n 0 up upb dn dnb vdd 0 kielo_pfd
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
xcpl up upb dn dnb icp 0 0 vmid vcx vdd 0 kielo_cp

.options method=trap
.tran 1p {stop:.6g} 0 {step} {start_mode}
.meas tran delay trig v(tap0p) val={{vdd/2}} rise={edge} td={start:.6g} targ v(tap8p) val={{vdd/2}} rise={edge} td={start:.6g}
.end
"""


# Line with its real loads in segments of fixed band, code and VC
# The combiner drives the spine buffer as in kielo_dll. An open CKI overshoots VDD by about
# 40 mV at ff and -40 C, and the transient then stopped on its time step at 3, 4 and 5 ps ceilings,
# which left only 2 ps. With the buffer, 3 ps runs there and reads within 0.4 ps of 2 ps, where
# 4 ps read up to 1.7 ps long.
TUNING_DECK = """* KIELO line tuning run
.include header.spice
.include cells.spice
.include levels.spice
{supply}
{reference}
ven line_en 0 {enable}
vbias bias_en 0 {{vdd}}
{codes}
evc vc 0 vmid 0 1
vdvc vcx vc {offset}
xref ref line_en tap0p tap0n refo refob vbn vbp vdd 0 kielo_refbuf
xline tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp band1 band2 band3 band4 vdd 0 kielo_line
xcomb tap0p tap1p tap2p tap3p tap4p tap5p tap6p tap7p tap8p
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki buf0n buf8n vdd 0 kielo_combiner
xobuf cki bias_en ckout vdd 0 kielo_obuf
cspine ckout 0 {spine}
xpfd buf0n buf8n 0 up upb dn dnb vdd 0 kielo_pfd
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
xcpl up upb dn dnb icp 0 0 vmid vcx vdd 0 kielo_cp

.options method={method}
.tran 1p {stop:.6g} 0 {ceiling:.6g} {mode}
.control
set wr_singlescale
set wr_vecnames
run
wrdata tuning.txt v(buf0n) v(buf8n)
.endc
.end
"""


@dataclass
class Segment:
    band: int
    code: int
    offset: float = 0.0
    period: float = 0.0
    settle: int = 2
    measure: int = 2
    delay: float = 0.0

    def longest(self):
        """The longest time an edge may take through the line, from the expected delay where known.

        A slower edge than this fails the run's checks, so a wrong expectation costs a run and
        never a figure.
        """
        if self.delay:
            return min(LONGEST * self.period, EXPECTED_MARGIN * self.delay + 50e-12)
        return LONGEST * self.period


def pwl(values, times, volts=False):
    """A source that holds values[0] and steps to values[k] at times[k]."""
    def level(value):
        return f"{value:.6g}" if volts else ("{vdd}" if value else "0")

    if all(value == values[0] for value in values):
        return level(values[0])
    points = [f"0 {level(values[0])}"]
    for previous, value, time in zip(values, values[1:], times[1:]):
        if value != previous:
            points += [f"{time:.6g} {level(previous)}", f"{time + 20e-12:.6g} {level(value)}"]
    return "pwl(" + " ".join(points) + ")"


@dataclass
class Plan:
    rises: list
    periods: list
    first: int
    changes: list
    edges: list
    opening: float
    stop: float


def schedule(segments, gated, start):
    """REF rises, the time each segment's setting starts, and the line edges of each segment.

    REF runs on without a pause. A setting changes once the last measured edge of the segment
    before has left the line, and the edges after a change settle before any is measured. One
    more edge follows the last measured one, so that no measured edge is the last in the line,
    and the run stops once the last measured edge has left.
    """
    rises, periods = [], []

    def add(time, period):
        rises.append(time)
        periods.append(period)
        return time + period

    time = start
    opening = None
    if gated:
        for _ in range(GATED_EDGES):
            time = add(time, segments[0].period)
        opening = time - segments[0].period / 4
    first = len(rises)
    changes, edges = [0.0], []
    for index, segment in enumerate(segments):
        if index:
            previous = segments[index - 1]
            changes.append(rises[edges[-1][-1]] + previous.longest())
            while time < changes[-1] + 50e-12:
                time = add(time, previous.period)
        count = segment.settle + segment.measure
        edges.append(list(range(len(rises), len(rises) + count)))
        for _ in range(count):
            time = add(time, segment.period)
    add(time, segments[-1].period)
    stop = max(rises[edges[-1][-1]] + segments[-1].longest(), rises[-1] + 0.2e-9) + 0.1e-9
    return Plan(rises, periods, first, changes, edges, opening, stop)


def reference_pwl(rises, periods):
    """REF as a PWL source with exactly the given rises, each high for half its period."""
    points = ["0 0"]
    for rise, period in zip(rises, periods):
        points += [f"{rise:.6g} 0", f"{rise + 20e-12:.6g} {{vdd}}",
                   f"{rise + period / 2:.6g} {{vdd}}", f"{rise + period / 2 + 20e-12:.6g} 0"]
    return "vref refsrc 0 pwl(" + " ".join(points) + ")\nrref refsrc ref 100"


def tuning_deck(segments, gated, quiet, ceiling):
    """The deck and its plan, started from the operating point or from a quiet transient of step quiet."""
    plan = schedule(segments, gated, TUNING_START)
    bands = [segment.band for segment in segments]
    codes = [segment.code for segment in segments]
    lines = [f"vband{k} band{k} 0 {pwl([band >= k for band in bands], plan.changes)}" for k in range(1, 5)]
    lines += [f"vd{k} d{k} 0 {pwl([(code >> k) & 1 for code in codes], plan.changes)}" for k in range(8)]
    enable = pwl([0, 1], [0.0, plan.opening]) if gated else "{vdd}"
    text = TUNING_DECK.format(
        supply="vdd vdd 0 {vdd}", reference=reference_pwl(plan.rises, plan.periods), enable=enable,
        codes="\n".join(lines), offset=pwl([segment.offset for segment in segments], plan.changes, volts=True),
        spine=SPINE_CAP, stop=plan.stop, ceiling=ceiling, mode="", method=METHOD)

    # Find the operating point as a transient from 0 V with every source at its value at time 0
    # ngspice's optran skips the plain Newton, gmin and source stepping, and the tuning run starts
    # from the last point. The diode-referenced bias takes up to about 9 ns to start at -40 C, and
    # after 4 ns the line still moved 121 to 179 ps before the first reference edge at ff and gave
    # one tap 8 fall too few at ss and -40 C, so the quiet transient runs for 12 ns.
    # Steps of 10 and 20 ps stop this transient at ff in every band with plates switched in, and
    # 5 ps stops it at band 4 and code 0 with the stiffer window ladder, where 2 ps runs.
    if quiet:
        text = text.replace("\nrun\n", f"\noptran 0 0 0 {quiet:.6g} {QUIET_TIME:.6g} 0\nrun\n", 1)
    return text, plan


def edge_delays(path, vdd, plan):
    """Delay of every edge through the line, tap 0 fall to tap 8 fall, checked edge by edge."""
    wave = measure.read_wrdata(path, ["v(buf0n)", "v(buf8n)"])
    time = wave["time"]
    launch = measure.crossings(time, wave["v(buf0n)"], vdd / 2, "fall")
    arrival = measure.crossings(time, wave["v(buf8n)"], vdd / 2, "fall")

    # Check that the line is still for a whole period before its first measured edge
    # A quiet start begins with every node at 0 V, so the taps cross while the bias starts.
    begin = plan.rises[plan.first]
    early = [measure.crossings(time, wave[name], vdd / 2, edge)
             for name in ("v(buf0n)", "v(buf8n)") for edge in ("rise", "fall")]
    early = np.concatenate([edges[edges < begin] for edges in early])
    if early.size and early.max() > begin - plan.periods[plan.first]:
        raise BenchError(f"{path.parent.name}: the line still moves {(begin - early.max()) * 1e12:.0f} ps "
                         "before the first reference edge")
    launch, arrival = launch[launch > begin], arrival[arrival > begin]
    rises = np.array(plan.rises[plan.first:])
    periods = np.array(plan.periods[plan.first:])
    # Pair the falls edge by edge
    # The run stops once the last measured edge has left, so the edge after it may not have arrived.
    # A fall lost elsewhere pairs every later arrival with the launch an edge before its own, and
    # the delay then reads a period long. The limit on each delay catches that wherever the line
    # is longer than 0.35 of its period, as it is in every tuning run.
    if launch.size == rises.size and not arrival.size:
        raise LineStill(f"{path.parent.name}: tap 8 passes none of {rises.size} edges")
    if launch.size != rises.size or arrival.size not in (rises.size - 1, rises.size):
        raise BenchError(f"{path.parent.name}: {launch.size} tap 0 and {arrival.size} tap 8 falls "
                         f"for {rises.size} reference edges")
    lag = launch - rises
    if np.any((lag <= 0) | (lag >= periods / 2)):
        raise BenchError(f"{path.parent.name}: a tap 0 fall is not within half a period of its REF rise")
    launch, periods = launch[:arrival.size], periods[:arrival.size]
    delays = arrival - launch
    if np.any((delays <= 0) | (delays >= LONGEST * periods)):
        raise BenchError(f"{path.parent.name}: a line delay is outside 0 to {LONGEST:.2f} periods")
    return launch, arrival, delays


def tuning_run(setting, name, segments, gated=False, condition=None):
    """Line delays of every segment of one transient, and the first edge after the gate opens.

    Where the operating point does not converge, the run is made again from a quiet transient,
    and where that stops, from one with a finer step. Where the tuning transient stops on its time
    step, it is made again with the next finer ceiling.
    Later runs of the bench start from the setting that last completed, and the first begins at
    the known start of its corner and temperature (known_start), so no run pays for a start that
    fails.
    """
    quiet, ceiling = setting.fallback
    spent = setting.cpu
    while True:
        text, plan = tuning_deck(segments, gated, quiet, ceiling)
        tag = (name + (f"_quiet{quiet * 1e12:.0f}ps" if quiet else "")
               + (f"_{ceiling * 1e12:.0f}ps" if ceiling != TUNING_CEILING else ""))
        try:
            folder, _ = (setting.simulate(tag, text, condition=condition) if condition
                         else setting.simulate(tag, text))
            break
        except SimulationError as error:
            message = str(error).lower()
            finer = [value for value in CEILINGS if value < ceiling]
            retry = quiet_retry(quiet, error)
            if retry:
                quiet = retry[0]
                progress(f"{name}: {retry[1]}")
            elif "transient op failed" in message:
                raise
            elif "timestep too small" in message and finer:
                progress(f"{name}: time step too small, running again with a {finer[0] * 1e12:g} ps ceiling")
                ceiling = finer[0]
            else:
                raise
    setting.fallback = (quiet, ceiling)
    launch, arrival, delays = edge_delays(folder / "tuning.txt", (condition or {}).get("vdd", setting.vdd), plan)

    # Check that no setting changed while a measured edge was in the line
    values = []
    offset = plan.first
    for segment, indices in zip(segments, plan.edges):
        measured = [index - offset for index in indices[segment.settle:]]
        for index in measured + ([0] if gated else []):
            if any(launch[index] - 50e-12 < change < arrival[index] for change in plan.changes[1:]):
                raise BenchError(f"{name}: a setting changed while edge {index} was in the line")
        values.append(delays[measured])
    progress(f"{name}: edges " + " ".join(f"{delay * 1e12:.1f}" for delay in delays)
             + f" ps, {setting.cpu - spent:.0f} s of CPU")
    return values, (delays[0] if gated else None)


def steady(name, delays, relative=0.0):
    """The last measured delay, once the one before agrees with it."""
    tolerance = max(STEADY_TOLERANCE, relative * delays[-1])
    if np.ptp(delays) > tolerance:
        raise BenchError(f"{name}: line delay not steady ({' '.join(f'{d * 1e12:.2f}' for d in delays)} ps)")
    return float(delays[-1])


# Pump current into VC, held at VMID plus an offset, with UP alone on or with both sources on
# Both on steers both sources into VC, as during the PFD's reset pulse, and DN is the difference
# of the two runs. With one source steered into the dummy node its follower cannot hold that node,
# and the operating point of such a deck failed at ff and -40 C from one code to the next, so each
# deck starts from a supply ramp, as the loop deck does, and averages the current once the bias has
# settled. The two windows must agree, or the run fails as not settled.
PUMP_DECK = """* KIELO pump current
.include header.spice
.include cells.spice
vdd vdd 0 pwl(0 0 200p {{vdd}})
vbias bias_en 0 pwl(0 0 200p {{vdd}})
{codes}
vhigh high 0 pwl(0 0 200p {{vdd}})
xbias vc d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
evc vc0 0 vmid 0 1
voff vc vc0 {offset:.6g}
vsense vc cp 0
xcp high 0 {dn} {dnb} icp bias_en 0 vmid cp vdd 0 kielo_cp
.options method=trap
.tran 5p {stop:.6g} 0 10p uic
.meas tran early avg i(vsense) from={early_from:.6g} to={early_to:.6g}
.meas tran late avg i(vsense) from={late_from:.6g} to={stop:.6g}
.end
"""
PUMP_EARLY = (12e-9, 14e-9)
PUMP_LATE = (16e-9, 20e-9)
PUMP_SETTLED = 0.005


def pump_current(log, name):
    """The late average of the sensed current, once it agrees with the early one."""
    values = {}
    for window in ("early", "late"):
        match = re.search(rf"(?m)^{window}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"{name}: no {window} pump current in the log")
        values[window] = float(match.group(1))
    late, early = values["late"], values["early"]
    if abs(late - early) > PUMP_SETTLED * max(abs(late), 2e-5):
        raise SimulationError(f"{name}: pump current not settled ({early * 1e6:.3f} then {late * 1e6:.3f} uA)")
    return late


def pump_currents(setting, band, code, offset=0.0):
    """Signed currents into VC with UP on and with DN on: UP positive, DN negative.

    DN is the current with both sources on less the current with UP alone on.
    """
    found = {}
    for name, dn, dnb in (("up", "0", "high"), ("both", "high", "0")):
        text = PUMP_DECK.format(codes=code_sources(band, code), offset=offset, dn=dn, dnb=dnb,
                                early_from=PUMP_EARLY[0], early_to=PUMP_EARLY[1], late_from=PUMP_LATE[0],
                                stop=PUMP_LATE[1])
        tag = f"pump_b{band}_c{code}_{name}"
        _, log = setting.simulate(tag, text)
        found[name] = -pump_current(log, tag)
    return found["up"], found["both"] - found["up"]


def pump_capacitor():
    """C_c as drawn in the pump netlist of the run, before cspread."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    path = pathlib.Path(netlist) if netlist else ROOT / "spice" / "kielo_cp.sp"
    cell = re.search(r"(?ims)^\.subckt\s+kielo_cp\b.*?^\.ends", path.read_text())
    match = cell and re.search(r"(?im)^Cc\s+VC\s+VSS\s+\{([0-9.]+)f\*cspread\}", cell.group(0))
    if not match:
        raise SimulationError(f"{path.name}: no control capacitor Cc VC VSS {{...f*cspread}} in kielo_cp")
    return float(match.group(1)) * 1e-15


def loop_gain(kline, up, down, capacitor):
    """Per-cycle gain a = K_line I_cp / C_c with the pump's signed currents.

    K_line is the fall of the line delay per volt of VC, so a pump or a line of the wrong sign
    gives a negative a.
    """
    return kline * (up - down) / 2 / capacitor


# Band table

def dead_bands(table):
    """Bands with a DAC end that passes no edge, shown as None in the table."""
    return sorted({band for (band, _), delay in table.items() if delay is None})


def band_order(table):
    """The bands of the table, and the neighbouring live pairs whose upper band is not slower.

    A band switch on the wrong bit can leave a band faster than the one below it at a DAC end.
    That is a state of the line to be measured, so it is returned rather than raised, and the
    overlaps of such a pair read 0.
    """
    bands = sorted({band for band, _ in table})
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError(f"tuning table has bands {bands}, need 0 to n")
    missing = [(band, code) for band in bands for code in (0, CODE_TOP) if (band, code) not in table]
    if missing:
        raise measure.MeasureError(f"tuning table lacks {missing}")
    live = [band for band in bands if band not in dead_bands(table)]
    unordered = set()
    for below, band in zip(live, live[1:]):
        for code in (0, CODE_TOP):
            if not table[band, code] > table[below, code]:
                progress(f"band {band} is not slower than band {below} at code {code} "
                         f"({table[band, code] * 1e12:.1f} against {table[below, code] * 1e12:.1f} ps), "
                         "so their overlap reads 0")
                unordered.add((below, band))
    return bands, unordered


def band_overlaps(table):
    """Overlap of each pair of neighbouring bands, as a share of the frequency where they meet.

    Band b + 1 is the slower one, so its fastest frequency must reach above band b's slowest.
    A pair with a band that passes no edge, or whose upper band is not the slower, has no
    overlap, and reads 0. A gap between two ordered bands reads as a negative overlap.
    """
    bands, unordered = band_order(table)
    dead = dead_bands(table)
    overlaps = {}
    for band in bands[:-1]:
        if band in dead or band + 1 in dead or (band, band + 1) in unordered:
            overlaps[band] = 0.0
            continue
        slowest = 4 / table[band, 0]
        fastest_next = 4 / table[band + 1, CODE_TOP]
        overlaps[band] = (fastest_next - slowest) / slowest * 100
    return overlaps


def tuning_figures(table):
    """Range, overlaps, and each live band's output range and span (code 0 delay over code 255)."""
    overlaps = band_overlaps(table)
    dead = dead_bands(table)
    live = [band for band in sorted({band for band, _ in table}) if band not in dead]
    if not live:
        raise measure.MeasureError("no band passes an edge at either DAC end")
    for band in dead:
        progress(f"band {band} passes no edge at a DAC end at its own delay, so it has no range and its "
                 "overlaps read 0")
    slowest = {band: 4 / table[band, 0] / 1e9 for band in live}
    fastest = {band: 4 / table[band, CODE_TOP] / 1e9 for band in live}
    figures = {"fout_min_ghz": min(slowest.values()), "fout_max_ghz": max(fastest.values())}
    for band, overlap in overlaps.items():
        figures[f"band_overlap_{band}{band + 1}_pct"] = overlap
    figures["band_overlap_pct"] = min(overlaps.values())
    figures["bands_dead"] = len(dead)
    for band in live:
        figures[f"band{band}_fout_low_ghz"] = slowest[band]
        figures[f"band{band}_fout_high_ghz"] = fastest[band]
        figures[f"band{band}_span"] = table[band, 0] / table[band, CODE_TOP]
    return figures


def code_for(points, target):
    """DAC code for a line delay, from the current law through measured (code, delay) points.

    The delay falls as 1/(384 + code). One point scales it, two or more fit delay = c0 + c1/(384 + code)
    through the two nearest the target (a secant on the law). The result is not clipped.
    """
    if not points:
        raise ValueError("no measured point")
    if len(points) == 1:
        code, delay = points[0]
        return round((CODE_BASE + code) * delay / target - CODE_BASE)
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (code0, delay0), (code1, delay1) = nearest
    x0, x1 = 1 / (CODE_BASE + code0), 1 / (CODE_BASE + code1)
    if x0 == x1 or delay0 == delay1:
        return code0
    slope = (delay0 - delay1) / (x0 - x1)
    x = x0 + (target - delay0) / slope
    if x <= 0:
        return CODE_TOP + CODE_BASE
    return round(1 / x - CODE_BASE)


def delay_at(points, code):
    """Line delay at a code, from the current law through two measured (code, delay) points."""
    (code0, delay0), (code1, delay1) = points
    x0, x1 = 1 / (CODE_BASE + code0), 1 / (CODE_BASE + code1)
    return delay0 + (delay1 - delay0) * (1 / (CODE_BASE + code) - x0) / (x1 - x0)


def scaled_band(ends, code, delay):
    """A band's planned (code 0, code 255) ends scaled through one measured delay at a code.

    The plan's span carries the fixed part of the delay, which the pure current law leaves out,
    so a code predicted from one point through the scaled ends lands nearer.
    """
    slow, fast = ends
    scale = delay / delay_at([(0, slow), (CODE_TOP, fast)], code)
    return [(0, scale * slow), (CODE_TOP, scale * fast)]


def plan_band(plan, target):
    """The band whose planned range puts the delay nearest its geometric middle."""
    def distance(band):
        slow, fast = plan[band]
        return abs(math.log(target / math.sqrt(slow * fast)))

    return min(plan, key=distance)


# Tuning at the run's condition

def probe(setting, period):
    """Band plan at the run's condition, from one edge of the probe band and code.

    The edge runs at the period first, and at DEAD_STRETCH times it where it cannot be timed there.
    """
    for stretch in (PROBE_STRETCH, PROBE_STRETCH * DEAD_STRETCH):
        segment = Segment(PROBE_BAND, PROBE_CODE, period=stretch * period, settle=0, measure=1)
        try:
            (delays,), _ = tuning_run(setting, "probe" if stretch == PROBE_STRETCH else "probe_long", [segment])
            break
        except BenchError as error:
            if stretch != PROBE_STRETCH:
                raise BenchError(f"the probe band {PROBE_BAND} at code {PROBE_CODE} cannot be timed ({error})") from None
            progress(f"{error}, running the probe again at {DEAD_STRETCH:g} times the period")
    plan = shaped_plan(PROBE_BAND, PROBE_CODE, float(delays[0]))
    progress(f"probe: band {PROBE_BAND} code {PROBE_CODE} takes {delays[0] * 1e12:.1f} ps, so band 0 is "
             f"guessed at {plan[0][0] * 1e12:.0f} ps and band {BANDS - 1} at {plan[BANDS - 1][0] * 1e12:.0f} ps "
             "at code 0")
    return plan


def near_period(delay, period):
    return abs(delay / period - 1) <= PERIOD_TOLERANCE


def band_ends(setting, plan):
    """Delay of the line at both DAC ends of every band, VC at VMID, or None where it passes no edge.

    Each band end runs at a period within PERIOD_TOLERANCE of its own delay, the condition of a
    line locked there. The code 255 ends run first at the probe's plan, and each code 0 end then
    runs at its own band's code 255 delay times END_SPAN. The code 0 end of a band that passes no
    edge at code 255 is not timed.
    """
    table = {}
    found = ends_at_code(setting, CODE_TOP, {band: plan[band][1] for band in range(BANDS)})
    for band in range(BANDS):
        table[band, CODE_TOP] = found.get(band)
    periods = {band: table[band, CODE_TOP] * END_SPAN for band in range(BANDS) if table[band, CODE_TOP]}
    found = ends_at_code(setting, 0, periods)
    for band in range(BANDS):
        table[band, 0] = found.get(band)
    for band in range(BANDS):
        slow, fast = table[band, 0], table[band, CODE_TOP]
        progress(f"band {band}: " + ", ".join(f"{delay * 1e12:.1f} ps" if delay else "no edge"
                                                for delay in (slow, fast)) + f" at codes 0 and {CODE_TOP}")
    return table


def ends_at_code(setting, code, periods):
    """Steady delays of the given bands at one DAC end, from their guessed periods.

    The bands run in one transient where a band step settles quickly enough. A band that lands
    off its period or is not steady there runs again alone at its last delay, because a band step
    between distant periods loses the edges still in flight. Where the transient cannot be read,
    and where a band step settles slowly, every band end is timed alone.
    """
    found, alone = {}, dict(periods)
    settle = band_step_settle(setting.corner, code)
    if settle:
        bands = sorted(periods)
        segments = [Segment(band, code, period=periods[band], settle=settle if index else 3)
                    for index, band in enumerate(bands)]
        try:
            values, _ = tuning_run(setting, f"ends_c{code}", segments)
        except BenchError as error:
            progress(f"{error}, so each band end is timed alone")
            values = None
        if values is not None:
            alone = {}
            for segment, delays in zip(segments, values):
                try:
                    delay = steady(f"band {segment.band} code {code}", delays, relative=END_TOLERANCE)
                except BenchError as error:
                    progress(f"{error}, so it runs alone at its last delay")
                    alone[segment.band] = float(delays[-1])
                    continue
                if near_period(delay, segment.period):
                    found[segment.band] = delay
                else:
                    progress(f"band {segment.band} code {code}: {delay * 1e12:.1f} ps at a "
                             f"{segment.period * 1e12:.1f} ps period, so it runs alone at its delay")
                    alone[segment.band] = delay
    for band in sorted(alone):
        found[band] = end_delay(setting, band, code, alone[band])
    return found


def end_delay(setting, band, code, period, condition=None, name=None):
    """Steady line delay at one band and code, from a run at a period within PERIOD_TOLERANCE of it.

    A run that fails on its edges runs once more at DEAD_STRETCH times its period. A line that
    then still passes no edge, or passes its edges at the longer period only, has no delay of its
    own there, and None is returned. A line that is not steady runs again at its last delay with
    UNSTEADY_SETTLE more edges to settle.
    """
    name = name or f"end_b{band}_c{code}"
    stretched = False
    longer = None
    settle = 3
    for attempt in range(END_RUNS):
        tag = name + (f"_{attempt}" if attempt else "")
        try:
            (delays,), _ = tuning_run(setting, tag, [Segment(band, code, period=period, settle=settle)],
                                      condition=condition)
        except BenchError as error:
            if stretched and isinstance(error, LineStill):
                progress(f"{tag}: tap 8 passes no edge at a {period * 1e12:.0f} ps period either")
                return None
            if stretched and longer:
                progress(f"{error}: the line passes every edge at a longer period only, so it has no delay "
                         "of its own here")
                return None
            if stretched:
                raise
            progress(f"{error}, running again at {DEAD_STRETCH:g} times the period")
            period *= DEAD_STRETCH
            stretched = True
            continue
        try:
            delay = steady(f"band {band} code {code}", delays, relative=END_TOLERANCE)
        except BenchError as error:
            if attempt == END_RUNS - 1:
                raise
            progress(f"{error}, running again at its last delay with {UNSTEADY_SETTLE} more edges to settle")
            period, settle = float(delays[-1]), settle + UNSTEADY_SETTLE
            continue
        if near_period(delay, period):
            return delay
        progress(f"{tag}: {delay * 1e12:.1f} ps at a {period * 1e12:.1f} ps period, running again at its delay")
        longer = delay if stretched else longer
        period = delay
    raise BenchError(f"{name}: no run at a period within {PERIOD_TOLERANCE:.0%} of its delay in {END_RUNS} runs")


def reach(table, period):
    """The live band and code that the loop would take for a line delay of period.

    A band that reaches the period is preferred, and among several the one whose range puts the
    period nearest its geometric middle. Returns the band, the code clipped to the DAC and
    whether the band reaches.
    """
    dead = dead_bands(table)
    choices = []
    for band in sorted({band for band, _ in table}):
        if band in dead:
            continue
        slow, fast = table[band, 0], table[band, CODE_TOP]
        code = code_for([(0, slow), (CODE_TOP, fast)], period)
        reaches = 0 <= code <= CODE_TOP
        choices.append((not reaches, abs(math.log(period / math.sqrt(slow * fast))), band,
                        min(CODE_TOP, max(0, code)), reaches))
    if not choices:
        raise BenchError("no band passes an edge")
    _, _, band, code, reaches = min(choices)
    return band, code, reaches


# Blocks bench

def band_gain(setting, band, code, period, expected=0.0):
    """K_line about VMID, the first-edge offset, the delay at VMID and the pump currents at one band and code.

    With the expected line delay given, VC steps as soon as the last edge at the low VC has left,
    so a line shorter than the period needs no edge in flight across the step.
    """
    segments = [Segment(band, code, -VC_STEP, period, settle=2, delay=expected),
                Segment(band, code, +VC_STEP, period, settle=2, delay=expected),
                Segment(band, code, 0.0, period, settle=2, delay=expected)]
    (low, high, middle), first = tuning_run(setting, f"gain_b{band}_c{code}", segments, gated=True)
    late = steady(f"band {band} code {code} VC low", low)
    early = steady(f"band {band} code {code} VC high", high)
    kline = (late - early) / (2 * VC_STEP)
    up, down = pump_currents(setting, band, code)
    return dict(kline=kline, up=up, down=down, first_offset=first - late,
                delay=steady(f"band {band} code {code} VC at VMID", middle))


def end_gain(setting, band, code, period):
    """K_line about VMID at a DAC end, the line running at the period of that end's delay."""
    segments = [Segment(band, code, -VC_STEP, period, settle=3, delay=period),
                Segment(band, code, +VC_STEP, period, settle=1, delay=period)]
    (low, high), _ = tuning_run(setting, f"kline_b{band}_c{code}", segments)
    late = steady(f"band {band} code {code} VC low", low)
    early = steady(f"band {band} code {code} VC high", high)
    return (late - early) / (2 * VC_STEP)


def end_gains(setting, table, capacitor):
    """K_line and a at both DAC ends of every live band, each end running at its own delay.

    One transient a DAC end holds every live band at VMID + VC_STEP, at the period of the band end's
    delay at VMID from the table, so K_line is the fall of the delay over that step. A band end
    whose run cannot be read is measured alone, about VMID.
    """
    live = [band for band in range(BANDS) if band not in dead_bands(table)]
    gains = {}
    for code in (0, CODE_TOP):
        segments = [Segment(band, code, +VC_STEP, table[band, code], settle=3 if index == 0 else 2,
                            delay=table[band, code]) for index, band in enumerate(live)]
        try:
            values, _ = tuning_run(setting, f"klines_c{code}", segments)
            klines = {band: (table[band, code] - steady(f"band {band} code {code} VC high", delays)) / VC_STEP
                      for band, delays in zip(live, values)}
        except BenchError as error:
            progress(f"{error}, so each band end's K_line is measured alone")
            klines = {band: end_gain(setting, band, code, table[band, code]) for band in live}
        for band in live:
            up, down = pump_currents(setting, band, code)
            gains[band, code] = (klines[band], loop_gain(klines[band], up, down, capacitor))
            progress(f"band {band} code {code}: K_line {klines[band] * 1e9:.3f} ps/mV at a "
                     f"{table[band, code] * 1e12:.1f} ps period, pump up {up * 1e6:+.2f} uA, down "
                     f"{down * 1e6:+.2f} uA, a {gains[band, code][1]:.3f}")
    return gains


# Bias copies at VMID and 20 mV either side, each with a sense device on VBN
BIAS_DECK = """* KIELO bias gain about VMID
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vbias bias_en 0 {{vdd}}
vhalf half 0 {{vdd/2}}
{codes}
{copies}
.control
op
print {currents}
.endc
.end
"""

BIAS_COPY = """xbias{k} vc{k} d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn{k} vbp{k} icp{k} vmid{k} vhi{k}
+ vlo{k} vdd 0 kielo_bias
evc{k} vcz{k} 0 vmid{k} 0 1
voff{k} vc{k} vcz{k} {offset:.6g}
ndiode{k}a icps{k} icp{k} vdd vdd pmos_slvt l=20n nfin=48
ndiode{k}b icp{k} icp{k} icps{k} vdd pmos_slvt l=20n nfin=48
nsense{k} sense{k} vbn{k} 0 0 nmos_lvt l=20n nfin=8
vsense{k} half sense{k} 0
"""


def relative_gain(low, middle, high, step):
    """g, the relative change of a current per volt of VC, from currents at VMID - step, VMID and VMID + step."""
    if not (low > 0 and middle > 0 and high > 0):
        raise BenchError(f"bias currents {low:.3g}, {middle:.3g}, {high:.3g} A are not all positive")
    return (high - low) / (2 * step * middle)


def bias_gain(setting, band, code):
    """g of the VBN current about VMID, from a DC operating point of the bias."""
    offsets = (-VC_STEP, 0.0, VC_STEP)
    copies = "".join(BIAS_COPY.format(k=k, offset=offset) for k, offset in enumerate(offsets))
    text = BIAS_DECK.format(codes=code_sources(band, code), copies=copies,
                            currents=" ".join(f"i(vsense{k})" for k in range(len(offsets))))
    _, log = setting.simulate(f"bias_b{band}_c{code}", text)
    currents = []
    for k in range(len(offsets)):
        match = re.search(rf"(?m)^i\(vsense{k}\)\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"bias b{band} c{code}: no current printed for vsense{k}")
        currents.append(float(match.group(1)))
    gain = relative_gain(*currents, VC_STEP)
    progress(f"bias at band {band} code {code}: VBN sense current " + ", ".join(f"{current * 1e6:.3f}" for current in currents)
             + f" uA at VMID {-VC_STEP * 1e3:+.0f}, 0 and {VC_STEP * 1e3:+.0f} mV, g {gain:.3f} /V")
    return gain


def other_end(value, span):
    """The end of span farther from value, the lower one on a tie."""
    low, high = span
    return high if round(high - value, 9) > round(value - low, 9) else low


def drift(setting, band, code, period, reference):
    """Delay at band and code, VC at VMID, at the other end of the temperature and of the supply range.

    Each run changes only the one condition. The temperature run begins at the known start of its
    own temperature, and the fallback start of the bench's condition is kept for later runs.
    """
    figures = {}
    for key, span, unit in (("temp", TEMP_RANGE, "C"), ("vdd", VDD_RANGE, "V")):
        there = other_end(getattr(setting, key), span)
        kept = setting.fallback
        if key == "temp":
            setting.fallback = known_start(setting.corner, there)
        delay = end_delay(setting, band, code, period, condition={key: there}, name=f"drift_{key}")
        setting.fallback = kept
        if delay is None:
            raise BenchError(f"band {band} code {code} passes no edge at {key} {there:g} {unit}")
        figures[f"drift_{key}_pct"] = (delay / reference - 1) * 100
        figures[f"drift_{key}_at"] = there
        progress(f"band {band} code {code} at {key} {there:g} {unit}: {delay * 1e12:.1f} ps against "
                 f"{reference * 1e12:.1f} ps, {figures[f'drift_{key}_pct']:+.2f} %")
    return figures


# Drift headroom

def headroom(table, band, period):
    """Drift of the delay at fixed codes that the DAC can follow in a band, as a fraction.

    A line locked at period in a band whose code 0 end is slow and code 255 end is fast can get
    faster by 1 - period / slow before code 0 no longer holds it, and slower by period / fast - 1
    before code 255 no longer does. The nearer end sets the headroom, which is negative where the
    band does not reach the period.
    """
    slow, fast = table[band, 0], table[band, CODE_TOP]
    return min(1 - period / slow, period / fast - 1)


def kept_band(table, period, threshold=MOVE_THRESHOLD):
    """The band that the search keeps for a period.

    The band search keeps the first live band whose code 0 end reaches the period. Where that band
    leaves less headroom than the threshold, the search moves once to the live neighbour beyond the
    nearer DAC end if the neighbour leaves more.
    """
    live = [band for band in sorted({band for band, _ in table}) if band not in dead_bands(table)]
    if not live:
        raise measure.MeasureError("no band passes an edge at either DAC end")
    band = next((band for band in live if table[band, 0] >= period), live[-1])
    left = headroom(table, band, period)
    if left >= threshold:
        return band
    near_slow_end = 1 - period / table[band, 0] <= period / table[band, CODE_TOP] - 1
    index = live.index(band) + (1 if near_slow_end else -1)
    if 0 <= index < len(live) and headroom(table, live[index], period) > left:
        return live[index]
    return band


def headroom_periods(table, reference=REFERENCE_RANGE):
    """Both reference ends and the middle of every overlap of live neighbours that lies between them.

    The middle of an overlap is the geometric mean of the faster band's code 0 end and the slower
    band's code 255 end.
    """
    shortest, longest = 1 / max(reference), 1 / min(reference)
    live = [band for band in sorted({band for band, _ in table}) if band not in dead_bands(table)]
    periods = [shortest, longest]
    for faster, slower in zip(live, live[1:]):
        middle = math.sqrt(table[faster, 0] * table[slower, CODE_TOP])
        if shortest < middle < longest:
            periods.append(middle)
    return sorted(periods)


def headroom_figures(table, drift_pct, reference=REFERENCE_RANGE, threshold=MOVE_THRESHOLD):
    """Worst headroom that the search leaves over the reference range, and whether it covers the drift.

    The drift is covered when it uses at most DRIFT_SHARE of the worst headroom.
    """
    worst = None
    for period in headroom_periods(table, reference):
        band = kept_band(table, period, threshold)
        left = headroom(table, band, period)
        code = code_for([(0, table[band, 0]), (CODE_TOP, table[band, CODE_TOP])], period)
        progress(f"headroom at a {period * 1e12:.1f} ps period: band {band} code {code}, {left * 100:.2f} %")
        if worst is None or left < worst[0]:
            worst = (left, period, band, code)
    left, period, band, code = worst
    figures = {"headroom_min_pct": left * 100, "headroom_period_ps": period * 1e12, "headroom_band": band,
               "headroom_code": code, "drift_pct": drift_pct,
               "drift_covered": int(left > 0 and drift_pct <= DRIFT_SHARE * left * 100)}
    if left > 0:
        figures["drift_headroom_ratio"] = drift_pct / (left * 100)
    return figures


def reference_point(setting, table):
    """Band, code and period where the line meets the reference, and whether a band reaches it.

    The period is 1/fref. Where no band reaches, it is the delay of the DAC end nearest the reference.
    """
    period = 1 / setting.fref
    band, code, reaches = reach(table, period)
    if not reaches:
        period = table[band, code]
        progress(f"no band reaches {1e12 / setting.fref:.1f} ps, so band {band} is measured at code {code}, "
                 f"its nearest end, at its own {period * 1e12:.1f} ps")
    return band, code, period, reaches


def blocks(setting):
    """Band ends, then the delay, g and drift where the line meets the reference, and the headroom."""
    table = band_ends(setting, probe(setting, 1 / setting.fref))
    figures = tuning_figures(table)

    # Delay at VMID where the line meets the reference
    band, code, period, reaches = reference_point(setting, table)
    delay = end_delay(setting, band, code, period, name=f"reference_b{band}_c{code}")
    if delay is None:
        raise BenchError(f"band {band} code {code} passes no edge at a {period * 1e12:.1f} ps period")
    progress(f"band {band} code {code} at a {period * 1e12:.1f} ps period: {delay * 1e12:.1f} ps at VMID")
    figures.update(band=band, dac_code=code, band_reaches=int(reaches), reference_delay_ps=delay * 1e12)

    # Bias gain and drift at the same band and code
    figures["g_per_v"] = bias_gain(setting, band, code)
    figures.update(drift(setting, band, code, period, delay))

    # Headroom over the reference range against the drift
    # Both moves are added as magnitudes, because temperature and supply can move together.
    drift_pct = abs(figures["drift_temp_pct"]) + abs(figures["drift_vdd_pct"])
    figures.update(headroom_figures(table, drift_pct))
    figures["cpu_s"] = setting.cpu
    return figures, table


def band_gains(setting):
    """The band ends, the gain and first edge where the line meets the reference, and K_line and a at
    both DAC ends of every live band.

    No row reads these, and every loop run measures its own gain and first edge, so they run outside
    the blocks bench.
    """
    table = band_ends(setting, probe(setting, 1 / setting.fref))
    figures = tuning_figures(table)

    # Gain and first edge where the line meets the reference
    band, code, period, reaches = reference_point(setting, table)
    capacitor = pump_capacitor() * setting.cspread
    points = [(0, table[band, 0]), (CODE_TOP, table[band, CODE_TOP])]
    result = band_gain(setting, band, code, period, delay_at(points, code))
    gain = loop_gain(result["kline"], result["up"], result["down"], capacitor)
    progress(f"band {band} code {code} at a {period * 1e12:.1f} ps period: K_line {result['kline'] * 1e9:.3f} ps/mV, "
             f"pump up {result['up'] * 1e6:+.2f} uA, down {result['down'] * 1e6:+.2f} uA, a {gain:.3f}, "
             f"first edge {result['first_offset'] * 1e12:+.1f} ps, {result['delay'] * 1e12:.1f} ps at VMID")
    figures.update(band=band, dac_code=code, band_reaches=int(reaches), kline_ps_per_mv=result["kline"] * 1e9,
                   pump_up_ua=result["up"] * 1e6, pump_down_ua=result["down"] * 1e6, loop_gain_a=gain,
                   first_edge_offset_ps=result["first_offset"] * 1e12)

    # K_line and a at both DAC ends of every live band
    gains = end_gains(setting, table, capacitor)
    for (end_band, end), (kline, end_a) in sorted(gains.items()):
        figures[f"kline_b{end_band}_c{end}_ps_per_mv"] = kline * 1e9
        figures[f"a_b{end_band}_c{end}"] = end_a
    figures["kline_code0_ps_per_mv"] = gains[band, 0][0] * 1e9
    figures[f"kline_code{CODE_TOP}_ps_per_mv"] = gains[band, CODE_TOP][0] * 1e9
    figures["a_min"] = min(value for _, value in gains.values())
    figures["a_max"] = max(value for _, value in gains.values())
    figures["cpu_s"] = setting.cpu
    return figures, table


def tuning_range(setting):
    """The band ends alone: range, overlaps, and each band's output range and span."""
    table = band_ends(setting, probe(setting, 1 / setting.fref))
    figures = tuning_figures(table)
    figures["cpu_s"] = setting.cpu
    return figures, table


def draw_tuning(path, table, setting):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axis = plt.subplots(figsize=(5.5, 3.8))
    for band in sorted({band for band, _ in table}):
        if band in dead_bands(table):
            continue
        codes = [0, CODE_TOP]
        axis.plot(codes, [4 / table[band, code] / 1e9 for code in codes], "o-", label=f"band {band}")
    axis.axhspan(2.4, 4.0, color="gray", alpha=0.15)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("output frequency 4/T (GHz)")
    axis.set_title(f"KIELO bands at the DAC ends, VC at VMID, {setting.corner}")
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)


# Loop bench

def wake_candidate(setting, period, band, code, centre=None, known=None):
    """Line delay at VMID and the first edge after the gate opens, and K_line about centre if given.

    With known, an earlier candidate at the same band and code, its delay at VMID and its first
    edge are taken over, and the run holds only the two VC offsets about centre.
    """
    # Give the first setting two more edges, because the bias takes a few periods to settle
    # after the gate opens and the line drifts by up to 1 ps an edge at 1 GHz meanwhile.
    segments = [] if known else [Segment(band, code, 0.0, period, settle=4)]
    if centre is not None:
        segments += [Segment(band, code, centre - VC_STEP, period, settle=2 if segments else 4),
                     Segment(band, code, centre + VC_STEP, period)]
    name = f"wake_b{band}_c{code}" + ("_gain" if centre is not None else "")
    values, first = tuning_run(setting, name, segments, gated=True)
    if known:
        result = dict(band=band, code=code, delay=known["delay"], first_offset=known["first_offset"], kline=None)
        progress(f"{name}: delay at VMID and first edge from wake_b{band}_c{code}")
    else:
        delay = steady(f"band {band} code {code}", values.pop(0))
        result = dict(band=band, code=code, delay=delay, first_offset=first - delay, kline=None)
    if centre is not None:
        low = steady(f"band {band} code {code} VC {centre - VC_STEP:+.3f} V", values[0])
        high = steady(f"band {band} code {code} VC {centre + VC_STEP:+.3f} V", values[1])
        result["kline"] = (low - high) / (2 * VC_STEP)
    return result


def wake_point(setting, period, error):
    """Band and code whose line, running at period, has a delay of period + error with VC at VMID.

    A line that drifted by error during standby wakes like this. The first candidate comes from the
    probe's band plan at the run's condition. Each candidate is measured at the running period, and the code is corrected by the current law until the error is within a tenth
    of the wake error. A candidate predicted from a measured point also carries two VC offsets about
    the expected locked point, so the accepted one gives K_line there.
    """
    target = period + error
    tolerance = max(abs(error) / 10, 0.5e-12)
    centre = max(-0.12, min(0.12, error / (RELATIVE_GAIN_GUESS * period)))
    plan = probe(setting, period)
    band = plan_band(plan, target)
    code = min(CODE_TOP, max(0, code_for([(0, plan[band][0]), (CODE_TOP, plan[band][1])], target)))
    measured = {}
    moved = None
    with_gain = False
    for _ in range(MAX_CANDIDATES):
        result = wake_candidate(setting, period, band, code, centre if with_gain else None,
                                measured.get((band, code)) if with_gain else None)
        measured[band, code] = result
        miss = result["delay"] - target
        progress(f"band {band} code {code}: {result['delay'] * 1e12:.1f} ps at a {period * 1e12:.1f} ps "
                 f"period, {miss * 1e12:+.1f} ps from the target")
        points = [(known, value["delay"]) for (other, known), value in measured.items() if other == band]
        following = code_for(points if len(points) > 1 else scaled_band(plan[band], *points[0]), target)

        # Move once to the neighbouring band when the law puts the target outside this one
        if abs(miss) > tolerance and not 0 <= following <= CODE_TOP:
            step = 1 if following < 0 else -1
            if band + step not in plan or moved == -step:
                raise BenchError(f"no band reaches a line delay of {target * 1e12:.1f} ps "
                                 f"(band {band} at code {code} gives {result['delay'] * 1e12:.1f} ps)")
            moved = step
            band += step
            slow, fast = plan[band]
            code = min(CODE_TOP, max(0, code_for([(0, slow), (CODE_TOP, fast)], target)))
            with_gain = False
            continue

        # Correct the code while the law offers one not yet measured
        if abs(miss) > tolerance and (band, following) not in measured:
            code = following
            with_gain = True
            continue

        # Take the best code of this band, with its gain
        best = min((key for key in measured if key[0] == band),
                   key=lambda key: abs(measured[key]["delay"] - target))
        if abs(measured[best]["delay"] - target) > abs(error) / 5:
            raise BenchError(f"band {band} gives no code within a fifth of the wake error of "
                             f"{target * 1e12:.1f} ps")
        if measured[best]["kline"] is None:
            code = best[1]
            with_gain = True
            continue
        chosen = measured[best]
        kline = chosen["kline"]
        chosen["locked"] = (chosen["delay"] - period) / kline if kline > 0 else centre
        return chosen
    raise BenchError(f"no code within {tolerance * 1e12:.1f} ps of {target * 1e12:.1f} ps "
                     f"after {MAX_CANDIDATES} candidates")


def run_length(gain, error):
    """Reference cycles after STBY falls for a loop of the block-measured gain to show its decay well
    under 1 ps. The run stops earlier once its own settling check passes."""
    if not 0 < gain < 1:
        raise BenchError(f"block-measured a = {gain:.4f} is outside (0, 1)")
    amplitude = abs(error) + SETTLE_TOLERANCE
    cycles = math.log(RUN_MARGIN * gain / ((1 - gain) * amplitude)) / math.log(1 - gain)
    cycles = math.ceil(RUN_SAFETY * (max(cycles, 0) + WAKE_LATENCY))
    return max(MIN_CYCLES, min(MAX_CYCLES, cycles))


# Closed loop, every analog block as transistors and the logic through d_cosim
LOOP_DECK = """* KIELO closed loop
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 pwl(0 0 200p {{vdd}})
{reference}
vrst rst_n 0 pwl(0 0 1n 0 1.02n {{vdd}})
xdll ref rst_n stby ckout clk_div late early late_w early_w above below band1 band2 band3 band4
+ d0 d1 d2 d3 d4 d5 d6 d7 pfd_en cp_en line_en bias_en out_en vdd 0 kielo_dll
cspine ckout 0 {spine}

* logic through d_cosim
{logic}

* Start from a supply ramp with every node at 0 V, because the whole deck's operating point
* does not converge (gmin and source stepping both fail at tt).
.options method={method}
.tran 1p {limit:.6g} 0 {ceiling:.6g} uic

* Run to the fall of STBY, then on in chunks until settled or to the planned cycles
* After each chunk the waves so far go to the settling check, which writes a rawfile whose one
* vector, done, ends the run.
.control
set wr_singlescale
set wr_vecnames
stop when time > {armed:.6g} when v(stby) < {half:.6g}
run
set tranplot = $curplot
let finish = time[length(time) - 1] + {first:.6g}
let checks = 0
shell rm -f {verdict} {history}
while checks < {checks}
  delete all
  stop when time > $&finish
  resume
  wrdata {part} {signals}
  shell rm -f {verdict}
  shell {judge}
  load {verdict}
  set finished = 0
  if done > 0
    set finished = 1
  end
  setplot $tranplot
  if $finished > 0
    break
  end
  let finish = finish + {step:.6g}
  let checks = checks + 1
end
wrdata {waves} {signals}
.endc
.end
"""

# The input bridges switch at one threshold. With a band between two, an input passing through
# it reads as unknown for a time step or two, so a clock edge could give the logic two rising
# edges or one, depending on the time step.
LOGIC = """abridge_in [clk_div rst_n late early late_w early_w above below] [dclk drst dlate dearly dlw dew dabove dbelow] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actrl [dclk drst dlate dearly dlw dew dabove dbelow]
+ [dband1 dband2 dband3 dband4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dpfd dcp dline dbias dout dlock dstby] logic
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}" {plusargs}]
abridge_out [dband1 dband2 dband3 dband4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dpfd dcp dline dbias dout dlock dstby]
+ [band1 band2 band3 band4 d7 d6 d5 d4 d3 d2 d1 d0 pfd_en cp_en line_en bias_en out_en lock stby] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
"""

# Standby from the supply ramp to the settled preset
# benches/loop_top.sv holds the codes, the enables and STATE_STANDBY from reset, so the bias and
# the VC preset start with the supply. At ss the ladder charges C_c from 0 V with a time constant
# of 1.7 ns, and VC is 0.1 mV from its settled value after 14 ns. The four reference periods of
# the standby check and the standby power window follow that time.
# The time constant follows R and C, so the time is scaled by rspread times cspread against ss
# (STANDBY_SPREAD). VC settled with 1.2 ns at tt and 0.9 ns at ff.
STANDBY_TIME = 14e-9
STANDBY_SPREAD = 1.2 * 1.2
LOOP_REF_START = 1.5e-9

# Largest move of VC over the four reference periods before wake
# 0.25 mV is 0.18 ps of line delay at 0.7 ps/mV, under the 0.3 ps of decay the run length leaves.
STANDBY_VC_DRIFT = 0.25e-3


def standby_cycles(period, settle=STANDBY_TIME):
    """Logic cycles from reset to the release of STBY that first cover settle and four periods.

    CLK_DIV first rises on the second REF rise, and benches/loop_top.sv releases its back door
    after that edge, so STBY can fall on the second CLK_DIV rise at the earliest.
    """
    first = LOOP_REF_START + period
    return max(2, math.ceil((settle + 4 * period - first) / (4 * period)) + 1)


def standby_time(rspread, cspread):
    """The time VC takes to settle in standby at the corner's R and C spread."""
    return STANDBY_TIME * rspread * cspread / STANDBY_SPREAD


def build_logic(folder):
    """Compile the logic and its register-writing bench top for d_cosim."""
    vvp = folder / "loop_top.vvp"
    sources = [ROOT / "rtl" / "kielo_ctrl.sv", ROOT / "benches" / "loop_top.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("iverilog failed: " + result.stderr.strip())
    return vvp


def loop(setting, plot=None):
    period = 1 / setting.fref
    error = setting.wake_error
    figures = {"ref_period_ps": period * 1e12, "wake_error_ps": error * 1e12}
    progress(f"reference period {period * 1e12:.1f} ps, wake error {error * 1e12:+.1f} ps")
    sample = setting.pump_sample
    if sample is not None:
        figures["pump_sample"] = sample
        progress(f"PFD and pump sample {sample} (seed {PUMP_SEEDS[sample]}) in the loop deck, "
                 "the block runs on the clean netlist")

    # Choose the stored codes and measure the gain there
    point = wake_point(setting, period, error)
    band, code = point["band"], point["code"]
    up, down = pump_currents(setting, band, code, point["locked"])
    capacitor = pump_capacitor() * setting.cspread
    gain = loop_gain(point["kline"], up, down, capacitor)
    progress(f"band {band} code {code}: K_line {point['kline'] * 1e9:.3f} ps/mV, locked at VMID "
             f"{point['locked'] * 1e3:+.1f} mV, pump up {up * 1e6:+.2f} uA, down {down * 1e6:+.2f} uA, "
             f"a {gain:.4f}, first edge {point['first_offset'] * 1e12:+.1f} ps")
    cycles = run_length(gain, error)
    figures.update(band=band, dac_code_stored=code, line_error_ps=(point["delay"] - period) * 1e12,
                   first_edge_offset_ps=point["first_offset"] * 1e12, kline_ps_per_mv=point["kline"] * 1e9,
                   pump_up_ua=up * 1e6, pump_down_ua=down * 1e6, loop_gain_a=gain,
                   bw_ratio_blocks=measure.bandwidth_ratio(gain))

    # Run the whole deck from standby
    name = "loop" if sample is None else f"loop_s{sample:02d}"
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder)
    standby = standby_cycles(period, standby_time(setting.rspread, setting.cspread))
    plusargs = f'"+band={band}" "+dac={code}" "+wake={standby}"'
    logic = LOGIC.format(vvp=vvp.name, plusargs=plusargs)
    first = min(FIRST_CHECK, cycles)
    checks = 1 + math.ceil((cycles - first) / CHECK_STEP)
    span = (first + (checks - 1) * CHECK_STEP + 0.5) * period
    limit = LOOP_REF_START + (standby + 2) * 4 * period + span
    progress(f"loop run of {standby} logic cycles of standby and up to {first + (checks - 1) * CHECK_STEP} "
             f"reference cycles after the fall of STBY, checked for settling from cycle {first} on")
    waves, part, verdict, history = "loop.txt", "loop_part.txt", "settled.raw", "settled.json"
    judge = " ".join([sys.executable, str(ROOT / "benches" / "loop_settled.py"), part, verdict, history,
                      f"--vdd={setting.vdd:.6g}", f"--period={period:.6g}", f"--wake-error={error:.6g}",
                      f"--gain={gain:.6g}", f"--first-offset={point['first_offset']:.6g}",
                      f"--margin={RUN_MARGIN:.6g}"])
    text = LOOP_DECK.format(reference=reference_source(period, LOOP_REF_START), spine=SPINE_CAP,
                            logic=logic, limit=limit, ceiling=LOOP_CEILING, method=METHOD, waves=waves,
                            armed=LOOP_REF_START + 4 * period, half=setting.vdd / 2,
                            first=(first + 0.5) * period, step=CHECK_STEP * period, checks=checks,
                            part=part, verdict=verdict, history=history, judge=judge,
                            signals=" ".join(LOOP_SIGNALS))
    folder, log = setting.simulate(name, text, allow=("simulation interrupted",),
                                   seed=None if sample is None else PUMP_SEEDS[sample])
    for line in re.findall(r"(?m)^settling check.*$", log):
        progress(line)
    figures.update(analyse(folder / waves, setting.vdd, period, error, gain, point["first_offset"]))
    figures["devices"] = count_devices()
    figures["cpu_s"] = setting.cpu
    if plot:
        plot_results.lock(folder / waves, plot, f"KIELO relock from standby, {setting.corner}, "
                                                f"{setting.fref / 1e6:.0f} MHz, {error * 1e12:+.0f} ps")
    return figures


LOOP_SIGNALS = ["v(xdll.buf0n)", "v(xdll.buf8n)", "v(ref)", "v(ckout)", "v(stby)", "v(xdll.vc)", "i(vdd)",
                *[f"v(d{k})" for k in range(8)], "v(xdll.up)", "v(xdll.dn)", "v(xdll.vmid)"]


def analyse(path, vdd, period, wake_error, gain, first_offset=0.0):
    """Figures of a loop run from its waveforms; raises when the run cannot give them."""
    wave = measure.read_wrdata(path, LOOP_SIGNALS)
    t = wave["time"]
    half = vdd / 2
    end = t[-1]
    ref_rises = measure.crossings(t, wave["v(ref)"], half, "rise")
    wake = measure.crossings(t, wave["v(stby)"], half, "fall")
    if len(wake) != 1:
        raise measure.MeasureError(f"expected one fall of STBY, found {len(wake)}")
    wake = wake[0]

    # Check that VC has settled on its preset before wake
    before = ref_rises[ref_rises < wake]
    if before.size < 5:
        raise measure.MeasureError("fewer than four reference periods before wake")
    window = (t >= before[-5]) & (t <= wake)
    drift = np.ptp(wave["v(xdll.vc)"][window])
    offset = np.interp(wake, t, wave["v(xdll.vc)"] - wave["v(xdll.vmid)"])
    progress(f"VC moves {drift * 1e3:.3f} mV over the four reference periods before wake, "
             f"{offset * 1e3:+.3f} mV from VMID at wake")
    if drift > STANDBY_VC_DRIFT:
        raise measure.MeasureError(f"standby not settled at wake: VC moves {drift * 1e3:.2f} mV over the "
                                   f"four reference periods before it, more than {STANDBY_VC_DRIFT * 1e3:.2f} mV")

    # Phase of the fall of TAP8N against the next fall of TAP0N
    tap0 = measure.crossings(t, wave["v(xdll.buf0n)"], half, "fall")
    tap8 = measure.crossings(t, wave["v(xdll.buf8n)"], half, "fall")
    tap0, tap8 = tap0[tap0 > wake], tap8[tap8 > wake]
    if tap0.size < 3 or tap0[-1] < end - 1.5 * period:
        raise measure.MeasureError("tap 0 stops before the end of the run")
    errors = measure.phase_errors(tap0, tap8)
    progress("phase error per cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))

    # Codes after wake; the step response ends at the first DAC step
    bits = np.array([wave[f"v(d{k})"] > half for k in range(8)])
    codes = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    awake = t > wake
    steps = np.flatnonzero(np.diff(codes[awake]))
    response = errors
    if steps.size:
        first_step = t[awake][steps[0] + 1]
        response = errors[tap0[1:errors.size + 1] < first_step]
        progress(f"first DAC step at {first_step * 1e9:.2f} ns, after {response.size} comparisons")

    # Settling from the extrapolated settled value
    # The first difference is left out of the decay fit, because the first comparison carries
    # the line's first-edge offset after standby.
    result = measure.settling(response, SETTLE_TOLERANCE, first=1)
    progress(f"a {result.a:.4f}, settled {result.settled * 1e12:+.2f} ps, lock {result.lock}, "
             f"decay left {result.remaining * 1e12:.2f} ps")
    initial = errors[0]
    if abs(initial - wake_error) > max(abs(wake_error) / 5, 1e-12):
        raise measure.MeasureError(f"initial error {initial * 1e12:+.1f} ps is off the wake error "
                                   f"{wake_error * 1e12:+.1f} ps by more than a fifth")
    measure.require_settled(result, SETTLED_LIMIT)
    figures = {"initial_error_ps": initial * 1e12, "lock_cycles": result.lock}
    figures["relock_cycles"] = measure.count_cycles(ref_rises, wake, tap0[max(result.lock, 1)])
    figures["static_phase_ps"] = abs(result.settled) * 1e12
    figures["settled_phase_ps"] = result.settled * 1e12
    figures["remaining_decay_ps"] = result.remaining * 1e12
    figures["bw_ratio"] = measure.bandwidth_ratio(result.a)
    figures["loop_gain_a_transistors"] = result.a

    # Model against transistors on the same step
    predicted = loopmodel.phase_step(initial, result.settled, gain, response.size, first_offset)
    figures["step_error_pct"] = np.max(np.abs(predicted - response)) / abs(initial - result.settled) * 100

    # Duty of the four output cycles of the last reference period, from the fall of TAP0N
    out_rises = measure.crossings(t, wave["v(ckout)"], half, "rise")
    out_falls = measure.crossings(t, wave["v(ckout)"], half, "fall")
    anchors = [edge for edge in tap0 if np.count_nonzero(out_rises > edge) >= 5]
    if not anchors:
        raise measure.MeasureError("no reference period with four whole output cycles after it")
    duties = measure.duty_cycles(out_rises, out_falls, anchors[-1], 4)
    for k, duty in enumerate(duties):
        figures[f"duty_cycle{k}_pct"] = duty * 100
    figures["duty_error_pct"] = measure.duty_error_pct(duties)

    # Power locked and in standby, over whole reference periods
    active = measure.average_power(t, vdd, wave["i(vdd)"], ref_rises[-5], ref_rises[-1])
    if np.any(np.diff(codes[window])):
        raise measure.MeasureError("the codes change inside the standby power window")
    standby = measure.average_power(t, vdd, wave["i(vdd)"], before[-5], before[-1])
    figures["power_mw"] = active * 1e3
    figures["standby_pct"] = standby / active * 100

    # Pump pulses while the loop sits in standby
    quiet = (t > ref_rises[0]) & (t < wake)
    figures["standby_pump_pulses"] = sum(len(measure.crossings(t[quiet], wave[name][quiet], half, "rise"))
                                         for name in ("v(xdll.up)", "v(xdll.dn)"))

    # DAC steps after wake
    figures["dac_steps"] = int(steps.size)
    figures["dac_code"] = int(codes[-1])
    figures["cycles_run"] = measure.count_cycles(ref_rises, wake, end)
    return figures


def count_devices():
    """Flatten the DLL's hierarchy and count its transistors."""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "spice").glob("kielo_*.sp")))
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1].lower(), {"devices": 0, "children": []})
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("n"):
            current["devices"] += 1
        elif current is not None and head.startswith("x"):
            child = [word for word in words[1:] if "=" not in word][-1].lower()
            current["children"].append(child)

    def total(name):
        cell = cells[name]
        return cell["devices"] + sum(total(child) for child in cell["children"])

    return total("kielo_dll")


def main():
    parser = argparse.ArgumentParser(description="KIELO block and loop benches")
    parser.add_argument("bench", choices=["blocks", "range", "gains", "loop"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--fref", type=float, default=6e8)
    parser.add_argument("--wake-error", type=float, default=50.0, help="ps")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--dir")
    parser.add_argument("--plot", help="PNG of the tuning curves (blocks, range) or the lock transient (loop)")
    parser.add_argument("--pump-sample", type=int,
                        help="loop only: seeded offsets of this PFD and pump sample in the loop deck")
    args = parser.parse_args()
    if args.pump_sample is not None:
        if args.bench != "loop":
            parser.error("--pump-sample applies to the loop bench only")
        if not 0 <= args.pump_sample < len(PUMP_SEEDS):
            parser.error(f"--pump-sample must lie in 0 to {len(PUMP_SEEDS) - 1}")
    try:
        setting = Setting(args)
        setting.folder.mkdir(parents=True, exist_ok=True)
        progress(f"{args.bench} at {setting.corner}, {setting.vdd} V, {setting.temp} C, "
                 f"fref {setting.fref / 1e6:.0f} MHz, in {setting.folder}")
        if args.bench in ("blocks", "range", "gains"):
            figures, table = {"blocks": blocks, "range": tuning_range, "gains": band_gains}[args.bench](setting)
            if args.plot:
                draw_tuning(args.plot, table, setting)
        else:
            figures = loop(setting, args.plot)
    except (BenchError, SimulationError, OffsetError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
