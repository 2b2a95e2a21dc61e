#!/usr/bin/env python3
# Bias drift over temperature and supply
import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402

TEMPS = (-40, 25, 125)
SUPPLIES = (0.665, 0.70, 0.735)
CODES = (0, 128, 255)
GAIN_STEP = 0.02

# Devices whose drain current is the current into VBN and into VBP
FOOTER_DIODE = "n.x1.nb1"
HEADER_DIODE = "n.x1.nb3"

DC_DECK = """* Bias drift operating points
.include header.spice
.include cells.spice

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{codes}
vband band 0 0
vvco vco 0 0
evc vc vco vmid 0 1
x1 vc d0 d1 d2 d3 d4 d5 d6 d7 band band band band en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias
vicp icp 0 {{vdd/2}}

.control
set noaskquit
{steps}
.endc
.end
"""

# Stand-in line: 8 pseudo-differential starved inverter stages on the bias under test
STAGE = """.subckt standin_stage INP INN OUTP OUTN VBN VBP VDD VSS
NH1 HM VBP VDD VDD pmos_lvt l=20n nfin=384
NH2 VPS VBP HM VDD pmos_lvt l=20n nfin=384
NF1 VNS VBN FM VSS nmos_lvt l=20n nfin=384
NF2 FM VBN VSS VSS nmos_lvt l=20n nfin=384
NPP OUTP INN VPS VDD pmos_rvt l=20n nfin=192
NNP OUTP INN VNS VSS nmos_rvt l=20n nfin=192
NPN OUTN INP VPS VDD pmos_rvt l=20n nfin=192
NNN OUTN INP VNS VSS nmos_rvt l=20n nfin=192
CLP OUTP VSS {100f*cspread}
CLN OUTN VSS {100f*cspread}
Cw_HM HM VSS {cwire*cspread}
Cw_FM FM VSS {cwire*cspread}
Cw_VPS VPS VSS {cwire*cspread}
Cw_VNS VNS VSS {cwire*cspread}
.ends standin_stage
"""

LINE_DECK = """* Bias drift stand-in line
.include header.spice
.include cells.spice
{stage}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{codes}
vband band 0 0
evc vc 0 vmid 0 1
x1 vc d0 d1 d2 d3 d4 d5 d6 d7 band band band band en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias
vicp icp 0 {{vdd/2}}
cbn vbn 0 {{300f*cspread}}
cbp vbp 0 {{300f*cspread}}

* Drive the line from real edges
vinp inps 0 pulse(0 {{vdd}} 0.5n 20p 20p 1.98n 4n)
vinn inns 0 pulse({{vdd}} 0 0.5n 20p 20p 1.98n 4n)
rinp inps s0p 100
rinn inns s0n 100
{stages}

.options method=trap
.tran 1p 3.5n 0 2p
.meas tran rise_delay trig v(s0p) val={{vdd/2}} rise=1 targ v(s8p) val={{vdd/2}} rise=1
.meas tran fall_delay trig v(s0p) val={{vdd/2}} fall=1 targ v(s8p) val={{vdd/2}} fall=1
.end
"""


class DriftError(RuntimeError):
    pass


def progress(text):
    print(f"[drift] {text}", file=sys.stderr, flush=True)


