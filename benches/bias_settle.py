#!/usr/bin/env python3
# Bias settling check
import argparse
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, prepare, run, measures  # noqa: E402

# Step times of tb_bias.sp and the settling band of each
EVENTS = (("enable", 2e-9, 100e-9, 0.01), ("code 0 to 255", 100e-9, 200e-9, 0.01),
          ("code 255 to 0", 200e-9, 300e-9, 0.01), ("code 0 to 127", 300e-9, 400e-9, 0.01),
          ("code 127 to 128", 400e-9, 500e-9, 0.1))
PUMP_EVENTS = (("code 0 to 255", 100e-9, 200e-9, 0.01), ("code 255 to 0", 200e-9, 300e-9, 0.01),
               ("band 0 to 4", 500e-9, 600e-9, 0.01))


def settle(time, current, start, stop, tolerance):
    """Time from start until the current stays within tolerance of the step."""
    before = np.interp(start - 1e-12, time, current)
    final = np.interp(stop - 1e-9, time, current)
    window = (time > start) & (time < stop - 1e-9)
    outside = np.abs(current[window] - final) > tolerance * abs(final - before)
    if not outside.any():
        return 0.0, before, final
    return time[window][outside][-1] - start, before, final


# Start-up conditions: corners, the two crossings at both supplies, and passives against transistors
STARTUP_CONDITIONS = (("tt", None, None, None), ("ss", None, None, None), ("ff", None, None, None),
                      ("ss", -40, 0.665, None), ("ss", -40, 0.735, None),
                      ("ff", 125, 0.665, None), ("ff", 125, 0.735, None),
                      ("ff", None, None, 1.2), ("ss", None, None, 0.8))
STARTS = ("ramp", "enable", "zero")
ENABLE_AT = 20e-9
RUN = 40e-9
SETTLE_LIMIT = 7e-9
SETTLE_BAND = {"vbn": 0.5e-3, "vbp": 0.5e-3, "vmid": 0.25e-3}
PARK_LIMIT = 5e-3
OFF_SHARE = 1e-3

STARTUP_DECK = """* Bias start-up
.include header.spice
.include cells.spice

{supply}
ven ens 0 {enable}
ren ens en 100
cen en 0 1f
vd7s d7s 0 {enable}
rd7 d7s d7 100
{codes}
vband band 0 0
evc vc 0 vmid 0 1
x1 vc d0 d1 d2 d3 d4 d5 d6 d7 band band band band en vbn vbp icp vmid vhi vlo vddb 0 kielo_bias

* Load VBN and VBP like the line and the reference buffer
cbn vbn 0 {{300f*cspread}}
cbp vbp vdd {{300f*cspread}}
rbnf vbn vbnf {{3k*rspread}}
cbnf vbnf 0 {{200f*cspread}}
rbpf vbp vbpf {{3k*rspread}}
cbpf vbpf vdd {{200f*cspread}}
nln1 vdd vbn lnm 0 nmos_lvt l=20n nfin=3072
nln2 lnm vbn 0 0 nmos_lvt l=20n nfin=3072
nlp1 0 vbp lpm vdd pmos_lvt l=20n nfin=3072
nlp2 lpm vbp vdd vdd pmos_lvt l=20n nfin=3072

* Measure the footer current in a replica of the VBN diode
vrep rep 0 {{vdd/2}}
nrep1 rep vbn repm 0 nmos_lvt l=20n nfin=16
nrep2 repm vbn 0 0 nmos_lvt l=20n nfin=16

* Stand in for the pump's reference diode, a series pair
ncp1 icps icpd vdd vdd pmos_slvt l=20n nfin=24
ncp2 icpd icpd icps vdd pmos_slvt l=20n nfin=24
vicp icpd icp 0
{initial}
.options method=trap
.tran 5p {stop:.6g} 0 10p {mode}
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vbn) v(vbp) v(vmid) i(vrep) i(vddb) v(x1.pref)
.endc
.end
"""


