#!/usr/bin/env python3
# Line mismatch bench
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.kielo_bench import (CODE_TOP, PROBE_BAND, PROBE_CODE, BenchError, code_for,  # noqa: E402
                                 code_sources, figure, metered_run, plan_band, quiet_retry, reference_pwl,
                                 shaped_plan)
from benches.spicerun import CORNERS, SimulationError, prepare  # noqa: E402
from model import measure  # noqa: E402
from model import skew  # noqa: E402

SIGMA_ONE_FIN = 0.025
CELLS = 8

# Seeds of the samples, one line each, the same parts at every temperature
# CI runs the first CI_SAMPLES, and the long run takes more from the same list.
SEEDS = [20261220 + 7919 * index for index in range(120)]
CI_SAMPLES = 30

# Timing of one run
# The line starts from its operating point with REF low, and the edge of the third REF rise is
# timed, because the coupled cell's second edge was still 0.52 ps off its third at ss and -40 C.
# One more REF rise follows, so tap 0 falls again as the timed edge reaches tap 8, as in a locked
# line. The clean line's runs time a fourth edge as well, to show that the third has settled.
REF_DELAY = 0.1e-9
QUIET_TIME = 12e-9
TIMED_EDGE = 3
CHECK_EDGE = 4
STOP_AFTER = 1.2
PROBE_STOP = 2.5
CEILING = 6e-12
FINE_CEILING = 2e-12
SETTLED_EDGE = 0.5e-12

# Search of the operating point on the clean line
NEAR = 0.005
SEARCH_RUNS = 5

# Lock of one sample by VC
LOCK_TOLERANCE = 0.5e-12
LOCK_RUNS = 6
VC_LIMIT = 0.15
GAIN_GUESS = 0.4
CONFIDENCE = 0.90

# Nets of the line, refbuf and combiner that are ports of the flattened copy
# The tap buffers' outputs are inner nets of the combiner, and all but BUF0N and BUF8N are
# brought out to ports after flattening, so the runs can time them.
TAPS = [f"tap{k}{side}" for k in range(CELLS + 1) for side in "pn"]
BUFFERS = [f"buf{k}{side}" for k in range(CELLS + 1) for side in "pn"]
PORTS = ["ref", "line_en", "vbn", "vbp", "band1", "band2", "band3", "band4", *TAPS, "cki", "buf0n", "buf8n", "vdd",
         "vss"]
SAMPLE_PORTS = PORTS + [net for net in BUFFERS if net not in PORTS]
WRAPPER = """.subckt {name} {ports}
xref ref line_en tap0p tap0n refo refob vbn vbp vdd vss kielo_refbuf
xline {taps} vbn vbp band1 band2 band3 band4 vdd vss kielo_line
xcomb {ptaps} {ntaps} cki buf0n buf8n vdd vss kielo_combiner
.ends {name}
"""

# One sample: the flattened line with its offsets, the clean bias and buffer, and the pump's and
# PFD's input stages in place of those blocks
SAMPLE_DECK = """* KIELO line mismatch sample
.include header.spice
.include cells.spice
.include {flat}
vdd vdd 0 {{vdd}}
{reference}
ven line_en 0 {{vdd}}
vbias bias_en 0 {{vdd}}
vout out_en 0 {{vdd}}
{codes}
evc vc 0 vmid 0 1
vdvc vcx vc {offset:.6g}
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias

* load ICP with the pump's reference diode
ndiode1 icps icp vdd vdd pmos_slvt l=20n nfin=48
ndiode2 icp icp icps vdd pmos_slvt l=20n nfin=48
cw_icps icps 0 {{cwire*cspread}}

* load the buffered TAP0N and TAP8N with the PFD's input inverters, as the combiner loads the others
npfd0n pfd0 buf0n 0 0 nmos_rvt l=20n nfin=4
npfd0p pfd0 buf0n vdd vdd pmos_rvt l=20n nfin=4
cpfd0 pfd0 0 {{0.6f*cspread}}
npfd8n pfd8 buf8n 0 0 nmos_rvt l=20n nfin=4
npfd8p pfd8 buf8n vdd vdd pmos_rvt l=20n nfin=4
cpfd8 pfd8 0 {{0.6f*cspread}}

xline {ports} {subckt}
xobuf cki out_en ckout vdd 0 kielo_obuf
cspine ckout 0 50f

* KLU, because the sparse solver's gmin and source stepping find no operating point at -40 C
.options method=trap klu
{analysis}
.end
"""

