#!/usr/bin/env python3
# PFD and pump charge against phase error
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import pfd_cp  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, add_condition_options, condition, measures, prepare  # noqa: E402

ERRORS_PS = [-20, -12, -6, -4, -2, 0, 2, 4, 6, 12, 20]
WAKE_ERROR_PS = 10
REFERENCES = {"600MHz": 1 / 600e6, "1GHz": 1e-9}
SLOPE_TOLERANCE = 0.2
NEAR_ZERO_PS = 4
FULL_SWING = 0.95


def progress(text):
    print(f"[pfd_cp] {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def sweep_deck(period, icp, pfd, pump):
    """One PFD and pump for every phase error, VC held at VMID, every node started at its state."""
    cycle = pfd_cp.CYCLES
    stop = pfd_cp.window(period, cycle)[1]
    lines = ["* PFD and pump charge sweep", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 {vdd}", "vmid vmid 0 {vdd/2}", "vlow low 0 0", "vc vc 0 {vdd/2}",
             f"ven en_src 0 pwl(0 0 {pfd_cp.ENABLE_TIME:.4e} 0 {pfd_cp.ENABLE_TIME + 20e-12:.4e} {{vdd}})",
             "ren en_src en 1k"]
    for index, error in enumerate(ERRORS_PS):
        tag = f"s{index}"
        lines += pfd_cp.tap(f"ref_{tag}", pfd_cp.FIRST_EDGE, period, stop)
        lines += pfd_cp.tap(f"fb_{tag}", pfd_cp.FIRST_EDGE + error * 1e-12, period, stop)
        lines += [f"xp{tag} ref_{tag} fb_{tag} en up_{tag} upb_{tag} dn_{tag} dnb_{tag} vdd 0 kielo_pfd",
                  f"iicp_{tag} icp_{tag} 0 {icp:.6g}",
                  f"xc{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} icp_{tag} vdd low vmid vc_{tag} vdd 0 kielo_cp",
                  f"vsense_{tag} vc hold_{tag} 0", f"rhold_{tag} hold_{tag} vc_{tag} 200",
                  *pfd_cp.loads(tag), pfd_cp.initial(tag, 0.0, pfd, pump)]
    lines += [".options method=trap reltol=1e-4", f".tran 1p {stop:.6e} 0 {pfd_cp.STEP}"]

    # charge of the last two cycles, pulses and their swing at the switch gates
    half = "{vdd/2}"
    start, end = pfd_cp.window(period, cycle)
    late = f"td={start:.6e}"
    span = f"from={start:.6e} to={end - 1e-12:.6e}"
    top = f"{{{FULL_SWING}*vdd}}"
    bottom = f"{{{1 - FULL_SWING:.3f}*vdd}}"
    for index in range(len(ERRORS_PS)):
        tag = f"s{index}"
        for measured in (cycle - 1, cycle):
            first, last = pfd_cp.window(period, measured)
            lines.append(f".meas tran q_{tag}_{measured} integ i(vsense_{tag}) from={first:.6e} to={last:.6e}")
        for side in ("up", "dn"):
            lines.append(f".meas tran {side}w_{tag} trig v({side}_{tag}) val={half} rise=1 {late} "
                         f"targ v({side}_{tag}) val={half} fall=1 {late}")
            lines.append(f".meas tran {side}max_{tag} max v({side}_{tag}) {span}")
            lines.append(f".meas tran {side}bmin_{tag} min v({side}b_{tag}) {span}")
            lines.append(f".meas tran {side}top_{tag} trig v({side}_{tag}) val={top} rise=1 {late} "
                         f"targ v({side}_{tag}) val={top} fall=1 {late}")
            lines.append(f".meas tran {side}btop_{tag} trig v({side}b_{tag}) val={bottom} fall=1 {late} "
                         f"targ v({side}b_{tag}) val={bottom} rise=1 {late}")
        if ERRORS_PS[index] == 0:
            lines.append(f".meas tran resetw trig v(xp{tag}.reset_n) val={half} fall=1 {late} "
                         f"targ v(xp{tag}.reset_n) val={half} rise=1 {late}")
            for side in ("up", "dn"):
                for edge, first, second in (("start", "rise", "fall"), ("end", "fall", "rise")):
                    lines.append(f".meas tran {side}_{edge}_t when v({side}_{tag})={half} {first}=1 {late}")
                    lines.append(f".meas tran {side}b_{edge}_t when v({side}b_{tag})={half} {second}=1 {late}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def wake_deck(period):
    """A PFD released by kielo_rtflop on the first tap 0 edge, tap 8 a period later, from a supply ramp."""
    first = pfd_cp.FIRST_EDGE
    ramp = pfd_cp.RAMP
    stop = first + 1.2 * period
    lines = ["* PFD release at wake", ".include header.spice", ".include cells.spice",
             "vdd vdd 0 pwl(0 0 0.1n {vdd})",
             f"vawake awake_src 0 pwl(0 0 {pfd_cp.ENABLE_TIME:.4e} 0 {pfd_cp.ENABLE_TIME + 20e-12:.4e} {{vdd}})",
             "rawake awake_src awake 1k",
             f"vtap0p tap0p_src 0 pwl(0 0 {first - ramp / 2:.6e} 0 {first + ramp / 2:.6e} {{vdd}} "
             f"{first + period / 2 - ramp / 2:.6e} {{vdd}} {first + period / 2 + ramp / 2:.6e} 0 "
             f"{first + period - ramp / 2:.6e} 0 {first + period + ramp / 2:.6e} {{vdd}})",
             f"rtap0p tap0p_src tap0p {pfd_cp.TAP_RESISTANCE}",
             "xwf vdd tap0p awake pfd_on pfd_onb vdd 0 kielo_rtflop"]
    lines += pfd_cp.tap("fb_w", first + period + WAKE_ERROR_PS * 1e-12, period, stop)
    lines += pfd_cp.tap("ref_w", first, period, stop)
    lines += ["xpw ref_w fb_w pfd_on up_w upb_w dn_w dnb_w vdd 0 kielo_pfd", *pfd_cp.loads("w")]
    lines += [".options method=trap reltol=1e-4", f".tran 1p {stop:.6e} 0 2p uic"]

    # no UP pulse from the first tap 0 edge
    half = "{vdd/2}"
    delay = f"td={first - 0.1e-9:.4e}"
    lines += [f".meas tran wake_ref_t when v(xpw.ref_in)={half} rise=1 td={pfd_cp.ENABLE_TIME:.4e}",
              f".meas tran wake_en_t when v(xpw.en_d)={half} rise=1 td={pfd_cp.ENABLE_TIME:.4e}",
              f".meas tran wake_up_first max v(up_w) from={pfd_cp.ENABLE_TIME + 0.05e-9:.6e} "
              f"to={first + period / 2:.6e}",
              f".meas tran wake_upw trig v(up_w) val={half} rise=1 {delay} targ v(up_w) val={half} fall=1 {delay}",
              f".meas tran wake_dnw trig v(dn_w) val={half} rise=1 {delay} targ v(dn_w) val={half} fall=1 {delay}",
              f".meas tran wake_up_t when v(up_w)={half} rise=1 {delay}", ".end"]
    return "\n".join(lines) + "\n"


def fit(errors, charges):
    count = len(errors)
    mean_x = sum(errors) / count
    mean_y = sum(charges) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(errors, charges))
             / sum((x - mean_x) ** 2 for x in errors))
    return slope, mean_y - slope * mean_x