def startup_deck(start, vdd):
    """Deck text for one way of starting: supply ramp, EN rising with the supply up, or the zero-current state."""
    if start == "ramp":
        supply = "vdd vdd 0 pwl(0 0 200p {vdd})\nvddb vddb 0 pwl(0 0 200p {vdd})"
        enable, initial, stop, mode = "pwl(0 0 200p {vdd})", "", RUN, "uic"
    elif start == "enable":
        # Power up with EN low, because the parked state has nodes held only by leakage and no
        # operating point at -40 C
        supply = "vdd vdd 0 pwl(0 0 200p {vdd})\nvddb vddb 0 pwl(0 0 200p {vdd})"
        enable = f"pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 20e-12:.6g} {{vdd}})"
        initial, stop, mode = "", ENABLE_AT + RUN, "uic"
    elif start == "zero":
        supply = "vdd vdd 0 {vdd}\nvddb vddb 0 {vdd}"
        enable, stop, mode = "{vdd}", RUN, "uic"
        # Every node of the reference and the mirrors sits where no current flows
        # VQ and VR start at VSS, below where RS alone would hold them, so the start cannot lean on
        # the diode.
        initial = (f".ic v(x1.pref)={vdd} v(x1.rm)={vdd} v(x1.out)=0 v(x1.x)=0 v(x1.y)=0 v(x1.sum)={vdd} "
                   f"v(x1.ng)=0 v(vbn)=0 v(vbp)={vdd} v(en)={vdd} v(x1.vq)=0 v(x1.vr)=0 v(x1.vtop)={vdd}")
    else:
        raise ValueError(f"unknown start {start}")
    codes = "\n".join(f"vd{k} d{k} 0 0" for k in range(7))
    return STARTUP_DECK.format(supply=supply, enable=enable, codes=codes, initial=initial, stop=stop, mode=mode)


def settle_time(time, values, begin, band):
    """Time from begin until values stay within band of their last value; the run must end settled."""
    if time.size < 3 or time[-1] <= begin:
        raise SimulationError("start-up run ends before it begins")
    final = values[-1]
    window = time >= begin
    outside = np.abs(values[window] - final) > band
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if time[window][last] > time[-1] - 2e-9:
        raise SimulationError("start-up run ends unsettled")
    return float(time[window][last] - begin)


def condition_label(corner, temp, vdd, spread):
    setting = CORNERS[corner]
    label = f"{corner} {setting['temp'] if temp is None else temp:g} C {setting['vdd'] if vdd is None else vdd:.3f} V"
    return label + (f" RC {spread:g}" if spread else "")


def startup_run(corner, temp, vdd, spread, start, folder):
    supply = CORNERS[corner]["vdd"] if vdd is None else vdd
    params = {"rspread": spread, "cspread": spread} if spread else None
    prepare(folder, corner, temp=temp, vdd=vdd, params=params)
    deck = folder / "bias_startup.sp"
    deck.write_text(startup_deck(start, supply))
    run(deck, folder)
    data = np.loadtxt(folder / "startup.txt", skiprows=1)
    time = data[:, 0]
    waves = dict(vbn=data[:, 1], vbp=data[:, 2], vmid=data[:, 3], rep=-data[:, 4], idd=-data[:, 5])
    begin = ENABLE_AT if start == "enable" else 0.0
    result = {name: settle_time(time, waves[name], begin, band) for name, band in SETTLE_BAND.items()}
    result["rep_ua"] = waves["rep"][-1] * 1e6
    if start == "enable":
        parked = time < ENABLE_AT - 1e-9
        result["off_vbn_mv"] = waves["vbn"][parked][-1] * 1e3
        result["off_vbp_mv"] = (supply - waves["vbp"][parked][-1]) * 1e3
        result["off_rep_na"] = waves["rep"][parked][-1] * 1e9
        result["off_idd_na"] = waves["idd"][parked][-1] * 1e9
    return result


