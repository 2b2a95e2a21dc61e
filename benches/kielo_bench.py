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
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spicerun import CORNERS, SimulationError, measures, prepare, run  # noqa: E402
from model import measure  # noqa: E402
from model import loop as loopmodel  # noqa: E402
from benches import plot_results  # noqa: E402

CODE_BASE = 384
CODE_TOP = 255
BANDS = 5
SPINE_CAP = "50f"
SETTLE_TOLERANCE = 5e-12
REF_START = 3e-9
WAKE_TRANSIENT = 2


def progress(text):
    # Progress goes to stderr so that only figures appear as `name = number` on stdout.
    print(f"[kielo] {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Setting:
    """Corner, supply and conditions of one bench run, from signoff's variables or the command line."""

    def __init__(self, args):
        env = os.environ
        self.corner = env.get("SIGNOFF_CORNER") or args.corner
        base = CORNERS[self.corner]
        self.vdd = float(env.get("SIGNOFF_VDD") or base["vdd"])
        self.temp = float(env.get("SIGNOFF_TEMP") or base["temp"])
        self.cspread = float(env.get("SIGNOFF_CSPREAD") or base["cspread"])
        self.fref = float(env.get("SIGNOFF_FREF") or args.fref)
        self.wake_error = float(env.get("SIGNOFF_WAKE_ERROR_PS") or args.wake_error) * 1e-12
        self.signoff = bool(env.get("SIGNOFF_HEADER"))
        if self.signoff and not env.get("SIGNOFF_DIR"):
            raise SystemExit("SIGNOFF_HEADER is set but SIGNOFF_DIR is not")
        default = ROOT / "build" / "bench" / f"{self.corner}_{self.fref / 1e6:.0f}MHz_{self.wake_error * 1e12:+.0f}ps"
        self.folder = pathlib.Path(env.get("SIGNOFF_DIR") or args.dir or default)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = 0.0

    def simulate(self, name, text, timeout=3600):
        """Write one deck in its own folder, run it, and return its log."""
        folder = prepare(self.folder / name, self.corner, self.temp, self.vdd)
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = run(deck, folder, timeout=timeout)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return folder, log


def code_sources(band, code, prefix="v"):
    lines = [f"{prefix}band{k} band{k} 0 {{{'vdd' if band >= k else '0'}}}" for k in range(1, 5)]
    lines += [f"{prefix}d{k} d{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(8)]
    return "\n".join(lines)


def reference_pwl(period, warm_period, warm_edges, edges, start=0.2e-9):
    """REF as a PWL source: a few slow warm-up cycles, then the running period."""
    points = [(0.0, 0.0)]
    for index in range(warm_edges + edges):
        length = warm_period if index < warm_edges else period
        rise = start
        fall = start + length / 2
        points += [(rise, 0.0), (rise + 20e-12, None), (fall, None), (fall + 20e-12, 0.0)]
        start += length
    text = " ".join(f"{time:.6g} {{vdd}}" if level is None else f"{time:.6g} 0" for time, level in points)
    return f"vref refsrc 0 pwl({text})\nrref refsrc ref 100", start


def reference_source(period, delay=0.2e-9):
    return (f"vref refsrc 0 pulse(0 {{vdd}} {delay:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})\n"
            "rref refsrc ref 100")


# Open-line delay at one band, DAC code and VC offset from VMID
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
+ tap0n tap1n tap2n tap3n tap4n tap5n tap6n tap7n tap8n cki vdd 0 kielo_combiner
xpfd tap0p tap8p 0 up upb dn dnb vdd 0 kielo_pfd
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
xcpl up upb dn dnb icp 0 0 vmid cpvc vdd 0 kielo_cp

.options method=trap
.tran 1p {stop:.6g} 0 {step} {start_mode}
.meas tran delay trig v(tap0p) val={{vdd/2}} rise={edge} td={start:.6g} targ v(tap8p) val={{vdd/2}} rise={edge} td={start:.6g}
.end
"""


TUNING_PERIOD = 3.2e-9


def line_delay(setting, band, code, offset=0.0, period=TUNING_PERIOD, tag=""):
    """Rising-edge delay from tap 0 to tap 8 in steady running.

    The first edges after the operating point run slower than steady, and a line longer than
    about 1.6 periods swallows the reference pulse while they do. Tuning points therefore run at a
    period longer than the slowest line and time the second edge. A point at the loop's own
    period starts with two slow cycles and times the fifth edge, checked against the fourth.
    Where the operating point does not converge (the series band switches at ff), the point is
    run again from a supply ramp with every node at 0 V, the reference starting once the bias
    has settled.
    """
    name = f"line_b{band}_c{code}{tag}"
    try:
        return _line_delay(setting, band, code, offset, period, name, 0.2e-9, False)
    except SimulationError as error:
        if "op failed" not in str(error).lower() and "timestep too small" not in str(error).lower():
            raise
        progress(f"{name}: no operating point, running again from a supply ramp")
        return _line_delay(setting, band, code, offset, period, name + "_ramp", REF_START, True)


def _line_delay(setting, band, code, offset, period, name, start, ramp):
    supply = "vdd vdd 0 pwl(0 0 200p {vdd})" if ramp else "vdd vdd 0 {vdd}"
    begin = start - 0.1e-9
    common = dict(codes=code_sources(band, code), offset=offset, step="2p", start=begin,
                  supply=supply, start_mode="uic" if ramp else "")
    if period >= TUNING_PERIOD:
        text = LINE_DECK.format(reference=reference_source(period, start),
                                stop=start + period + 3.4e-9, edge=2, **common)
        check = 2
    else:
        source, stop = reference_pwl(period, TUNING_PERIOD, 2, 4, start)
        text = LINE_DECK.format(reference=source, stop=stop + 0.5e-9, edge=5, **common)
        check = 4
    text = text.replace(".end\n", f".meas tran check trig v(tap0p) val={{vdd/2}} rise={check} td={begin:.6g} "
                                   f"targ v(tap8p) val={{vdd/2}} rise={check} td={begin:.6g}\n.end\n")
    _, log = setting.simulate(name, text)
    found = measures(log)
    value, checked = found.get("delay"), found.get("check")
    if value is None or checked is None or value <= 0:
        raise SimulationError(f"{name}: no line delay measured")
    if abs(value - checked) > 0.03 * value:
        raise SimulationError(f"{name}: line delay not steady ({checked * 1e12:.1f} then {value * 1e12:.1f} ps)")
    return value


# Pump current into VC held at VMID
PUMP_DECK = """* KIELO pump current
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vbias bias_en 0 {{vdd}}
{codes}
xbias vmid d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
vup up 0 {{{up}}}
vupb upb 0 {{{upb}}}
vdn dn 0 {{{dn}}}
vdnb dnb 0 {{{dnb}}}
ecp vcs 0 vmid 0 1
vsense vcs vc 0
xcp up upb dn dnb icp bias_en 0 vmid vc vdd 0 kielo_cp
.op
.control
op
print i(vsense)
.endc
.end
"""


def pump_current(setting, band, code, direction):
    levels = {"up": ("vdd", "0", "0", "vdd"), "dn": ("0", "vdd", "vdd", "0")}[direction]
    text = PUMP_DECK.format(codes=code_sources(band, code), up=levels[0], upb=levels[1],
                            dn=levels[2], dnb=levels[3])
    _, log = setting.simulate(f"pump_{direction}_b{band}_c{code}", text)
    match = re.search(r"i\(vsense\)\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"pump {direction}: no current printed")
    return abs(float(match.group(1)))


def tuning(setting, bands=range(BANDS)):
    """Delay of the line at both DAC ends of every band, VC at VMID."""
    table = {}
    for band in bands:
        for code in (0, CODE_TOP):
            table[band, code] = line_delay(setting, band, code)
            progress(f"band {band} code {code}: line delay {table[band, code] * 1e12:.1f} ps")
    return table


def band_overlaps(table):
    """Overlap of each pair of neighbouring bands, as a share of the frequency where they meet.

    Band b + 1 is the slower one, so its fastest frequency must reach above band b's slowest.
    """
    bands = sorted({band for band, _ in table})
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise measure.MeasureError(f"tuning table has bands {bands}, need 0 to n")
    missing = [(band, code) for band in bands for code in (0, CODE_TOP) if (band, code) not in table]
    if missing:
        raise measure.MeasureError(f"tuning table lacks {missing}")
    overlaps = {}
    for band in bands[:-1]:
        slowest = 4 / table[band, 0]
        fastest_next = 4 / table[band + 1, CODE_TOP]
        overlaps[band] = (fastest_next - slowest) / slowest * 100
    return overlaps


def report_tuning(table):
    bands = sorted({band for band, _ in table})
    slowest = {band: 4 / table[band, 0] / 1e9 for band in bands}
    fastest = {band: 4 / table[band, CODE_TOP] / 1e9 for band in bands}
    figure("fout_min_ghz", min(slowest.values()))
    figure("fout_max_ghz", max(fastest.values()))
    overlaps = band_overlaps(table)
    for band, overlap in overlaps.items():
        figure(f"band_overlap_{band}{band + 1}_pct", overlap)
    figure("band_overlap_pct", min(overlaps.values()))
    for band in bands:
        figure(f"band{band}_fout_low_ghz", slowest[band])
        figure(f"band{band}_fout_high_ghz", fastest[band])


def choose_codes(table, period):
    """Pick the band whose DAC range puts the period nearest its geometric centre, and the code."""
    best = None
    for band in sorted({band for band, _ in table}):
        slow, fast = table[band, 0], table[band, CODE_TOP]
        if not fast <= period <= slow:
            continue
        margin = min(math.log(slow / period), math.log(period / fast))
        if best is None or margin > best[0]:
            best = (margin, band)
    if best is None:
        raise SimulationError(f"no band reaches a period of {period * 1e12:.1f} ps")
    band = best[1]

    # Interpolate the code in cell current, which the delay follows inversely
    slow, fast = table[band, 0], table[band, CODE_TOP]
    current = CODE_BASE * slow / period
    top = CODE_BASE * slow / fast
    code = round((current - CODE_BASE) / (top - CODE_BASE) * CODE_TOP)
    return band, max(0, min(CODE_TOP, code))


def pump_capacitor():
    """C_c as drawn in the pump netlist, before cspread."""
    text = (ROOT / "spice" / "kielo_cp.sp").read_text()
    match = re.search(r"(?im)^Cc\s+VC\s+VSS\s+\{([0-9.]+)f\*cspread\}", text)
    if not match:
        raise SimulationError("kielo_cp.sp: no control capacitor Cc VC VSS {...f*cspread} found")
    return float(match.group(1)) * 1e-15


def loop_gain(setting, band, code, period):
    """Per-cycle gain a = K_line I_cp / C_c from block runs at the chosen codes."""
    step = 0.03
    late = line_delay(setting, band, code, -step, period, "_vcl")
    early = line_delay(setting, band, code, +step, period, "_vch")
    kline = (late - early) / (2 * step)
    up = pump_current(setting, band, code, "up")
    down = pump_current(setting, band, code, "dn")
    capacitor = pump_capacitor() * setting.cspread
    gain = kline * 0.5 * (up + down) / capacitor
    progress(f"K_line {kline * 1e9:.3f} ps/mV, pump up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, a {gain:.3f}")
    return dict(kline=kline, up=up, down=down, gain=gain, relative=kline / period)


def draw_tuning(path, table, setting):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axis = plt.subplots(figsize=(5.5, 3.8))
    for band in sorted({band for band, _ in table}):
        codes = [0, CODE_TOP]
        axis.plot(codes, [4 / table[band, code] / 1e9 for code in codes], "o-", label=f"band {band}")
    axis.axhspan(2.4, 4.0, color="gray", alpha=0.15)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("output frequency 4/T (GHz)")
    axis.set_title(f"KIELO bands at the DAC ends, VC at VMID, {setting.corner}")
    axis.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path, dpi=90)


def blocks(setting, plot=None):
    table = tuning(setting)
    report_tuning(table)
    if plot:
        draw_tuning(plot, table, setting)
    band, code = choose_codes(table, 1 / setting.fref)
    progress(f"fref {setting.fref / 1e6:.0f} MHz: band {band}, code {code}")
    period = line_delay(setting, band, code, period=1 / setting.fref, tag="_cal")
    progress(f"line delay at band {band}, code {code}, running at 1/fref: {period * 1e12:.1f} ps")
    gain = loop_gain(setting, band, code, period)
    figure("kline_ps_per_mv", gain["kline"] * 1e9)
    figure("line_gain_per_v", gain["relative"])
    figure("pump_up_ua", gain["up"] * 1e6)
    figure("pump_down_ua", gain["down"] * 1e6)
    figure("loop_gain_a", gain["gain"])
    figure("bw_ratio_blocks", measure.bandwidth_ratio(gain["gain"]))
    figure("cpu_s", setting.cpu)
    return table, band, code, period, gain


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
.options method=trap
.tran 1p {stop:.6g} 0 {step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} v(ref) v(xdll.tap0p) v(xdll.tap8p) v(ckout) v(stby) v(xdll.vc) i(vdd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xdll.up) v(xdll.dn)
.endc
.end
"""

LOGIC = """abridge_in [clk_div rst_n late early late_w early_w above below] [dclk drst dlate dearly dlw dew dabove dbelow] bridge_in
.model bridge_in adc_bridge in_low={{vdd*0.4}} in_high={{vdd*0.6}} rise_delay=10p fall_delay=10p
actrl [dclk drst dlate dearly dlw dew dabove dbelow]
+ [dband1 dband2 dband3 dband4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dpfd dcp dline dbias dout dlock dstby] logic
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}" {plusargs}]
abridge_out [dband1 dband2 dband3 dband4 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dpfd dcp dline dbias dout dlock dstby]
+ [band1 band2 band3 band4 d7 d6 d5 d4 d3 d2 d1 d0 pfd_en cp_en line_en bias_en out_en lock stby] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p
"""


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
    _, band, code, calibrated, gain = blocks(setting)

    # Wake with the reference set so that the line starts wake_error late
    period = calibrated - setting.wake_error
    progress(f"reference period {period * 1e12:.1f} ps for a wake error of {setting.wake_error * 1e12:+.0f} ps")
    folder = setting.folder / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vvp = build_logic(folder)
    wake_cycles = 7
    plusargs = f'"+band={band}" "+dac={code}" "+wake={wake_cycles}"'
    logic = LOGIC.format(vvp=vvp.name, plusargs=plusargs)
    active = 28
    standby_end = 1.5e-9 + (wake_cycles + 1) * 4 * period
    stop = standby_end + active * period
    waves = "loop.txt"
    text = LOOP_DECK.format(reference=reference_source(period, 1.5e-9), spine=SPINE_CAP, logic=logic,
                            stop=stop, step="5p", waves=waves)
    start = time.time()
    folder, _ = setting.simulate("loop", text)
    progress(f"loop run took {time.time() - start:.0f} s")
    return analyse(setting, folder / waves, period, gain, band, plot)


def analyse(setting, path, period, gain, band, plot=None):
    names = ["v(ref)", "v(xdll.tap0p)", "v(xdll.tap8p)", "v(ckout)", "v(stby)", "v(xdll.vc)", "i(vdd)",
             "v(xdll.up)", "v(xdll.dn)", *[f"v(d{k})" for k in range(8)]]
    wave = measure.read_wrdata(path, names)
    t = wave["time"]
    half = setting.vdd / 2
    ref_rises = measure.crossings(t, wave["v(ref)"], half, "rise")
    tap0 = measure.crossings(t, wave["v(xdll.tap0p)"], half, "rise")
    tap8 = measure.crossings(t, wave["v(xdll.tap8p)"], half, "rise")
    wake = measure.crossings(t, wave["v(stby)"], half, "fall")
    if len(wake) != 1:
        raise measure.MeasureError(f"expected one fall of STBY, found {len(wake)}")
    wake = wake[0]
    tap0 = tap0[tap0 > wake]
    tap8 = tap8[tap8 > wake]
    errors = measure.phase_errors(tap0, tap8)
    progress("phase error per cycle (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))

    # Settling, counted from the loop's first comparison
    index, settled = measure.settle_index(errors, SETTLE_TOLERANCE, tail=4)
    settle_time = tap0[index + 1]
    figure("initial_error_ps", errors[0] * 1e12)
    figure("lock_cycles", index)
    figure("relock_cycles", measure.count_cycles(ref_rises, wake, settle_time + period / 2))
    figure("static_phase_ps", abs(settled) * 1e12)
    # Pump-loop decay and the model on the same step
    # The first two comparisons after wake can carry the line's start-up transient (its first
    # edge after standby is off its steady delay at ss), so the decay is fitted after them.
    first = WAKE_TRANSIENT
    last = max(first + 2, min(index + 1, len(errors) - 1))
    decay = measure.fit_decay(errors, settled, first, last)
    figure("bw_ratio", measure.bandwidth_ratio(decay))
    figure("loop_gain_a_transistors", decay)
    predicted = loopmodel.phase_step(errors[0], settled, gain["gain"], len(errors))
    figure("step_error_pct", np.max(np.abs(predicted - errors)) / abs(errors[0] - settled) * 100)
    predicted = loopmodel.phase_step(errors[first], settled, gain["gain"], len(errors) - first)
    figure("step_error_after_transient_pct",
           np.max(np.abs(predicted - errors[first:])) / abs(errors[first] - settled) * 100)

    # Duty of the four output cycles of the last reference period
    out_rises = measure.crossings(t, wave["v(ckout)"], half, "rise")
    out_falls = measure.crossings(t, wave["v(ckout)"], half, "fall")
    duties = measure.duty_cycles(out_rises, out_falls, t[-1] - 1.6 * period, 4)
    for k, duty in enumerate(duties):
        figure(f"duty_cycle{k}_pct", duty * 100)
    figure("duty_error_pct", measure.duty_error_pct(duties))

    # Pump pulses while the loop sits in standby
    quiet = (t > 2e-9) & (t < wake)
    pulses = sum(len(measure.crossings(t[quiet], wave[name][quiet], half, "rise"))
                 for name in ("v(xdll.up)", "v(xdll.dn)"))
    figure("standby_pump_pulses", pulses)

    # Power locked and in standby
    active = measure.average_power(t, setting.vdd, wave["i(vdd)"], t[-1] - 4 * period, t[-1])
    standby = measure.average_power(t, setting.vdd, wave["i(vdd)"], wake - 8 * period, wake)
    figure("power_mw", active * 1e3)
    figure("standby_pct", standby / active * 100)

    # DAC steps after wake
    bits = np.array([wave[f"v(d{k})"] > half for k in range(8)])
    codes = (bits * (1 << np.arange(8))[:, None]).sum(axis=0)
    after = codes[t > wake]
    figure("dac_steps", int(np.count_nonzero(np.diff(after))))
    figure("dac_code", int(after[-1]))
    figure("band", band)
    figure("devices", count_devices())
    figure("cpu_s", setting.cpu)
    if plot:
        plot_results.lock(path, plot, f"KIELO relock from standby, {setting.corner}, "
                                      f"{setting.fref / 1e6:.0f} MHz, {setting.wake_error * 1e12:+.0f} ps")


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
    parser.add_argument("bench", choices=["blocks", "loop"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--fref", type=float, default=6e8)
    parser.add_argument("--wake-error", type=float, default=50.0, help="ps")
    parser.add_argument("--dir")
    parser.add_argument("--plot", help="PNG of the tuning curves (blocks) or the lock transient (loop)")
    args = parser.parse_args()
    setting = Setting(args)
    progress(f"{args.bench} at {setting.corner}, {setting.vdd} V, {setting.temp} C, "
             f"fref {setting.fref / 1e6:.0f} MHz, in {setting.folder}")
    try:
        if args.bench == "blocks":
            blocks(setting, args.plot)
        else:
            loop(setting, args.plot)
    except (SimulationError, measure.MeasureError) as error:
        progress(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
