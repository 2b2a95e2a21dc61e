#!/usr/bin/env python3
# PFD and pump charge against phase error
import argparse
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, add_condition_options, condition, measures, prepare, run  # noqa: E402

ERRORS_PS = [-20, -12, -6, -4, -2, 0, 2, 4, 6, 12, 20]
WAKE_ERROR_PS = 10
REFERENCES = {"600MHz": 1 / 600e6, "1GHz": 1e-9}

# Band and DAC code near lock at each corner and reference, from the line spacing runs
CODES = {("tt", "600MHz"): (3, 103), ("tt", "1GHz"): (1, 72),
         ("ss", "600MHz"): (3, 85), ("ss", "1GHz"): (1, 11),
         ("ff", "600MHz"): (4, 131), ("ff", "1GHz"): (1, 45)}

RAMP = 30e-12
TAP_RESISTANCE = "1k"
FIRST_EDGE = 0.35e-9
ENABLE_TIME = 0.15e-9
SAMPLE = 0.2
MEASURED_CYCLE = 2
SLOPE_TOLERANCE = 0.2
NEAR_ZERO_PS = 4
FULL_SWING = 0.95


def progress(text):
    print(f"[pfd_cp] {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def code_sources(band, code):
    lines = [f"vband{k} band{k} 0 {{{'vdd' if band >= k else '0'}}}" for k in range(1, 5)]
    lines += [f"vd{k} d{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(8)]
    return lines


def bias_deck(band, code):
    lines = ["* Pump reference current from the bias", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vlow low 0 0", *code_sources(band, code),
             "xbias vmid d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias",
             "vicp icp icp_pump 0",
             "vvc vc 0 {vdd/2}",
             "xcp low en low en icp_pump en low vmid vc vdd 0 kielo_cp",
             ".control", "op", "let icp_sink = -i(vicp)", "print icp_sink", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(icp):
    lines = ["* Pump currents and control node capacitance", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vhigh high 0 {vdd}", "vmid vmid 0 {vdd/2}"]

    # up, down and idle into VC held at VMID
    for tag, up, upb, dn, dnb in (("u", "high", "vss", "vss", "high"), ("d", "vss", "high", "high", "vss"),
                                  ("i", "vss", "high", "vss", "high")):
        lines += [f"iicp_{tag} icp_{tag} 0 {icp:.6g}", f"vm{tag} vmid vc_{tag} 0",
                  f"x{tag} {up} {upb} {dn} {dnb} icp_{tag} high vss vmid vc_{tag} vdd vss kielo_cp"]

    # idle pump with VC free for the capacitance
    lines += [f"iicp_c icp_c 0 {icp:.6g}", "rc vc_c vmid 1g", "iac 0 vc_c dc 0 ac 1",
              "xc vss high vss high icp_c high vss vmid vc_c vdd vss kielo_cp",
              ".control", "op", "let iup = -i(vmu)", "let idn = i(vmd)", "let ileak = -i(vmi)",
              "print iup idn ileak", "ac lin 1 1e9 1e9", "let ceff = imag(1/v(vc_c))/(2*pi*1e9)",
              "print ceff", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tap(name, first, period, count, stop):
    """A tap like TAP0N or TAP8N: high, falling at first and every period after, high half the time."""
    points = ["0 {vdd}"]
    for index in range(count):
        fall = first + index * period
        rise = fall + period / 2
        if fall - RAMP / 2 > stop:
            break
        points += [f"{fall - RAMP / 2:.6e} {{vdd}}", f"{fall + RAMP / 2:.6e} 0",
                   f"{rise - RAMP / 2:.6e} 0", f"{rise + RAMP / 2:.6e} {{vdd}}"]
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} {TAP_RESISTANCE}"]


def loads(tag):
    """Sign flop clock inputs and the window inverter on UP and DN, as the top level hangs them."""
    lines = []
    for side in ("up", "dn"):
        lines += [f"nl{side}n_{tag} l{side}_{tag} {side}_{tag} 0 0 nmos_rvt l=20n nfin=9",
                  f"nl{side}p_{tag} l{side}_{tag} {side}_{tag} vdd vdd pmos_rvt l=20n nfin=9",
                  f"cl{side}_{tag} l{side}_{tag} 0 {{0.5f*cspread}}"]
    return lines


def sweep_deck(period, icp, step):
    stop = FIRST_EDGE + (MEASURED_CYCLE - 1) * period + SAMPLE * period
    lines = ["* PFD and pump charge sweep", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 pwl(0 0 0.1n {vdd})", "vmid vmid 0 {vdd/2}", "vlow low 0 0",
             f"ven en_src 0 pwl(0 0 {ENABLE_TIME:.4e} 0 {ENABLE_TIME + 20e-12:.4e} {{vdd}})",
             "ren en_src en 1k"]

    # one PFD and pump for every phase error, each input from its own tap
    for index, error in enumerate(ERRORS_PS):
        tag = f"s{index}"
        lines += tap(f"ref_{tag}", FIRST_EDGE, period, 8, stop)
        lines += tap(f"fb_{tag}", FIRST_EDGE + error * 1e-12, period, 8, stop)
        lines += [f"xp{tag} ref_{tag} fb_{tag} en up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd 0 kielo_pfd",
                  f"iicp_{tag} icp_{tag} 0 pwl(0 0 0.1n {icp:.6g})",
                  f"xc{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_{tag} vdd low vmid vc_{tag} vdd 0 kielo_cp"]
        lines += loads(tag)

    # wake copy: released by the retiming flop on the first tap 0 edge, tap 8 follows a period later
    lines += [f"vawake awake_src 0 pwl(0 0 {ENABLE_TIME:.4e} 0 {ENABLE_TIME + 20e-12:.4e} {{vdd}})",
              "rawake awake_src awake 1k",
              f"vtap0p tap0p_src 0 pwl(0 0 {FIRST_EDGE - RAMP / 2:.6e} 0 {FIRST_EDGE + RAMP / 2:.6e} {{vdd}} "
              f"{FIRST_EDGE + period / 2 - RAMP / 2:.6e} {{vdd}} {FIRST_EDGE + period / 2 + RAMP / 2:.6e} 0 "
              f"{FIRST_EDGE + period - RAMP / 2:.6e} 0 {FIRST_EDGE + period + RAMP / 2:.6e} {{vdd}})",
              f"rtap0p tap0p_src tap0p {TAP_RESISTANCE}",
              "xwf vdd tap0p awake pfd_on pfd_onb vdd 0 kielo_rtflop"]
    lines += tap("fb_w", FIRST_EDGE + period + WAKE_ERROR_PS * 1e-12, period, 8, stop)
    lines += tap("ref_w", FIRST_EDGE, period, 8, stop)
    lines += ["xpw ref_w fb_w pfd_on up_w upb_w dn_w dnb_w vdd 0 kielo_pfd"]
    lines += loads("w")
    lines += [".ic " + " ".join(f"v(vc_s{index})={{vdd/2}} v(xcs{index}.dummy)={{vdd/2}}"
                               for index in range(len(ERRORS_PS)))]

    # Start every node at 0 V under the supply ramp. At ff the operating point needs source
    # stepping, which costs a minute and leaves VC 45 mV under VMID in spite of the .ic.
    lines += [".options method=trap reltol=1e-4", f".tran 1p {stop + 10e-12:.6e} 0 {step} uic"]

    # VC between pulses, and the pulses of the measured cycle
    half = "{vdd/2}"
    delay = f"td={FIRST_EDGE - 0.1e-9:.4e}"
    top = f"{{{FULL_SWING}*vdd}}"
    bottom = f"{{{1 - FULL_SWING:.3f}*vdd}}"
    for index in range(len(ERRORS_PS)):
        tag = f"s{index}"
        cycle = MEASURED_CYCLE
        for sample in (cycle - 1, cycle):
            at = FIRST_EDGE + (sample - 1) * period + SAMPLE * period
            lines.append(f".meas tran vc_{tag}_{sample} find v(vc_{tag}) at={at:.6e}")
        edge = FIRST_EDGE + (cycle - 1) * period
        window = f"from={edge - 0.1e-9:.6e} to={edge + SAMPLE * period:.6e}"
        for side in ("up", "dn"):
            lines.append(f".meas tran {side}w_{tag} trig v({side}_{tag}) val={half} rise={cycle} {delay} "
                         f"targ v({side}_{tag}) val={half} fall={cycle} {delay}")
            lines.append(f".meas tran {side}max_{tag} max v({side}_{tag}) {window}")
            lines.append(f".meas tran {side}top_{tag} trig v({side}_{tag}) val={top} rise={cycle} {delay} "
                         f"targ v({side}_{tag}) val={top} fall={cycle} {delay}")
            lines.append(f".meas tran {side}btop_{tag} trig v({side}b_{tag}) val={bottom} fall={cycle} {delay} "
                         f"targ v({side}b_{tag}) val={bottom} rise={cycle} {delay}")
            lines.append(f".meas tran {side}bmin_{tag} min v({side}b_{tag}) {window}")
        if ERRORS_PS[index] == 0:
            lines.append(f".meas tran resetw trig v(xp{tag}.reset_n) val={half} fall={cycle} {delay} "
                         f"targ v(xp{tag}.reset_n) val={half} rise={cycle} {delay}")
            for side in ("up", "dn"):
                for edge_name, first, second in (("start", "rise", "fall"), ("end", "fall", "rise")):
                    lines.append(f".meas tran {side}_{edge_name}_t when v({side}_{tag})={half} {first}={cycle} {delay}")
                    lines.append(f".meas tran {side}b_{edge_name}_t when v({side}b_{tag})={half} {second}={cycle} {delay}")

    # wake order: no UP pulse from the first tap 0 edge
    lines += [f".meas tran wake_ref_t when v(xpw.ref_in)={half} rise=1 td={ENABLE_TIME:.4e}",
              f".meas tran wake_en_t when v(xpw.en_d)={half} rise=1 td={ENABLE_TIME:.4e}",
              f".meas tran wake_up_first max v(up_w) from={ENABLE_TIME + 0.05e-9:.6e} "
              f"to={FIRST_EDGE + period / 2:.6e}",
              f".meas tran wake_upw trig v(up_w) val={half} rise=1 {delay} targ v(up_w) val={half} fall=1 {delay}",
              f".meas tran wake_dnw trig v(dn_w) val={half} rise=1 {delay} targ v(dn_w) val={half} fall=1 {delay}",
              f".meas tran wake_up_t when v(up_w)={half} rise=1 {delay}",
              ".end"]
    return "\n".join(lines) + "\n"


def fit(errors, charges):
    count = len(errors)
    mean_x = sum(errors) / count
    mean_y = sum(charges) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(errors, charges))
             / sum((x - mean_x) ** 2 for x in errors))
    return slope, mean_y - slope * mean_x


def simulate(rundir, name, text, cpu):
    path = rundir / name
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(path, rundir, allow=("Warning: singular matrix",))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[0] += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log


def printed(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationError(f"{name} not printed")
    return float(match.group(1))


def reference_run(corner, label, period, rundir, cpu, step, vdd):
    band, code = CODES[corner, label]
    log = simulate(rundir, f"bias_{label}.sp", bias_deck(band, code), cpu)
    icp = printed(log, "icp_sink")
    log = simulate(rundir, f"pump_{label}.sp", pump_deck(icp), cpu)
    up, down, leak, ceff = (printed(log, name) for name in ("iup", "idn", "ileak", "ceff"))
    progress(f"{corner} {label}: band {band}, code {code}, ICP {icp * 1e6:.2f} uA, "
             f"up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, C_eff {ceff * 1e15:.1f} fF")

    progress(f"{corner} {label}: running the sweep of {len(ERRORS_PS)} phase errors and the wake copy")
    found = measures(simulate(rundir, f"sweep_{label}.sp", sweep_deck(period, icp, step), cpu))
    icp_mean = 0.5 * (up + down)
    key = f"{corner}_{label}"
    figure(f"{key}_icp_ua", icp * 1e6)
    figure(f"{key}_pump_up_ua", up * 1e6)
    figure(f"{key}_pump_down_ua", down * 1e6)
    figure(f"{key}_pump_mismatch_pct", 200 * (up - down) / (up + down))
    figure(f"{key}_pump_leak_na", leak * 1e9)
    figure(f"{key}_ceff_ff", ceff * 1e15)

    # charge per cycle at every phase error
    charges = []
    cycle = MEASURED_CYCLE
    progress(f"{key}: error_ps    q_fc  q/icp_ps   up_ps   dn_ps")
    for index, error in enumerate(ERRORS_PS):
        tag = f"s{index}"
        charge = (found[f"vc_{tag}_{cycle}"] - found[f"vc_{tag}_{cycle - 1}"]) * ceff
        charges.append(charge)
        progress(f"{key}: {error:8d} {charge * 1e15:7.3f} {charge / icp_mean * 1e12:9.2f} "
                 f"{found[f'upw_{tag}'] * 1e12:7.1f} {found[f'dnw_{tag}'] * 1e12:7.1f}")
    zero = ERRORS_PS.index(0)
    offsets = [found[f"vc_s{k}_{cycle - 1}"] - vdd / 2 for k in range(len(ERRORS_PS))]
    figure(f"{key}_vc_offset_worst_mv", max(offsets, key=abs) * 1e3)
    figure(f"{key}_q_zero_fc", charges[zero] * 1e15)
    figure(f"{key}_static_error_ps", charges[zero] / icp_mean * 1e12)

    # slope against the pump current, and local slopes near zero
    slope, _ = fit(ERRORS_PS, [q * 1e15 for q in charges])
    ratio = slope * 1e-3 / icp_mean
    figure(f"{key}_slope_ua", slope * 1e3)
    figure(f"{key}_slope_over_icp", ratio)
    near = [k for k, error in enumerate(ERRORS_PS) if abs(error) <= NEAR_ZERO_PS]
    near_slope, _ = fit([ERRORS_PS[k] for k in near], [charges[k] * 1e15 for k in near])
    figure(f"{key}_slope_near_zero_over_icp", near_slope * 1e-3 / icp_mean)
    local = [(charges[k + 1] - charges[k]) / ((ERRORS_PS[k + 1] - ERRORS_PS[k]) * 1e-12) / icp_mean
             for k in range(len(ERRORS_PS) - 1)]
    figure(f"{key}_local_slope_min", min(local))
    figure(f"{key}_local_slope_max", max(local))
    monotonic = all(value > 0 for value in local)
    figure(f"{key}_monotonic", 1 if monotonic else 0)

    # pulses and their swing at the pump switch gates
    widths_up = [found[f"upw_s{k}"] for k in range(len(ERRORS_PS))]
    widths_dn = [found[f"dnw_s{k}"] for k in range(len(ERRORS_PS))]
    figure(f"{key}_up_min_ps", min(widths_up) * 1e12)
    figure(f"{key}_dn_min_ps", min(widths_dn) * 1e12)
    figure(f"{key}_pulse_zero_ps", found[f"upw_s{zero}"] * 1e12)
    figure(f"{key}_reset_ps", found["resetw"] * 1e12)
    swing = min(min(found[f"upmax_s{k}"], found[f"dnmax_s{k}"], vdd - found[f"upbmin_s{k}"],
                    vdd - found[f"dnbmin_s{k}"]) for k in range(len(ERRORS_PS))) / vdd
    figure(f"{key}_worst_swing", swing)
    flat = min(found[f"{name}_s{k}"] for k in range(len(ERRORS_PS))
               for name in ("uptop", "upbtop", "dntop", "dnbtop"))
    figure(f"{key}_shortest_flat_top_ps", flat * 1e12)
    figure(f"{key}_up_dn_rise_skew_ps", (found["up_start_t"] - found["dn_start_t"]) * 1e12)
    for side in ("up", "dn"):
        figure(f"{key}_{side}_cross_start_ps", (found[f"{side}b_start_t"] - found[f"{side}_start_t"]) * 1e12)
        figure(f"{key}_{side}_cross_end_ps", (found[f"{side}b_end_t"] - found[f"{side}_end_t"]) * 1e12)

    # wake order
    margin = found["wake_en_t"] - found["wake_ref_t"]
    figure(f"{key}_wake_margin_ps", margin * 1e12)
    figure(f"{key}_wake_first_up_mv", found["wake_up_first"] * 1e3)
    figure(f"{key}_wake_first_up_ns", found["wake_up_t"] * 1e9)
    figure(f"{key}_wake_width_diff_ps", (found["wake_upw"] - found["wake_dnw"]) * 1e12)

    failures = []
    if abs(ratio - 1) > SLOPE_TOLERANCE:
        failures.append(f"slope {ratio:.3f} of I_cp")
    if not monotonic:
        failures.append(f"charge not monotonic, local slope down to {min(local):.3f} of I_cp")
    if abs(near_slope / slope - 1) > SLOPE_TOLERANCE:
        failures.append(f"slope within {NEAR_ZERO_PS} ps of zero is {near_slope / slope:.3f} of the whole fit")
    if swing < FULL_SWING:
        failures.append(f"pump switch gates reach only {swing:.3f} of the supply")
    if found["wake_up_first"] > vdd / 2:
        failures.append("the first tap 0 edge after wake made an UP pulse")
    expected = FIRST_EDGE + period
    if abs(found["wake_up_t"] - expected) > 0.2 * period:
        failures.append(f"first UP pulse after wake at {found['wake_up_t'] * 1e9:.3f} ns")
    return failures


def main():
    parser = argparse.ArgumentParser(description="PFD and pump charge against phase error")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--reference", action="append", choices=sorted(REFERENCES))
    parser.add_argument("--dir", help="run folder (default build/pfd_cp_sweep/CORNER)")
    parser.add_argument("--max-step", default="2p", help="largest transient step")
    add_condition_options(parser)
    args = parser.parse_args()
    values, params = condition(args)
    rundir = prepare(pathlib.Path(args.dir or ROOT / "build" / "pfd_cp_sweep" / args.corner), args.corner,
                     args.temp, args.vdd, params)
    cpu = [0.0]
    failures = []
    for label in args.reference or ["600MHz", "1GHz"]:
        try:
            failures += [f"{label}: {text}" for text in
                         reference_run(args.corner, label, REFERENCES[label], rundir, cpu, args.max_step,
                                       values["vdd"])]
        except (SimulationError, KeyError) as error:
            failures.append(f"{label}: {error}")
    figure(f"{args.corner}_cpu_s", cpu[0])
    for text in failures:
        progress(f"FAIL {args.corner} {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