TRANSIENT = """{guess}
.tran 1p {stop:.6g} 0 {ceiling:.6g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt {vectors}
.endc"""

OPERATING_POINT = """.control
op
print all
.endc"""

def quiet_start(analysis, step):
    """The analysis, preceded by a transient from 0 V of the given step where step is set."""
    if not step:
        return analysis
    line = f"optran 0 0 0 {step:.6g} {QUIET_TIME:.6g} 0"
    return re.sub(r"(?m)^(run|op)$", lambda match: f"{line}\n{match.group(1)}", analysis, count=1)


# Nodes that a source sets, which take no starting guess
DRIVEN = {"vdd", "refsrc", "line_en", "bias_en", "out_en", "vc", "vcx",
          *(f"band{k}" for k in range(1, 5)), *(f"d{k}" for k in range(8))}


class NetlistError(ValueError):
    pass


def progress(text):
    print(f"[mismatch] {text}", file=sys.stderr, flush=True)


# Netlist flattening

def subcircuits(text):
    """Subcircuit bodies by lower-case name: (ports, element lines), continuations joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            if any(word.lower().startswith("params:") or "=" in word for word in words[2:]):
                raise NetlistError(f"{words[1]}: subcircuit parameters are not supported")
            current = (words[1].lower(), [word.lower() for word in words[2:]], [])
        elif head.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            if head.startswith("."):
                raise NetlistError(f"{current[0]}: control line {words[0]} inside a subcircuit")
            current[2].append(words)
    if current is not None:
        raise NetlistError(f"{current[0]}: no .ends")
    return found


NODES = {"n": 4, "r": 2, "c": 2}


def flatten(name, library, nets, path=""):
    """Element lines of subcircuit name with every instance expanded.

    nets maps the subcircuit's ports to outer nets. Inner nets and element names get the
    instance path as a suffix, so every element keeps its first letter.
    """
    if name not in library:
        raise NetlistError(f"no subcircuit {name}")
    ports, body = library[name]
    if len(nets) != len(ports):
        raise NetlistError(f"{name}: {len(nets)} nets for {len(ports)} ports")
    mapping = dict(zip(ports, nets))

    def net(node):
        node = node.lower()
        if node == "0":
            return node
        return mapping.get(node, f"{node}_{path}" if path else node)

    lines = []
    for words in body:
        kind = words[0][0].lower()
        label = words[0].lower()
        tag = f"{label}_{path}" if path else label
        if kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != len(words) - 1:
                raise NetlistError(f"{name}: instance {words[0]} has parameters")
            child = plain[-1].lower()
            lines += flatten(child, library, [net(node) for node in plain[:-1]], tag)
        elif kind in NODES:
            count = NODES[kind]
            if len(words) < count + 2:
                raise NetlistError(f"{name}: short element line {' '.join(words)}")
            lines.append([tag, *[net(node) for node in words[1:count + 1]], *words[count + 1:]])
        else:
            raise NetlistError(f"{name}: element {words[0]} of a kind the flattener does not know")
    return lines


def fins(words):
    for word in words:
        if word.lower().startswith("nfin="):
            return int(word.split("=", 1)[1])
    raise NetlistError(f"device {words[0]} has no nfin")


def sample_netlist(name, library, offsets=None):
    """The refbuf, line and combiner as one flat subcircuit, each device with its threshold offset.

    offsets is a generator of standard normal draws, one for each device in netlist order, or
    None for the clean line.
    """
    wrapper = WRAPPER.format(name=name, ports=" ".join(PORTS), taps=" ".join(TAPS),
                             ptaps=" ".join(f"tap{k}p" for k in range(CELLS + 1)),
                             ntaps=" ".join(f"tap{k}n" for k in range(CELLS + 1)))
    library = dict(library)
    library.update(subcircuits(wrapper))
    lines = expose(flatten(name, library, PORTS), [net for net in BUFFERS if net not in PORTS], "xcomb")
    return offset_subcircuit(name, SAMPLE_PORTS, lines, offsets)


def expose(lines, nets, instance):
    """Rename the inner nets NET_instance of flattened lines to NET, each of which must be found."""
    inner = {f"{net}_{instance}": net for net in nets}
    found = set()
    renamed = []
    for words in lines:
        count = NODES[words[0][0]]
        nodes = words[1:count + 1]
        found.update(node for node in nodes if node in inner)
        renamed.append([words[0], *[inner.get(node, node) for node in nodes], *words[count + 1:]])
    missing = [inner[node].upper() for node in inner if node not in found]
    if missing:
        raise NetlistError(f"no net {', '.join(missing)} inside {instance}")
    return renamed


def offset_subcircuit(name, ports, lines, offsets=None):
    """Flattened element lines as one subcircuit, each device with its threshold offset.

    offsets is a generator of standard normal draws, one for each device in line order, or None
    for no offsets. Returns the subcircuit's text and its device count.
    """
    text = [f".subckt {name} {' '.join(ports)}"]
    devices = 0
    for words in lines:
        if words[0].startswith("n"):
            devices += 1
            if offsets is not None:
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise NetlistError(f"device {words[0]} already carries delvtrand")
                shift = SIGMA_ONE_FIN / math.sqrt(fins(words)) * offsets()
                words = [*words, f"delvtrand={shift:.6e}"]
        text.append(" ".join(words))
    text.append(f".ends {name}")
    return "\n".join(text) + "\n", devices


def draws(seed):
    rng = np.random.default_rng(seed)
    return lambda: float(rng.standard_normal())


# Tap times

def path_edges(prefix="tap"):
    """The combiner's path: TAP0N fall, TAP1P rise, TAP2N fall, and so on to TAP8N fall."""
    return [(f"{prefix}{k}n", "fall") if k % 2 == 0 else (f"{prefix}{k}p", "rise") for k in range(CELLS + 1)]