def startup(args):
    conditions = STARTUP_CONDITIONS if not args.corner_only else [c for c in STARTUP_CONDITIONS if c[0] == args.corner]
    jobs = [(condition, start) for condition in conditions for start in STARTS]
    print(f"running {len(jobs)} start-up transients, {args.jobs} at a time", flush=True)
    root = ROOT / "build" / "bias" / "startup"
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for condition, start in jobs:
            corner, temp, vdd, spread = condition
            name = condition_label(*condition).replace(" ", "_") + f"_{start}"
            futures[condition, start] = pool.submit(startup_run, corner, temp, vdd, spread, start, root / name)
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except SimulationError as error:
                failures.append(f"{condition_label(*key[0])} {key[1]}: {error}")
                print(f"failed: {condition_label(*key[0])}, {key[1]}: {error}", flush=True)
                continue
            worst = max(results[key][name] for name in SETTLE_BAND)
            print(f"{condition_label(*key[0])}, {key[1]}: settled in {worst * 1e9:.2f} ns", flush=True)

    # Report every condition
    print(f"{'condition':<24} {'start':<7} {'VBN ns':>7} {'VBP ns':>7} {'VMID ns':>7} {'I_D uA':>7}  parked with EN low")
    for (condition, start), result in results.items():
        line = (f"{condition_label(*condition):<24} {start:<7} {result['vbn'] * 1e9:>7.2f} {result['vbp'] * 1e9:>7.2f} "
                f"{result['vmid'] * 1e9:>7.2f} {result['rep_ua']:>7.2f}")
        if "off_vbn_mv" in result:
            line += (f"  VBN {result['off_vbn_mv']:.2f} mV, VDD - VBP {result['off_vbp_mv']:.2f} mV, "
                     f"I_D {result['off_rep_na']:.3f} nA, supply {result['off_idd_na']:.1f} nA")
            if result["off_vbn_mv"] > PARK_LIMIT * 1e3 or result["off_vbp_mv"] > PARK_LIMIT * 1e3:
                failures.append(f"{condition_label(*condition)}: not parked")
            if result["off_rep_na"] * 1e-3 > OFF_SHARE * result["rep_ua"]:
                failures.append(f"{condition_label(*condition)}: footer current with EN low")
        print(line)
        if max(result[name] for name in SETTLE_BAND) > SETTLE_LIMIT:
            failures.append(f"{condition_label(*condition)} {start}: settles after {SETTLE_LIMIT * 1e9:g} ns")
    worst = max(max(result[name] for name in SETTLE_BAND) for result in results.values()) if results else float("nan")
    print(f"startup_settle_max_ns = {worst * 1e9:.2f}")
    print(f"startup_failures = {len(failures)}")
    for failure in failures:
        print(f"  {failure}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 1 if failures else 0



def main():
    parser = argparse.ArgumentParser(description="settling of kielo_bias after enable and code steps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--startup", action="store_true",
                        help="start-up from a supply ramp, from EN and from the zero-current state at every condition")
    parser.add_argument("--corner-only", action="store_true", help="start-up at the conditions of --corner only")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if args.startup:
        return startup(args)
    rundir = ROOT / "build" / "bias" / f"tb_bias_{args.corner}"
    prepare(rundir, args.corner)
    print(f"running tb_bias.sp at {args.corner}", flush=True)
    found = measures(run(ROOT / "benches" / "tb_bias.sp", rundir))
    data = np.loadtxt(rundir / "tb_bias_wave.txt")
    time, current, pump = data[:, 0], -data[:, 1], data[:, 5]

    # Report each step
    print(f"corner = {args.corner}")
    for name in ("ib_on", "ib_255", "ib_0", "ib_127", "ib_128"):
        print(f"{name}_ua = {-found[name] * 1e6:.4f}")
    for name in ("icp_b0", "icp_b4"):
        print(f"{name}_ua = {found[name] * 1e6:.3f}")
    for name, start, stop, tolerance in EVENTS:
        delay, before, final = settle(time, current, start, stop, tolerance)
        label = name.replace(" ", "_")
        print(f"settle_{label}_ns = {delay * 1e9:.2f}  ({before * 1e6:.3f} to {final * 1e6:.3f} uA, "
              f"{tolerance * 100:.0f} % band)")
    for name, start, stop, tolerance in PUMP_EVENTS:
        delay, before, final = settle(time, pump, start, stop, tolerance)
        label = name.replace(" ", "_")
        print(f"settle_icp_{label}_ns = {delay * 1e9:.2f}  ({before * 1e6:.2f} to {final * 1e6:.2f} uA, "
              f"{tolerance * 100:.0f} % band)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