def code_sources(code, vdd):
    return "\n".join(f"vd{k} d{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(8))


def point_name(kind, code, temp, supply, offset=0):
    sign = {-1: "m", 0: "z", 1: "p"}[offset]
    return f"{kind}_c{code}_t{TEMPS.index(temp)}_v{SUPPLIES.index(supply)}_{sign}"


def dc_steps():
    """Control lines that print both diode currents and VMID at every point of the grid."""
    lines = []
    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for supply in SUPPLIES:
            lines += [f"alter vdd {supply}", f"alter ven {supply}"]
            for code in CODES:
                lines += [f"alter vd{k} {supply if (code >> k) & 1 else 0}" for k in range(8)]
                for offset in (0, -1, 1):
                    lines.append(f"alter vvco {offset * GAIN_STEP}")
                    lines.append("op")
                    names = []
                    for kind, probe in (("in", f"@{FOOTER_DIODE}[ids]"), ("ip", f"@{HEADER_DIODE}[ids]"),
                                        ("vmid", "v(vmid)")):
                        if kind != "in" and offset:
                            continue
                        name = point_name(kind, code, temp, supply, offset)
                        lines.append(f"let {name} = {probe}")
                        names.append(name)
                    lines.append("print " + " ".join(names))
    return "\n".join(lines)


def parse(log, names):
    """Values of the named prints, every one present and finite."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([a-z]+_c\d+_t\d_v\d_[mzp])\s*=\s*(\S+)\s*$", log):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise DriftError(f"unparsed value for {match.group(1)}: {match.group(2)}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise DriftError(f"{len(missing)} points printed nothing, the first {missing[0]}")
    bad = [name for name in names if not np.isfinite(found[name])]
    if bad:
        raise DriftError(f"{bad[0]} is not a number")
    return found


def spread(values):
    """Worst deviation from the middle of the range, as a share of that middle."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DriftError("spread needs two or more positive values")
    middle = (values.max() + values.min()) / 2
    return float((values.max() - values.min()) / 2 / middle)


def supply_exponent(low, high, supplies=(SUPPLIES[0], SUPPLIES[-1])):
    """Exponent x of a current that goes as VDD^x, from its values at the two ends of the supply range."""
    if not (low > 0 and high > 0):
        raise DriftError("a supply exponent needs two positive currents")
    return float(np.log(high / low) / np.log(supplies[1] / supplies[0]))


def gain(low, centre, high, step=GAIN_STEP):
    """Relative gain g of a current with VC, from points at VMID - step, VMID and VMID + step."""
    if not centre > 0 or not step > 0:
        raise DriftError("gain needs a positive centre current and step")
    return (high - low) / (2 * step) / centre


def dc_run(corner, folder):
    vdd = CORNERS[corner]["vdd"]
    prepare(folder, corner)
    deck = folder / "bias_drift_dc.sp"
    deck.write_text(DC_DECK.format(codes=code_sources(0, vdd), steps=dc_steps()))
    progress(f"{corner}: operating points over {len(TEMPS)} temperatures and {len(SUPPLIES)} supplies")
    log = run(deck, folder)
    names = [point_name(kind, code, temp, supply, offset) for temp in TEMPS for supply in SUPPLIES
             for code in CODES for kind, offset in (("in", 0), ("in", -1), ("in", 1), ("ip", 0), ("vmid", 0))]
    return parse(log, names)


def line_run(corner, temp, supply, folder):
    prepare(folder, corner, temp=temp, vdd=supply)
    stages = []
    for k in range(8):
        stages.append(f"xs{k + 1} s{k}p s{k}n s{k + 1}p s{k + 1}n vbn vbp vdd 0 standin_stage")
    deck = folder / "bias_drift_line.sp"
    deck.write_text(LINE_DECK.format(stage=STAGE, codes=code_sources(128, supply), stages="\n".join(stages)))
    log = run(deck, folder)
    values = {}
    for name in ("rise_delay", "fall_delay"):
        match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise DriftError(f"{corner} {temp} C {supply} V: no {name}")
        values[name] = float(match.group(1))
    if not all(0 < value < 3e-9 for value in values.values()):
        raise DriftError(f"{corner} {temp} C {supply} V: delays out of range {values}")
    return (values["rise_delay"] + values["fall_delay"]) / 2


def report_dc(corner, found):
    print(f"corner = {corner}")
    print(f"{'code':>4} {'temp C':>6} {'VDD V':>6} {'I VBN uA':>9} {'I VBP uA':>9} {'I/VDD uA/V':>10} "
          f"{'g /V':>6} {'VMID V':>7}")
    worst = {}
    for code in CODES:
        gains, balance = [], []
        for temp in TEMPS:
            for supply in SUPPLIES:
                key = lambda kind, offset=0: found[point_name(kind, code, temp, supply, offset)]
                footer, header = key("in"), abs(key("ip"))
                ratio = footer / supply
                value = gain(key("in", -1), footer, key("in", 1))
                gains.append(value)
                balance.append(header / footer)
                print(f"{code:>4} {temp:>6} {supply:>6.3f} {footer * 1e6:>9.3f} {header * 1e6:>9.3f} "
                      f"{ratio * 1e6:>10.3f} {value:>6.3f} {key('vmid'):>7.4f}")
        current = lambda temp, supply: found[point_name("in", code, temp, supply)]
        print(f"current_cold_over_nominal_code{code} = {current(-40, 0.70) / current(25, 0.70):.4f}")
        print(f"current_hot_over_nominal_code{code} = {current(125, 0.70) / current(25, 0.70):.4f}")
        print(f"current_supply_exponent_code{code} = {supply_exponent(current(25, 0.665), current(25, 0.735)):.4f}")
        print(f"g_min_code{code}_per_v = {min(gains):.4f}")
        print(f"g_max_code{code}_per_v = {max(gains):.4f}")
        print(f"header_over_footer_code{code}_min = {min(balance):.4f}")
        print(f"header_over_footer_code{code}_max = {max(balance):.4f}")
        worst[code] = (min(gains), max(gains))
    nominal = found[point_name("in", 128, 25, 0.70)]
    print(f"i_vbn_code128_25c_0v70_ua = {nominal * 1e6:.3f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description="bias current and stand-in line delay over temperature and supply")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="process corner with its own spreads, repeatable (default all three)")
    parser.add_argument("--no-line", action="store_true", help="skip the stand-in line transients")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    folder = pathlib.Path(args.dir or ROOT / "build" / "drift")
    failed = False
    try:
        for corner in corners:
            report_dc(corner, dc_run(corner, folder / f"dc_{corner}"))
        if not args.no_line:
            jobs = [(corner, temp, supply) for corner in corners for temp in TEMPS for supply in SUPPLIES]
            progress(f"stand-in line at code 128: {len(jobs)} transients, {args.jobs} at a time")
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {job: pool.submit(line_run, *job, folder / f"line_{job[0]}_{job[1]}_{job[2]:.3f}")
                           for job in jobs}
                delays = {}
                for job, future in futures.items():
                    delays[job] = future.result()
                    progress(f"{job[0]} {job[1]} C {job[2]:.3f} V: {delays[job] * 1e12:.2f} ps")
            for corner in corners:
                values = [delays[corner, temp, supply] for temp in TEMPS for supply in SUPPLIES]
                print(f"corner = {corner}")
                for temp in TEMPS:
                    row = " ".join(f"{delays[corner, temp, supply] * 1e12:8.2f}" for supply in SUPPLIES)
                    print(f"line delay at {temp:>4} C, {', '.join(f'{s:.3f}' for s in SUPPLIES)} V (ps): {row}")
                print(f"line_delay_spread_{corner}_pct = {spread(values) * 100:.3f}")
                print(f"line_delay_ratio_{corner} = {max(values) / min(values):.4f}")
    except (SimulationError, DriftError) as error:
        progress(f"failed: {error}")
        failed = True
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