def tap_times(wave, vdd, launch_after, limit, prefix="tap", origin=None):
    """Times of the path's edges for the first TAP0N fall after launch_after, from origin or that fall.

    Each edge must follow the one before within limit, half a period, after which the other
    rail's edge of the same tap would come first. With prefix "buf" the path is that of the tap
    buffers' outputs.
    """
    times = []
    start = launch_after
    for name, edge in path_edges(prefix):
        found = measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, edge)
        found = found[found > start]
        if not found.size or found[0] - start > limit:
            raise measure.MeasureError(f"no {edge} of {name.upper()} within {limit * 1e12:.0f} ps "
                                       f"after {start * 1e12:.0f} ps")
        times.append(found[0])
        start = found[0]
    times = np.array(times)
    return times - (times[0] if origin is None else origin)


def pair_skew(wave, vdd, fall, limit):
    """TAP8P's rise less TAP8N's fall at time fall, for the rise nearest that fall."""
    rises = measure.crossings(wave["time"], wave["v(tap8p)"], vdd / 2, "rise")
    nearest = rises[np.argmin(np.abs(rises - fall))] if rises.size else None
    if nearest is None or abs(nearest - fall) > limit:
        raise measure.MeasureError(f"no rise of TAP8P within {limit * 1e12:.0f} ps of the TAP8N fall "
                                   f"at {fall * 1e12:.0f} ps")
    return nearest - fall


