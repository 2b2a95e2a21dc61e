#!/usr/bin/env python3
# PFD and pump net charge at zero phase error
import argparse
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, add_condition_options, condition, measures, prepare, run  # noqa: E402

# Pump reference current from the bias at the middle of its range
BAND = 2
CODE = 128
DEFAULT_FREF = 1e9

# Bias start-up from a supply ramp, and the two windows that must agree
BIAS_STOP = 10e-9
BIAS_EARLY = (6e-9, 8e-9)
BIAS_LATE = (8e-9, 10e-9)
BIAS_SETTLED = 0.005

# Tap edges into the PFD
RAMP = 30e-12
TAP_RESISTANCE = "1k"
ENABLE_TIME = 0.15e-9
FIRST_EDGE = 0.35e-9
CYCLES = 3

# Run over more cycles where the charge has not settled by the third
# A charge left at zero error loads the pump's dummy node every cycle, and the calibration
# takes some cycles to answer it, so such a run is repeated over LONG_CYCLES before it is judged.
LONG_CYCLES = 8
ERRORS_PS = (0, 4)
RESET_STOP = 0.5e-9
STEP = "2p"

# Validity of a run
SLOPE_TOLERANCE = 0.2
SETTLED_PS = 0.1
FULL_SWING = 0.95
VBP_SETTLED = 1e-3