def reference_run(key, period, rundir, cpu, icp, up, down, pfd, pump, vdd):
    progress(f"{key}: running the sweep of {len(ERRORS_PS)} phase errors and the wake copy")
    found = measures(pfd_cp.simulate(rundir, f"sweep_{key}.sp", sweep_deck(period, icp, pfd, pump), cpu))
    found.update(measures(pfd_cp.simulate(rundir, f"wake_{key}.sp", wake_deck(period), cpu)))
    icp_mean = 0.5 * (up + down)
    figure(f"{key}_icp_ua", icp * 1e6)
    figure(f"{key}_pump_up_ua", up * 1e6)
    figure(f"{key}_pump_down_ua", down * 1e6)
    figure(f"{key}_pump_mismatch_pct", 200 * (up - down) / (up + down))

    # Charge per cycle at every phase error, and its change over the cycle before
    charges = []
    cycle = pfd_cp.CYCLES
    changes = []
    progress(f"{key}: error_ps    q_fc  q/icp_ps   up_ps   dn_ps")
    for index, error in enumerate(ERRORS_PS):
        tag = f"s{index}"
        charge = -found[f"q_{tag}_{cycle}"]
        changes.append(abs(charge + found[f"q_{tag}_{cycle - 1}"]) / icp_mean)
        charges.append(charge)
        progress(f"{key}: {error:8d} {charge * 1e15:7.3f} {charge / icp_mean * 1e12:9.2f} "
                 f"{found[f'upw_{tag}'] * 1e12:7.1f} {found[f'dnw_{tag}'] * 1e12:7.1f}")
    zero = ERRORS_PS.index(0)
    figure(f"{key}_cycle_change_ps", max(changes) * 1e12)
    figure(f"{key}_q_zero_fc", charges[zero] * 1e15)
    figure(f"{key}_static_error_ps", charges[zero] / icp_mean * 1e12)

    # Slope against the pump current, and local slopes near zero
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

    # Pulses and their swing at the pump switch gates
    count = len(ERRORS_PS)
    figure(f"{key}_up_min_ps", min(found[f"upw_s{k}"] for k in range(count)) * 1e12)
    figure(f"{key}_dn_min_ps", min(found[f"dnw_s{k}"] for k in range(count)) * 1e12)
    figure(f"{key}_pulse_zero_ps", found[f"upw_s{zero}"] * 1e12)
    figure(f"{key}_reset_ps", found["resetw"] * 1e12)
    swing = min(min(found[f"upmax_s{k}"], found[f"dnmax_s{k}"], vdd - found[f"upbmin_s{k}"],
                    vdd - found[f"dnbmin_s{k}"]) for k in range(count)) / vdd
    figure(f"{key}_worst_swing", swing)
    flat = min(found[f"{name}_s{k}"] for k in range(count) for name in ("uptop", "upbtop", "dntop", "dnbtop"))
    figure(f"{key}_shortest_flat_top_ps", flat * 1e12)
    figure(f"{key}_up_dn_rise_skew_ps", (found["up_start_t"] - found["dn_start_t"]) * 1e12)
    for side in ("up", "dn"):
        figure(f"{key}_{side}_cross_start_ps", (found[f"{side}b_start_t"] - found[f"{side}_start_t"]) * 1e12)
        figure(f"{key}_{side}_cross_end_ps", (found[f"{side}b_end_t"] - found[f"{side}_end_t"]) * 1e12)

    # Wake order
    figure(f"{key}_wake_margin_ps", (found["wake_en_t"] - found["wake_ref_t"]) * 1e12)
    figure(f"{key}_wake_first_up_mv", found["wake_up_first"] * 1e3)
    figure(f"{key}_wake_first_up_ns", found["wake_up_t"] * 1e9)
    figure(f"{key}_wake_width_diff_ps", (found["wake_upw"] - found["wake_dnw"]) * 1e12)

    failures = []
    if max(changes) > pfd_cp.SETTLED_PS * 1e-12:
        failures.append(f"charge moved {max(changes) * 1e12:.3f} ps of I_cp from one cycle to the next")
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
    expected = pfd_cp.FIRST_EDGE + period
    if abs(found["wake_up_t"] - expected) > 0.2 * period:
        failures.append(f"first UP pulse after wake at {found['wake_up_t'] * 1e9:.3f} ns")
    return failures