def high_times(wave, vdd, launch):
    """High times of the four output cycles at CKI that follow the TAP0N fall at launch."""
    rises = measure.crossings(wave["time"], wave["v(cki)"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(cki)"], vdd / 2, "fall")
    rises = rises[rises > launch][:CELLS // 2]
    if rises.size < CELLS // 2:
        raise measure.MeasureError(f"{rises.size} CKI rises after tap 0, need {CELLS // 2}")
    highs = []
    for rise in rises:
        after = falls[falls > rise]
        if not after.size:
            raise measure.MeasureError("CKI does not fall after its last rise")
        highs.append(after[0] - rise)
    return np.array(highs)


# Runs

class Bench:
    """Corner, conditions and run folder, from signoff's variables or the command line."""

    REQUIRED = ("CORNER", "VDD", "TEMP", "FREF", "DIR")

    def __init__(self, args, env=None):
        env = os.environ if env is None else env
        if env.get("SIGNOFF_HEADER"):
            missing = [f"SIGNOFF_{name}" for name in self.REQUIRED if not env.get(f"SIGNOFF_{name}")]
            if missing:
                raise BenchError("sign-off run without " + ", ".join(missing))
            values = {name: env[f"SIGNOFF_{name}"] for name in self.REQUIRED}
        else:
            base = CORNERS[args.corner]
            values = dict(CORNER=args.corner, VDD=base["vdd"],
                          TEMP=base["temp"] if args.temp is None else args.temp, FREF=args.fref, DIR=args.dir)
        try:
            self.corner = str(values["CORNER"])
            self.vdd = float(values["VDD"])
            self.temp = float(values["TEMP"])
            self.period = 1 / float(values["FREF"])
        except ValueError as error:
            raise BenchError(f"bad run setting: {error}") from None
        default = ROOT / "build" / "bench" / f"mismatch_{self.corner}_{self.temp:+.0f}C"
        self.folder = pathlib.Path(values["DIR"] or default)
        self.cpu = 0.0
        self.runs = 0
        self.devices = 0
        self.guess = None
        self.quiet = None

    def deck(self, name, band, code, offset, seed, rises, periods, analysis):
        """Lay out a run folder with the flattened line and its deck, and run it; return folder and log."""
        folder = prepare(self.folder / name, self.corner, self.temp, self.vdd)
        library = subcircuits((folder / "cells.spice").read_text() + "\n" + (folder / "levels.spice").read_text())
        netlist, self.devices = sample_netlist("kielo_line_sample", library, None if seed is None else draws(seed))
        source = "clean" if seed is None else f"seed {seed}, {SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin"
        (folder / "line_flat.spice").write_text(
            f"* Generated by benches/mismatch.py: refbuf, line and combiner, flattened ({source})\n" + netlist)
        if self.guess is not None:
            (folder / "guess.spice").write_text(self.guess)
        # Start from a quiet transient where the operating point fails
        # The line's continuation fails at -40 C here as in the tuning decks. At ss and -40 C the
        # bias needs about 12 ns to start from 0 V, where 4 ns left the line 25 % slow. Runs with
        # the clean line's operating point as their guess start from it instead.
        deck = folder / "sample.sp"
        quiet = None if self.guess is not None else self.quiet
        while True:
            text = SAMPLE_DECK.format(flat="line_flat.spice", reference=reference_pwl(rises, periods),
                                      codes=code_sources(band, code), offset=offset,
                                      ports=" ".join("0" if net == "vss" else net for net in SAMPLE_PORTS),
                                      subckt="kielo_line_sample", analysis=quiet_start(analysis, quiet))
            deck.write_text(text)
            self.runs += 1
            try:
                log = metered_run(self, deck, folder)
                break
            except SimulationError as error:
                retry = quiet_retry(quiet, error)
                if not retry:
                    raise
                quiet = retry[0]
                progress(f"{name}: {retry[1]}")
        if self.guess is None:
            self.quiet = quiet
        if "cannot create a new element" in log:
            raise SimulationError(f"{name}: KLU refused a starting guess")
        return folder, log

    def simulate(self, name, band, code, offset=0.0, seed=None, timed=TIMED_EDGE, probe=False):
        """One run of the line at band, code and VC - VMID = offset, from its operating point.

        Returns the path's tap times and the CKI high times of edge timed, and with three or more
        edges the tap times of the edge before it. A probe times the first edge alone, with REF held
        high, and waits for a line of up to PROBE_STOP periods.
        """
        rises = [REF_DELAY + k * self.period for k in range(timed if probe else timed + 1)]
        periods = [2 * PROBE_STOP * self.period] if probe else [self.period] * len(rises)
        stop = rises[timed - 1] + (PROBE_STOP if probe else STOP_AFTER) * self.period + 0.1e-9
        vectors = [*TAPS, *BUFFERS, "cki", "ref"]

        # Run again with a finer ceiling where the transient stops on its time step
        for ceiling in (CEILING, FINE_CEILING):
            analysis = TRANSIENT.format(guess=".include guess.spice" if self.guess else "", stop=stop,
                                        ceiling=ceiling, vectors=" ".join(f"v({net})" for net in vectors))
            try:
                folder, _ = self.deck(name, band, code, offset, seed, rises, periods, analysis)
                break
            except SimulationError as error:
                message = str(error).lower()
                if "timestep too small" not in message or "op failed" in message or ceiling == FINE_CEILING:
                    raise
                progress(f"{name}: time step too small, running again with a {FINE_CEILING * 1e12:g} ps ceiling")
        wave = measure.read_wrdata(folder / "waves.txt", [f"v({net})" for net in vectors])
        return edges(wave, self.vdd, self.period, timed, name, len(rises))

    def take_guess(self, band, code):
        """Keep the clean line's operating point as the starting guess of later runs.

        Newton then reaches each sample's own operating point in a few iterations, where the
        stepping from zero takes about a thousand.
        """
        _, log = self.deck(f"guess_b{band}_c{code}", band, code, 0.0, None, [REF_DELAY], [self.period],
                              OPERATING_POINT)
        lines = [f"* Generated by benches/mismatch.py: operating point of the clean line, band {band}, code {code}"]
        for match in re.finditer(r"(?m)^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", log.lower()):
            node, value = match.groups()
            if "#" not in node and not node.endswith("branch") and node not in DRIVEN:
                lines.append(f".nodeset v({node})={value}")
        if len(lines) < len(TAPS) + 2:
            raise BenchError(f"the clean line's operating point printed {len(lines) - 1} nodes")
        self.guess = "\n".join(lines) + "\n"
        return len(lines) - 1


def edges(wave, vdd, period, timed, name, count):
    """Tap and buffer times and the tap 8 P/N skew of REF edge timed, and its CKI high times.

    From the third edge on, the same figures of the edge before it are returned as previous,
    previous_buffers and previous_pn. Buffer times count from the TAP0N fall.
    """
    rises = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    if rises.size != count:
        raise BenchError(f"{name}: {rises.size} REF rises, expected {count}")
    launches = measure.crossings(wave["time"], wave["v(tap0n)"], vdd / 2, "fall")
    found = {}
    for edge in range(max(1, timed - 1), timed + 1):
        rise = rises[edge - 1]
        launch = launches[launches > rise]
        if not launch.size or launch[0] > rise + period / 2:
            raise BenchError(f"{name}: no TAP0N fall within half a period of REF rise {edge}")
        taps = tap_times(wave, vdd, rise, period / 2)
        found[edge] = dict(launch=launch[0], times=taps,
                           buffers=tap_times(wave, vdd, rise, period / 2, prefix="buf", origin=launch[0]),
                           pn=pair_skew(wave, vdd, launch[0] + taps[-1], period / 4))
    timed_edge = found[timed]
    result = dict(times=timed_edge["times"], buffers=timed_edge["buffers"], pn=timed_edge["pn"],
                  highs=high_times(wave, vdd, timed_edge["launch"]))
    if timed >= CHECK_EDGE:
        result.update(previous=found[timed - 1]["times"], previous_buffers=found[timed - 1]["buffers"],
                      previous_pn=found[timed - 1]["pn"])
    return result


# Operating point

def planned(plan, band, code):
    """Line delay at a code from the plan's two ends, with delay = c0 + c1 / (384 + code)."""
    slow, fast = plan[band]
    x0, x1 = 1 / 384, 1 / (384 + CODE_TOP)
    slope = (slow - fast) / (x0 - x1)
    return fast + slope * (1 / (384 + code) - x1)


def clip(code):
    return min(CODE_TOP, max(0, code))


def operating_point(bench):
    """Band and code whose clean line has a delay within NEAR of the period, VC at VMID.

    The first edge of a probe run at the probe band and code scales the block bench's band shape
    at the run's own condition, as the block and loop benches do. Each run scales the plan by what
    it measured, and codes within a band follow the current law through the measured points.
    """
    period = bench.period
    probe = bench.simulate(f"probe_b{PROBE_BAND}_c{PROBE_CODE}", PROBE_BAND, PROBE_CODE, timed=1, probe=True)
    plan = shaped_plan(PROBE_BAND, PROBE_CODE, probe["times"][-1])
    progress(f"probe, band {PROBE_BAND} code {PROBE_CODE}: first edge {probe['times'][-1] * 1e12:.1f} ps, "
             f"band 0 guessed at {plan[0][0] * 1e12:.0f} ps at code 0")
    band = plan_band(plan, period)
    code = clip(code_for([(0, plan[band][0]), (CODE_TOP, plan[band][1])], period))
    measured = {}
    for _ in range(SEARCH_RUNS):
        result = bench.simulate(f"clean_b{band}_c{code}", band, code, timed=CHECK_EDGE)
        settle = np.max(np.abs(result["times"] - result["previous"]))
        delay = result["previous"][-1]
        measured[band, code] = dict(result, settle=settle, delay=delay)
        progress(f"clean line, band {band} code {code}: {delay * 1e12:.1f} ps at a {period * 1e12:.1f} ps "
                 f"period, edges {CHECK_EDGE - 1} and {CHECK_EDGE} apart by {settle * 1e12:.2f} ps at most")
        if abs(delay / period - 1) <= NEAR:
            break

        # Scale the plan, then correct the code or move the band
        ratio = delay / planned(plan, band, code)
        plan = {key: (slow * ratio, fast * ratio) for key, (slow, fast) in plan.items()}
        points = [(known, value["delay"]) for (other, known), value in measured.items() if other == band]
        following = code_for(points, period)
        if not 0 <= following <= CODE_TOP:
            step = 1 if following < 0 else -1
            if band + step not in plan:
                raise BenchError(f"no band reaches a line delay of {period * 1e12:.1f} ps")
            band += step
            following = code_for([(0, plan[band][0]), (CODE_TOP, plan[band][1])], period)
        if (band, clip(following)) in measured:
            break
        code = clip(following)
    (band, code), best = min(measured.items(), key=lambda item: abs(item[1]["delay"] - period))
    if abs(best["delay"] / period - 1) > NEAR:
        raise BenchError(f"no code within {NEAR * 100:g}% of the period after {len(measured)} runs "
                         f"(best band {band} code {code}, {best['delay'] * 1e12:.1f} ps)")
    if best["settle"] > SETTLED_EDGE:
        raise BenchError(f"the clean line's timed edge is {best['settle'] * 1e12:.2f} ps off the edge after it")
    return band, code, best


# Samples

def sample_figures(results, clean, period):
    """Skew, cell spread, P/N skew and duty figures of the samples against the clean line.

    The skew is taken at the tap buffers' outputs on the combiner's path, each sample scaled onto
    its own BUF8N as the loop locks it. The line's share is the same at the taps, and the buffers'
    share is what the buffers add to it.
    """
    count = len(results)
    if count < 2:
        raise BenchError("the figures need at least two samples")
    middle = CELLS // 2
    times = np.array([result["times"] for result in results])
    buffers = np.array([result["buffers"] for result in results])
    line = skew.corrected_errors(times) - skew.corrected_errors(clean["previous"])
    deviation = skew.corrected_errors(buffers) - skew.corrected_errors(clean["previous_buffers"])
    own = deviation - line
    tap_rms = np.sqrt(np.mean(deviation ** 2, axis=0))
    line_rms = float(np.sqrt(np.mean(line[:, middle] ** 2)))
    own_rms = float(np.sqrt(np.mean(own[:, middle] ** 2)))
    worst = int(np.argmax(np.abs(deviation[:, middle])))

    # Spread of each cell against the clean line, as a share of the mean cell delay
    cells = np.diff(times, axis=1)
    clean_cells = np.diff(clean["previous"])
    unit = clean["previous"][-1] / CELLS
    cell_sigma = np.sqrt(np.mean((cells - clean_cells) ** 2, axis=0)) / unit
    sigma_e = float(np.sqrt(np.mean(cell_sigma ** 2)))
    relative = (cells - clean_cells) / unit
    spread = math.sqrt(np.sum(relative[:, :-1] ** 2) * np.sum(relative[:, 1:] ** 2))
    neighbour = float(np.sum(relative[:, :-1] * relative[:, 1:]) / spread) if spread else 0.0

    figures = {"samples": count}
    for tap in range(1, CELLS):
        figures[f"skew_rms_tap{tap}_ps"] = tap_rms[tap] * 1e12
    figures["skew_mid_rms_ps"] = tap_rms[middle] * 1e12
    figures["skew_mid_upper90_ps"] = skew.rms_upper_bound(tap_rms[middle], count, CONFIDENCE) * 1e12
    figures["skew_mid_worst_ps"] = deviation[worst, middle] * 1e12
    figures["skew_mid_worst_sample"] = worst
    figures["skew_mid_line_ps"] = line_rms * 1e12
    figures["skew_mid_buffers_ps"] = own_rms * 1e12
    shares = line_rms ** 2 + own_rms ** 2
    figures["skew_mid_line_share_pct"] = line_rms ** 2 / shares * 100 if shares else 0.0
    figures["skew_mid_buffers_share_pct"] = own_rms ** 2 / shares * 100 if shares else 0.0
    for cell in range(CELLS):
        figures[f"sigma_e_cell{cell + 1}_pct"] = cell_sigma[cell] * 100
    figures["sigma_e_pct"] = sigma_e * 100
    figures["skew_mid_law_ps"] = skew.skew_rms(period, sigma_e, middle, CELLS) * 1e12
    figures["cell_neighbour_correlation"] = neighbour
    figures["line_delay_sigma_ps"] = float(np.std(times[:, -1] - clean["previous"][-1])) * 1e12

    # P/N skew at tap 8 against the clean line's
    pairs = np.array([result["pn"] for result in results]) - clean["previous_pn"]
    for index, value in enumerate(pairs):
        figures[f"pn_skew_s{index:02d}_ps"] = value * 1e12
    figures["pn_skew_rms_ps"] = float(np.sqrt(np.mean(pairs ** 2))) * 1e12
    figures["pn_skew_worst_ps"] = measure.worst(pairs) * 1e12

    # Duty of the four output cycles, over the sample's own mean output cycle
    # A locked loop scales the buffered line onto T, which leaves each high time's share of the
    # cycle as it is.
    duties = np.array([4 * result["highs"] / (result["buffers"][-1] - result["buffers"][0])
                       for result in results]) * 100
    sigmas = np.std(duties, axis=0, ddof=1)
    for cycle in range(CELLS // 2):
        figures[f"duty_mean_cycle{cycle}_pct"] = float(np.mean(duties[:, cycle]))
        figures[f"duty_sigma_c{cycle}_pts"] = float(sigmas[cycle])
    figures["duty_sigma_max_pts"] = float(np.max(sigmas))
    figures["duty_error_max_pct"] = float(np.max(np.abs(duties - 50)))
    for index, row in enumerate(duties):
        for cycle, value in enumerate(row):
            figures[f"duty_s{index:02d}_cycle{cycle}_pct"] = float(value)
    return figures, deviation, duties


def lock_check(bench, band, code, index, free):
    """Lock one sample by VC until tap 8 lands on T, and compare its taps with the corrected free run."""
    period = bench.period
    seed = SEEDS[index]
    offsets, delays = [0.0], [free["times"][-1]]
    gain = GAIN_GUESS * period
    offset = (delays[-1] - period) / gain
    locked = None
    for step in range(LOCK_RUNS):
        if abs(offset) > VC_LIMIT:
            raise BenchError(f"sample {index} needs VC {offset * 1e3:+.0f} mV from VMID to lock")
        result = bench.simulate(f"lock_s{index:02d}_{step}", band, code, offset, seed)
        offsets.append(offset)
        delays.append(result["times"][-1])
        progress(f"sample {index} at VC {offset * 1e3:+.2f} mV from VMID: line delay {delays[-1] * 1e12:.2f} ps")
        if abs(delays[-1] - period) <= LOCK_TOLERANCE:
            locked = result
            break
        if delays[-1] != delays[-2]:
            gain = -(delays[-1] - delays[-2]) / (offsets[-1] - offsets[-2])
        offset += (delays[-1] - period) / gain
    if locked is None:
        raise BenchError(f"sample {index} did not lock within {LOCK_TOLERANCE * 1e12:g} ps in {LOCK_RUNS} runs")
    taps = np.arange(CELLS + 1) / CELLS
    locked_errors = locked["times"] - taps * period
    corrected = skew.corrected_errors(free["times"])
    difference = locked_errors - corrected
    progress("locked tap errors (ps):    " + " ".join(f"{value * 1e12:+6.2f}" for value in locked_errors))
    progress("corrected tap errors (ps): " + " ".join(f"{value * 1e12:+6.2f}" for value in corrected))
    return {"lock_sample": index, "lock_vc_offset_mv": offsets[-1] * 1e3,
            "lock_line_error_ps": (delays[-1] - period) * 1e12,
            "lock_tap4_difference_ps": difference[CELLS // 2] * 1e12,
            "lock_worst_difference_ps": float(np.max(np.abs(difference))) * 1e12}


def mismatch(bench, count, lock_index=None):
    period = bench.period
    band, code, clean = operating_point(bench)
    progress(f"starting guess of {bench.take_guess(band, code)} nodes from the clean line")
    clean_errors = skew.corrected_errors(clean["previous"])
    clean_buffers = skew.corrected_errors(clean["previous_buffers"])
    figures = {"band": band, "dac_code": code, "clean_line_delay_ps": clean["delay"] * 1e12,
               "clean_line_error_ps": (clean["delay"] - period) * 1e12, "clean_settle_ps": clean["settle"] * 1e12,
               "clean_tap4_error_ps": clean_errors[CELLS // 2] * 1e12}
    progress("clean corrected tap errors (ps): " + " ".join(f"{value * 1e12:+6.2f}" for value in clean_errors))
    progress("clean corrected buffer errors (ps): " + " ".join(f"{value * 1e12:+6.2f}" for value in clean_buffers)
             + f", tap 8 P/N skew {clean['previous_pn'] * 1e12:+.2f} ps")

    # Run every sample at the clean line's point
    results = []
    for index, seed in enumerate(SEEDS[:count]):
        result = bench.simulate(f"sample_{index:02d}", band, code, seed=seed)
        results.append(result)
        error = (skew.corrected_errors(result["times"]) - clean_errors)[CELLS // 2]
        buffered = (skew.corrected_errors(result["buffers"]) - clean_buffers)[CELLS // 2]
        duty = 4 * result["highs"] / (result["buffers"][-1] - result["buffers"][0]) * 100
        progress(f"sample {index:2d} (seed {seed}): line {(result['times'][-1] - period) * 1e12:+6.1f} ps from T, "
                 f"tap 4 {error * 1e12:+6.2f} ps, buffer 4 {buffered * 1e12:+6.2f} ps, tap 8 P/N "
                 f"{(result['pn'] - clean['previous_pn']) * 1e12:+6.2f} ps, duty "
                 + " ".join(f"{value:.2f}" for value in duty) + f" %, {bench.cpu:.0f} s so far")
    if count:
        found, _, _ = sample_figures(results, clean, period)
        figures.update(found)
        figures["devices_with_offsets"] = bench.devices

    # Lock one sample by VC, to check the correction
    if lock_index is not None:
        free = results[lock_index] if lock_index < count else bench.simulate(
            f"sample_{lock_index:02d}", band, code, seed=SEEDS[lock_index])
        figures.update(lock_check(bench, band, code, lock_index, free))
    figures["runs"] = bench.runs
    figures["cpu_s"] = bench.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description="seeded threshold mismatch of the line, refbuf and combiner")
    parser.add_argument("--corner", default="ss", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--fref", type=float, default=6e8)
    parser.add_argument("--samples", type=int, default=CI_SAMPLES, help="first samples of the seed list to run")
    parser.add_argument("--lock-sample", type=int, help="also lock this sample by VC and compare")
    parser.add_argument("--dir")
    args = parser.parse_args()
    if not 0 <= args.samples <= len(SEEDS):
        parser.error(f"--samples must lie in 0 to {len(SEEDS)}")
    if args.lock_sample is not None and not 0 <= args.lock_sample < len(SEEDS):
        parser.error(f"--lock-sample must lie in 0 to {len(SEEDS) - 1}")
    try:
        bench = Bench(args)
        bench.folder.mkdir(parents=True, exist_ok=True)
        progress(f"mismatch at {bench.corner}, {bench.vdd} V, {bench.temp} C, fref {1e-6 / bench.period:.0f} MHz, "
                 f"{args.samples} samples, in {bench.folder}")
        figures = mismatch(bench, args.samples, args.lock_sample)
    except (BenchError, SimulationError, NetlistError, measure.MeasureError, ValueError) as error:
        progress(f"failed: {error}")
        return 1
    for name, value in figures.items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
