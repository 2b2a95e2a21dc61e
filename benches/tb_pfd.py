#!/usr/bin/env python3
# PFD transfer and enable testbench
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import SimulationError, add_condition_options, measures, prepare, run  # noqa: E402

OFFSETS_PS = [-100, -75, -50, -25, -10, -5, 0, 5, 10, 25, 50, 75, 100]
PERIOD = 1e-9
FIRST_EDGE = 0.5e-9
RAMP = 80e-12
CYCLES = 3
ENABLE_OFFSET_PS = 30


def edges(delay):
    """PWL points of a tap with 80 ps ramps: high, falling once a period, low for half of it."""
    points = ["0 {vdd}"]
    for cycle in range(CYCLES):
        fall = FIRST_EDGE + cycle * PERIOD + delay
        rise = fall + PERIOD / 2
        points += [f"{fall:.4e} {{vdd}}", f"{fall + RAMP:.4e} 0",
                   f"{rise:.4e} 0", f"{rise + RAMP:.4e} {{vdd}}"]
    return " ".join(points)


def load(node, flop, name):
    """Gate load of the pump switch and, on UP and DN, of one sign flop clock input."""
    if node.startswith(("up_", "upb_")):
        lines = [f"Nl{name}s VDD {node} VDD VDD pmos_slvt l=20n nfin=24"]
    else:
        lines = [f"Nl{name}s VSS {node} VSS VSS nmos_slvt l=20n nfin=24"]
    if flop:
        lines += [f"Nl{name}n x{name}f {node} VSS VSS nmos_rvt l=20n nfin=2",
                  f"Nl{name}p x{name}f {node} VDD VDD pmos_rvt l=20n nfin=2",
                  f"Cl{name}f x{name}f VSS 0.5f"]
    return lines


def instance(tag, fb_delay, enable_source):
    lines = [f"Rr_{tag} ref_src ref_{tag} 1k",
             f"Vf_{tag} fb_src_{tag} 0 PWL({edges(fb_delay)})",
             f"Rf_{tag} fb_src_{tag} fb_{tag} 1k",
             f"X{tag} ref_{tag} fb_{tag} {enable_source} up_{tag} upb_{tag} dn_{tag} dnb_{tag} VDD VSS kielo_pfd"]
    lines += load(f"up_{tag}", True, f"u{tag}") + load(f"upb_{tag}", False, f"ub{tag}")
    lines += load(f"dn_{tag}", True, f"d{tag}") + load(f"dnb_{tag}", False, f"db{tag}")
    return lines


def deck():
    lines = ["* PFD offset sweep and enable check", ".include header.spice", ".include cells.spice",
             "Vdd VDD 0 PWL(0 0 0.1n {vdd})", "Vss VSS 0 0",
             f"Vref ref_src 0 PWL({edges(0)})",
             "Ven en_on 0 PWL(0 0 0.2n 0 0.22n {vdd})",
             "Ven_late en_late 0 PWL(0 0 0.8n 0 0.82n {vdd})"]

    # offset copies
    for index, offset in enumerate(OFFSETS_PS):
        lines += instance(f"s{index}", offset * 1e-12, "en_on")

    # enable copy, released while REF is low
    lines += instance("e", ENABLE_OFFSET_PS * 1e-12, "en_late")

    lines += [".options method=trap", ".tran 1p 3.2n"]
    half = "{vdd/2}"
    for index in range(len(OFFSETS_PS)):
        for side in ("up", "dn"):
            lines.append(f".meas tran {side}w_s{index} trig v({side}_s{index}) val={half} td=0.3n rise=2 "
                         f"targ v({side}_s{index}) val={half} td=0.3n fall=2")
    zero = OFFSETS_PS.index(0)
    lines.append(f".meas tran resetw trig v(xs{zero}.reset_n) val={half} td=0.3n fall=2 "
                 f"targ v(xs{zero}.reset_n) val={half} td=0.3n rise=2")
    lines += [".meas tran en_up_max max v(up_e) from=0.3n to=1.4n",
              ".meas tran en_dn_max max v(dn_e) from=0.3n to=1.4n",
              ".meas tran en_up_first when v(up_e)={vdd/2} td=0.3n rise=1",
              ".meas tran en_upw trig v(up_e) val={vdd/2} td=0.3n rise=1 targ v(up_e) val={vdd/2} td=0.3n fall=1",
              ".meas tran en_dnw trig v(dn_e) val={vdd/2} td=0.3n rise=1 targ v(dn_e) val={vdd/2} td=0.3n fall=1",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="PFD offset sweep at the corners")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    add_condition_options(parser)
    parser.add_argument("--dir", help="run folder, with a single corner only")
    args = parser.parse_args()
    corners = args.corner or ["tt", "ss", "ff"]
    if args.dir and len(corners) > 1:
        parser.error("--dir needs a single --corner")
    params = dict(item.split("=", 1) for item in args.param)
    failed = False
    for corner in corners:
        folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "pfd_cp" / f"tb_pfd_{corner}"
        rundir = prepare(folder, corner, args.temp, args.vdd, params)
        path = rundir / "tb_pfd.sp"
        path.write_text(deck())
        print(f"tb_pfd {corner}: running", flush=True)
        try:
            found = measures(run(path, rundir, allow=("Warning: singular matrix",)))
        except SimulationError as error:
            print(f"tb_pfd {corner}: {error}")
            failed = True
            continue

        # tabulate width difference against offset
        print(f"tb_pfd {corner}: offset_ps  up_ps  dn_ps  up-dn_ps")
        difference = []
        for index, offset in enumerate(OFFSETS_PS):
            up = found[f"upw_s{index}"] * 1e12
            dn = found[f"dnw_s{index}"] * 1e12
            difference.append(up - dn)
            print(f"tb_pfd {corner}: {offset:9d} {up:6.1f} {dn:6.1f} {up - dn:8.2f}")

        # fit a line through the sweep
        count = len(OFFSETS_PS)
        mean_x = sum(OFFSETS_PS) / count
        mean_y = sum(difference) / count
        slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(OFFSETS_PS, difference))
                 / sum((x - mean_x) ** 2 for x in OFFSETS_PS))
        worst = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(OFFSETS_PS, difference))
        zero = OFFSETS_PS.index(0)
        print(f"pfd_{corner}_gain = {slope:.4f}")
        print(f"pfd_{corner}_nonlinearity_ps = {worst:.3f}")
        print(f"pfd_{corner}_zero_offset_ps = {difference[zero]:.3f}")
        print(f"pfd_{corner}_pulse_ps = {found[f'upw_s{zero}'] * 1e12:.2f}")
        print(f"pfd_{corner}_reset_ps = {found['resetw'] * 1e12:.2f}")
        print(f"pfd_{corner}_en_up_max_mv = {found['en_up_max'] * 1e3:.1f}")
        print(f"pfd_{corner}_en_dn_max_mv = {found['en_dn_max'] * 1e3:.1f}")
        print(f"pfd_{corner}_en_first_up_ns = {found['en_up_first'] * 1e9:.4f}")
        print(f"pfd_{corner}_en_up_minus_dn_ps = {(found['en_upw'] - found['en_dnw']) * 1e12:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