def main():
    parser = argparse.ArgumentParser(description="PFD and pump charge against phase error")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--reference", action="append", choices=sorted(REFERENCES))
    parser.add_argument("--dir", help="run folder (default build/pfd_cp_sweep/CORNER)")
    add_condition_options(parser)
    args = parser.parse_args()
    values, params = condition(args)
    rundir = prepare(pathlib.Path(args.dir or ROOT / "build" / "pfd_cp_sweep" / args.corner), args.corner,
                     args.temp, args.vdd, params)
    cpu = [0.0]
    failures = []
    try:
        # Take the pump current from the bias at its middle setting, with VC at VMID
        log = pfd_cp.simulate(rundir, "bias.sp", pfd_cp.bias_deck(pfd_cp.BAND, pfd_cp.CODE, 0.0), cpu)
        icp = -pfd_cp.printed(log, "icp_late")
        log = pfd_cp.simulate(rundir, "currents.sp", pfd_cp.currents_deck(icp, 0.0), cpu)
        up, down = pfd_cp.printed(log, "iup"), pfd_cp.printed(log, "idn")
        pump = pfd_cp.pump_state(log)
        pfd_cp.simulate(rundir, "reset.sp", pfd_cp.reset_deck(), cpu)
        pfd = pfd_cp.reset_state(pfd_cp.last_values(rundir / "reset.txt"))
        progress(f"{args.corner}: band {pfd_cp.BAND}, code {pfd_cp.CODE}, ICP {icp * 1e6:.2f} uA, "
                 f"up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    except (SimulationError, pfd_cp.BenchError) as error:
        progress(f"FAIL {args.corner} {error}")
        return 1
    for label in args.reference or ["600MHz", "1GHz"]:
        try:
            failures += [f"{label}: {text}" for text in
                         reference_run(f"{args.corner}_{label}", REFERENCES[label], rundir, cpu, icp, up, down,
                                       pfd, pump, values["vdd"])]
        except (SimulationError, KeyError) as error:
            failures.append(f"{label}: {error}")
    figure(f"{args.corner}_cpu_s", cpu[0])
    for text in failures:
        progress(f"FAIL {args.corner} {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