# A VC that ramps through the window peaks at its end, where the extremes over the time points
# can fall short of the interpolated end value by a fraction of a time step.
KICK_RESOLUTION = 50e-6


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[pfd_cp] {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def code_sources(band, code):
    lines = [f"vband{k} band{k} 0 {{{'vdd' if band >= k else '0'}}}" for k in range(1, 5)]
    lines += [f"vd{k} d{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(8)]
    return lines


def bias_deck(band, code, offset):
    """kielo_bias into an idle pump, VC held at VMID plus offset, from a supply ramp."""
    lines = ["* Pump reference current from the bias", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 pwl(0 0 200p {vdd})", "ven en 0 pwl(0 0 200p {vdd})", "vlow low 0 0",
             *code_sources(band, code),
             "xbias vc d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias",
             "evc vc0 0 vmid 0 1", f"voff vc vc0 {offset:.6g}",
             "vicp icp icp_pump 0",
             "xcp low en low en icp_pump en low vmid vc vdd 0 kielo_cp",
             ".options method=trap", f".tran 5p {BIAS_STOP:.6g} 0 10p uic",
             f".meas tran icp_early avg i(vicp) from={BIAS_EARLY[0]:.6g} to={BIAS_EARLY[1]:.6g}",
             f".meas tran icp_late avg i(vicp) from={BIAS_LATE[0]:.6g} to={BIAS_LATE[1]:.6g}", ".end"]
    return "\n".join(lines) + "\n"


def currents_deck(icp, offset):
    """Operating point of three pumps with VC held: UP into VC and DN into the dummy node, both into
    VC, and both into the dummy node.

    DN is UP less the net current with both on. A source cut off by opening both of its switches
    still leaks through them, by 0.7 uA of 41 uA at ss, so neither source is measured that way.
    """
    lines = ["* Pump currents at VC", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vmid vmid 0 {vdd/2}",
             "evc vc0 0 vmid 0 1", f"voff vc vc0 {offset:.6g}"]
    for tag, switches in (("up", "high 0 0 high"), ("both", "high 0 high 0"), ("idle", "0 high 0 high")):
        lines += [f"iicp_{tag} icp_{tag} 0 {icp:.6g}", f"vsense_{tag} vc vc_{tag} 0",
                  f"x{tag} {switches} icp_{tag} high 0 vmid vc_{tag} vdd 0 kielo_cp"]
    lines += [".control", "op", "let iup = -i(vsense_up)", "let idn = iup + i(vsense_both)",
              "let ileak = -i(vsense_idle)", "let dummy_offset = v(xidle.dummy) - v(vc)",
              "let vbp_shift = v(xidle.vbp) - v(icp_idle)",
              "print iup idn ileak dummy_offset vbp_shift", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap(name, first, period, stop):
    """A buffered TAP0N or TAP8N: high, falling at first and every period after, high half the time."""
    points = ["0 {vdd}"]
    fall = first
    while fall - RAMP / 2 < stop:
        rise = fall + period / 2
        points += [f"{fall - RAMP / 2:.6e} {{vdd}}", f"{fall + RAMP / 2:.6e} 0",
                   f"{rise - RAMP / 2:.6e} 0", f"{rise + RAMP / 2:.6e} {{vdd}}"]
        fall += period
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} {TAP_RESISTANCE}"]


def loads(tag):
    """Sign flop clock inputs and the window inverter on UP and DN, as the top level hangs them."""
    lines = []
    for side in ("up", "dn"):
        lines += [f"nl{side}n_{tag} l{side}_{tag} {side}_{tag} 0 0 nmos_rvt l=20n nfin=9",
                  f"nl{side}p_{tag} l{side}_{tag} {side}_{tag} vdd vdd pmos_rvt l=20n nfin=9",
                  f"cl{side}_{tag} l{side}_{tag} 0 {{0.5f*cspread}}"]
    return lines


def reset_deck():
    """One PFD with its loads, held reset with both taps high, from a supply ramp."""
    lines = ["* PFD reset state", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 pwl(0 0 100p {vdd})", "ven en 0 0",
             f"vref ref_s 0 {{vdd}}", f"rref ref_s ref_r {TAP_RESISTANCE}",
             f"vfb fb_s 0 {{vdd}}", f"rfb fb_s fb_r {TAP_RESISTANCE}",
             "xpr ref_r fb_r en up_r upb_r dn_r dnb_r vdd 0 kielo_pfd", *loads("r"),
             ".options method=trap reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {RESET_STOP:.6g} 0 2p uic", "wrdata reset.txt all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_values(path):
    """Every vector of a wrdata file with names, at its last time point."""
    rows = pathlib.Path(path).read_text().split("\n")
    names = rows[0].split()
    values = [line.split() for line in rows[1:] if line.strip()]
    if not names or not values or len(values[-1]) != len(names):
        raise BenchError(f"{pathlib.Path(path).name}: no complete rows")
    return {name.lower(): float(value) for name, value in zip(names, values[-1])}


def reset_state(values):
    """The PFD's nodes and its pins and loads, under the tag r."""
    state = {name: value for name, value in values.items()
             if name.startswith("xpr.") or re.fullmatch(r"(up|upb|dn|dnb|lup|ldn|ref|fb)_r", name)}
    if not any(name.startswith("xpr.") for name in state) or "up_r" not in state:
        raise BenchError("the PFD's reset state was not written")
    return state


def pump_state(log):
    """Node voltages of the idle pump and its ICP pin from the operating point of the currents deck."""
    state = {name.lower(): float(value)
             for name, value in re.findall(r"(?m)^xidle\.(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    match = re.search(r"(?m)^icp_idle\s*=\s*([-+0-9.eE]+)", log)
    if not state or not match:
        raise BenchError("the idle pump's node voltages were not printed")
    return state, float(match.group(1))


def edge_time(period, cycle):
    return FIRST_EDGE + (cycle - 1) * period


def window(period, cycle):
    """A whole reference period around the pulses of one cycle, starting a quarter period ahead."""
    start = edge_time(period, cycle) - period / 4
    return start, start + period


def copies():
    """Tag, phase error and VC hold of every PFD and pump copy: held at zero and at a small error,
    free at zero."""
    held = [(f"h{index}", error,
             [f"vsense_h{index} vc hold_h{index} 0", f"rhold_h{index} hold_h{index} vc_h{index} 200"])
            for index, error in enumerate(ERRORS_PS)]
    return held + [("f", 0, ["rfree vc vc_f 10meg"])]


def initial(tag, offset, pfd, pump):
    """.ic line that holds every PFD and pump node of a copy at the reset and idle states."""
    nodes, icp_pin = pump
    values = {f"xc{tag}.{name}": value for name, value in nodes.items()}
    for name, value in pfd.items():
        values[f"xp{tag}." + name[4:] if name.startswith("xpr.") else name[:-1] + tag] = value
    values.update({f"icp_{tag}": icp_pin, f"vc_{tag}": None})
    text = " ".join(f"v({name})={value:.6g}" for name, value in sorted(values.items()) if value is not None)
    return f".ic {text} v(vc_{tag})={{vdd/2+{offset:.6g}}}"


def charge_deck(period, icp, offset, tag, error, hold, pfd, pump, cycles=CYCLES):
    """One PFD and pump at a phase error, from the PFD's reset state and the pump's idle state."""
    stop = window(period, cycles)[1]
    lines = ["* PFD and pump charge per cycle", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "vmid vmid 0 {vdd/2}", "vlow low 0 0",
             "evc vc0 0 vmid 0 1", f"voff vc vc0 {offset:.6g}",
             f"ven en_src 0 pwl(0 0 {ENABLE_TIME:.4e} 0 {ENABLE_TIME + 20e-12:.4e} {{vdd}})",
             "ren en_src en 1k"]
    lines += tap(f"ref_{tag}", FIRST_EDGE, period, stop)
    lines += tap(f"fb_{tag}", FIRST_EDGE + error * 1e-12, period, stop)
    lines += [f"xp{tag} ref_{tag} fb_{tag} en up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd 0 kielo_pfd",
              f"iicp_{tag} icp_{tag} 0 {icp:.6g}",
              f"xc{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_{tag} vdd low vmid vc_{tag} vdd 0 kielo_cp",
              *hold, *loads(tag)]

    # Hold every node at its state for the operating point
    # The PFD alone has no operating point at ff and -40 C, where its block stacks are held by
    # leakage alone, and from a supply ramp the pump's amplifier takes some ns to settle, which
    # would cost more than the pulses themselves.
    lines += [initial(tag, offset, pfd, pump)]
    lines += [".options method=trap reltol=1e-4", f".tran 1p {stop:.6e} 0 {STEP}"]

    # charge over the last two cycles, the amplifier's output, pulses and switch gate swing
    half = "{vdd/2}"
    late = f"td={edge_time(period, cycles) - period / 4:.6e}"
    start, end = window(period, cycles)
    span = f"from={start:.6e} to={end - 1e-12:.6e}"
    if tag != "f":
        for cycle in (cycles - 1, cycles):
            first, last = window(period, cycle)
            lines.append(f".meas tran q_{tag}_{cycle} integ i(vsense_{tag}) from={first:.6e} to={last:.6e}")
        lines.append(f".meas tran vbp_{tag} find v(xc{tag}.vbp) at={end - 1e-12:.6e}")
        lines.append(f".meas tran vbp0_{tag} find v(xc{tag}.vbp) at={ENABLE_TIME:.6e}")
    else:
        lines += [f".meas tran vc_before find v(vc_f) at={start:.6e}",
                  f".meas tran vc_after find v(vc_f) at={end - 1e-12:.6e}",
                  f".meas tran vc_max max v(vc_f) {span}",
                  f".meas tran vc_min min v(vc_f) {span}"]
    for side in ("up", "dn"):
        lines.append(f".meas tran {side}w_{tag} trig v({side}_{tag}) val={half} rise=1 {late} "
                     f"targ v({side}_{tag}) val={half} fall=1 {late}")
        lines.append(f".meas tran {side}max_{tag} max v({side}_{tag}) {span}")
        lines.append(f".meas tran {side}bmin_{tag} min v({side}b_{tag}) {span}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def printed(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"{name} not printed")
    return float(match.group(1))


def kick(before, after, highest, lowest):
    """Largest excursion of VC outside the band between its values before and after the pulses."""
    for value in (before, after, highest, lowest):
        if value is None or value != value:
            raise BenchError("VC of the free copy not measured")
    if highest < max(before, after) - KICK_RESOLUTION or lowest > min(before, after) + KICK_RESOLUTION:
        raise BenchError("VC extremes lie inside its end values")
    return max(highest - max(before, after), min(before, after) - lowest, 0.0)


def charge_figures(found, icp_mean, vdd, cycles=CYCLES):
    """Charge per cycle of each held copy over I_cp, with the checks that make the zero-error figure valid.

    found holds the deck's measures by name. Returns the figures and a list of failures.
    """
    if icp_mean <= 0:
        raise BenchError(f"pump current {icp_mean * 1e6:.3f} uA is not positive")
    figures, failures = {}, []
    charges = {}
    for index, error in enumerate(ERRORS_PS):
        tag = f"h{index}"
        names = [f"q_{tag}_{cycles - 1}", f"q_{tag}_{cycles}"]
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError("not measured: " + ", ".join(missing))

        # current into the pump's VC pin is a DN charge
        previous, last = (-found[name] for name in names)
        charges[error] = last
        if abs(last - previous) > SETTLED_PS * 1e-12 * icp_mean:
            failures.append(f"{error:+d} ps: charge moved {(last - previous) / icp_mean * 1e12:+.3f} ps of I_cp "
                            f"from one cycle to the next")
        drift = found[f"vbp_{tag}"] - found[f"vbp0_{tag}"]
        figures[f"vbp_drift_{index}_mv"] = drift * 1e3
        if abs(drift) > VBP_SETTLED:
            failures.append(f"{error:+d} ps: the amplifier output moved {drift * 1e3:+.2f} mV over the run")

    zero = charges[0]
    figures["q_zero_fc"] = zero * 1e15
    figures["net_charge_signed_ps"] = zero / icp_mean * 1e12
    figures["net_charge_ps"] = abs(zero) / icp_mean * 1e12
    figures["cycle_change_ps"] = max(abs(-found[f"q_h{index}_{cycles}"] + found[f"q_h{index}_{cycles - 1}"])
                                     for index in range(len(ERRORS_PS))) / icp_mean * 1e12
    low, high = min(ERRORS_PS), max(ERRORS_PS)
    slope = (charges[high] - charges[low]) / ((high - low) * 1e-12) / icp_mean
    figures["slope_over_icp"] = slope
    if abs(slope - 1) > SLOPE_TOLERANCE:
        failures.append(f"charge slope {slope:.3f} of I_cp between {low:+d} and {high:+d} ps")

    # pulses and their swing at the switch gates
    tags = [f"h{index}" for index in range(len(ERRORS_PS))] + ["f"]
    swing = min(min(found[f"upmax_{tag}"], found[f"dnmax_{tag}"], vdd - found[f"upbmin_{tag}"],
                    vdd - found[f"dnbmin_{tag}"]) for tag in tags) / vdd
    figures["worst_swing"] = swing
    if swing < FULL_SWING:
        failures.append(f"pump switch gates reach only {swing:.3f} of the supply")
    zero_tag = f"h{ERRORS_PS.index(0)}"
    figures["up_pulse_ps"] = found[f"upw_{zero_tag}"] * 1e12
    figures["dn_pulse_ps"] = found[f"dnw_{zero_tag}"] * 1e12
    figures["vc_kick_mv"] = kick(found.get("vc_before"), found.get("vc_after"), found.get("vc_max"),
                                 found.get("vc_min")) * 1e3
    figures["vc_free_step_mv"] = (found["vc_after"] - found["vc_before"]) * 1e3
    return figures, failures


def setting_from(args, env):
    """Corner, supply, temperature, offset and reference, from signoff's variables or the options."""
    if env.get("SIGNOFF_HEADER"):
        needed = ("CORNER", "VDD", "DIR", "VC_OFFSET_MV")
        missing = [f"SIGNOFF_{name}" for name in needed if not env.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError("sign-off run without " + ", ".join(missing))
        try:
            return dict(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]), temp=None,
                        offset=float(env["SIGNOFF_VC_OFFSET_MV"]) * 1e-3,
                        fref=float(env.get("SIGNOFF_FREF") or DEFAULT_FREF),
                        folder=pathlib.Path(env["SIGNOFF_DIR"]), params={})
        except ValueError as error:
            raise BenchError(f"bad run setting: {error}") from None
    values, params = condition(args)
    folder = args.dir or ROOT / "build" / "pfd_cp" / f"{args.corner}_{args.vc_offset:+.0f}mV"
    return dict(corner=args.corner, vdd=values["vdd"], temp=args.temp, offset=args.vc_offset * 1e-3,
                fref=args.fref, folder=pathlib.Path(folder), params=params, vdd_option=args.vdd)


def simulate(rundir, name, text, cpu):
    path = rundir / name
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return run(path, rundir, allow=("Warning: singular matrix",))
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def bench(setting):
    """Run the decks and print the figures; returns the failures that void the run."""
    corner, offset, period = setting["corner"], setting["offset"], 1 / setting["fref"]
    rundir = prepare(setting["folder"], corner, setting["temp"], setting.get("vdd_option"), setting["params"])
    cpu = [0.0]
    try:
        progress(f"{corner}, VC at VMID {offset * 1e3:+.0f} mV, band {BAND}, code {CODE}, "
                 f"reference {1e-6 / period:.0f} MHz, in {rundir}")

        # Take the reference current from the bias
        log = simulate(rundir, "bias.sp", bias_deck(BAND, CODE, offset), cpu)
        early, late = -printed(log, "icp_early"), -printed(log, "icp_late")
        if abs(late - early) > BIAS_SETTLED * abs(late):
            raise BenchError(f"bias not settled: ICP {early * 1e6:.3f} then {late * 1e6:.3f} uA")
        icp = late
        progress(f"ICP {icp * 1e6:.2f} uA")

        # Measure the source currents at the offset
        log = simulate(rundir, "currents.sp", currents_deck(icp, offset), cpu)
        up, down = printed(log, "iup"), printed(log, "idn")
        pump = pump_state(log)
        static = {name: printed(log, name) for name in ("ileak", "dummy_offset", "vbp_shift")}
        progress(f"UP {up * 1e6:.2f} uA, DN {down * 1e6:.2f} uA")

        # Settle the PFD in reset
        simulate(rundir, "reset.sp", reset_deck(), cpu)
        pfd = reset_state(last_values(rundir / "reset.txt"))

        # Run the PFD and pump copies
        progress(f"PFD and pump at {', '.join(f'{e:+d}' for e in ERRORS_PS)} ps with VC held, "
                 f"and at zero with VC free")
        for cycles in (CYCLES, LONG_CYCLES):
            found = {}
            for tag, error, hold in copies():
                deck = charge_deck(period, icp, offset, tag, error, hold, pfd, pump, cycles)
                found.update(measures(simulate(rundir, f"charge_{tag}.sp", deck, cpu)))
            figures, failures = charge_figures(found, (up + down) / 2, setting["vdd"], cycles)
            figures["charge_cycles"] = cycles
            if not any("from one cycle to the next" in text for text in failures):
                break
            progress(f"not settled over {cycles} cycles: " + "; ".join(failures))
    finally:
        figure("cpu_s", cpu[0])

    figure("vc_offset_mv", offset * 1e3)
    figure("icp_ua", icp * 1e6)
    figure("pump_up_ua", up * 1e6)
    figure("pump_down_ua", down * 1e6)
    figure("pump_mismatch_pct", 200 * (up - down) / (up + down))
    figure("pump_leak_na", static["ileak"] * 1e9)
    figure("dummy_offset_mv", static["dummy_offset"] * 1e3)
    figure("vbp_trim_mv", static["vbp_shift"] * 1e3)
    for name, value in figures.items():
        figure(name, value)
    return failures


def main():
    parser = argparse.ArgumentParser(description="PFD and pump net charge at zero phase error")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vc-offset", type=float, default=0.0, help="VC - VMID in mV")
    parser.add_argument("--fref", type=float, default=DEFAULT_FREF)
    parser.add_argument("--dir", help="run folder (default build/pfd_cp/CORNER_OFFSET)")
    add_condition_options(parser)
    args = parser.parse_args()
    try:
        failures = bench(setting_from(args, os.environ))
    except (BenchError, SimulationError, KeyError) as error:
        progress(f"failed: {error}")
        return 1
    for text in failures:
        progress(f"FAIL {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
