#!/usr/bin/env python3
# Charge pump testbench
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, add_condition_options, measures, prepare, run  # noqa: E402

ICP = 50e-6
CC = 200e-15
EDGE = 20e-12
PERIOD = 1.667e-9
LOCK_PULSE = 30e-12
SINGLE_PULSE = 50e-12
SINGLE_START = 2.0e-9
LOCK_CYCLES = 6
PRESET_START = 1.0e-9
PRESET_STEP = 0.15
HEADER = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Vmid vmid 0 {vdd/2}", "Ven en 0 {vdd}",
          "Vlow low 0 0", "Vhigh high 0 {vdd}"]


def pump(tag, up, upb, dn, dnb, vc, preset="low", enable="en"):
    """One pump with its own ideal 50 uA reference sink."""
    return [f"Iicp_{tag} icp_{tag} 0 {ICP}",
            f"X{tag} {up} {upb} {dn} {dnb} icp_{tag} {enable} {preset} vmid {vc} VDD VSS kielo_cp"]


def pulses(starts, width, invert=False):
    """PWL text of pulses of the given 50 % width with 20 ps edges."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = [f"0 {low}"]
    for start in starts:
        points += [f"{start - EDGE / 2:.5e} {low}", f"{start + EDGE / 2:.5e} {high}",
                   f"{start + width - EDGE / 2:.5e} {high}", f"{start + width + EDGE / 2:.5e} {low}"]
    return "PWL(" + " ".join(points) + ")"


def driven(name, starts, width, invert=False):
    """A pulsed switch input behind 100 ohm."""
    return [f"V{name} {name}_src 0 {pulses(starts, width, invert)}", f"R{name} {name}_src {name} 100"]


def dc_deck():
    lines = ["* Pump currents against VC", ".include header.spice", ".include cells.spice"] + HEADER
    lines += ["Vsweep vsweep 0 0.35", "Vmu vc_u vsweep 0", "Vmd vc_d vsweep 0", "Vmi vc_i vsweep 0"]

    # one pump per switch state
    lines += pump("u", "high", "low", "low", "high", "vc_u")
    lines += pump("d", "low", "high", "high", "low", "vc_d")
    lines += pump("i", "low", "high", "low", "high", "vc_i")

    lines += [".dc Vsweep 0.2 0.5 0.005"]
    for label, at in (("low", "0.2"), ("mid", "{vdd/2}"), ("high", "0.5")):
        lines += [f".meas dc iup_{label} find i(Vmu) at={at}",
                  f".meas dc idn_{label} find i(Vmd) at={at}",
                  f".meas dc ileak_{label} find i(Vmi) at={at}"]
    lines += [".meas dc ileak_lo40 find i(Vmi) at={vdd/2-0.04}",
              ".meas dc ileak_hi40 find i(Vmi) at={vdd/2+0.04}",
              ".meas dc dummy_mid find v(xi.dummy) at={vdd/2}",
              ".meas dc vdd_half find v(vsweep) at={vdd/2}",
              ".meas dc dummy_low find v(xi.dummy) at=0.2",
              ".meas dc dummy_high find v(xi.dummy) at=0.5", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck():
    lines = ["* Pump charge, locked drift and preset", ".include header.spice",
             ".include cells.spice"] + HEADER
    lines += ["Vhold vhold 0 {vdd/2}"]

    # single UP and single DN pulse into a held VC
    lines += driven("su", [SINGLE_START], SINGLE_PULSE) + driven("sub", [SINGLE_START], SINGLE_PULSE, True)
    lines += ["Vms vc_s vhold 0"] + pump("s", "su", "sub", "low", "high", "vc_s")
    lines += driven("tdn", [SINGLE_START], SINGLE_PULSE) + driven("tdnb", [SINGLE_START], SINGLE_PULSE, True)
    lines += ["Vmt vc_t vhold 0"] + pump("t", "low", "high", "tdn", "tdnb", "vc_t")

    # locked pulses into a held and into a free VC
    starts = [1.0e-9 + cycle * PERIOD for cycle in range(LOCK_CYCLES)]
    lines += driven("lu", starts, LOCK_PULSE) + driven("lub", starts, LOCK_PULSE, True)
    lines += driven("ld", starts, LOCK_PULSE) + driven("ldb", starts, LOCK_PULSE, True)
    lines += ["Vml vc_l vhold 0"] + pump("l", "lu", "lub", "ld", "ldb", "vc_l")
    lines += pump("f", "lu", "lub", "ld", "ldb", "vc_f")


    # preset from above and below VMID
    lines += driven("pre", [PRESET_START], 20e-9)
    lines += pump("ph", "low", "high", "low", "high", "vc_ph", "pre")
    lines += pump("pl", "low", "high", "low", "high", "vc_pl", "pre")
    lines += [f".ic v(vc_ph)={{vdd/2+{PRESET_STEP}}} v(vc_pl)={{vdd/2-{PRESET_STEP}}} v(vc_f)={{vdd/2}}"]

    end = 1.0e-9 + LOCK_CYCLES * PERIOD
    lines += [".options method=trap", f".tran 1p {end:.4e}"]

    # charge windows, each with a quiet window of equal length before it
    window = 1.0e-9
    lines += [f".meas tran qs integ i(Vms) from={SINGLE_START - 0.1e-9:.4e} to={SINGLE_START + window - 0.1e-9:.4e}",
              f".meas tran qs_base integ i(Vms) from={SINGLE_START - 0.1e-9 - window:.4e} to={SINGLE_START - 0.1e-9:.4e}",
              f".meas tran qt integ i(Vmt) from={SINGLE_START - 0.1e-9:.4e} to={SINGLE_START + window - 0.1e-9:.4e}",
              f".meas tran qt_base integ i(Vmt) from={SINGLE_START - 0.1e-9 - window:.4e} to={SINGLE_START - 0.1e-9:.4e}"]
    first, last = starts[2] - 0.2e-9, starts[-1] - 0.2e-9
    lines += [f".meas tran ql integ i(Vml) from={first:.4e} to={last:.4e}",
              f".meas tran vf_first find v(vc_f) at={first:.4e}",
              f".meas tran vf_last find v(vc_f) at={last:.4e}"]
    lines += [f".meas tran tph when v(vc_ph)={{vdd/2+1m}} fall=1",
              f".meas tran tpl when v(vc_pl)={{vdd/2-1m}} rise=1", ".end"]
    return "\n".join(lines) + "\n"


def pfd_deck():
    # ramp the supply and the reference so the PFD latches start from reset
    lines = ["* PFD and pump in lock", ".include header.spice", ".include cells.spice"]
    lines += ["Vdd VDD 0 PWL(0 0 0.1n {vdd})"] + HEADER[1:] + ["Vhold vhold 0 {vdd/2}"]

    # drive REF and FB from one clock, which the PFD times on its falls
    ramp = 80e-12
    clock = f"PULSE({{vdd}} 0 1n {ramp} {ramp} {PERIOD / 2 - ramp:.5e} {PERIOD})"
    lines += ["Venp enp 0 PWL(0 0 0.3n 0 0.32n {vdd})",
              f"Vclk clk_src 0 {clock}", "Rref clk_src pref 1k", "Rfb clk_src pfb 1k",
              "Xpfd pref pfb enp pu pub pd pdb VDD VSS kielo_pfd",
              "Nfu xfu pu VSS VSS nmos_rvt l=20n nfin=2", "Nfup xfu pu VDD VDD pmos_rvt l=20n nfin=2",
              "Nfd xfd pd VSS VSS nmos_rvt l=20n nfin=2", "Nfdp xfd pd VDD VDD pmos_rvt l=20n nfin=2",
              "Cfu xfu VSS 0.5f", "Cfd xfd VSS 0.5f", "Vmp vc_p vhold 0"]
    lines += [f"Iicp_p icp_p 0 PWL(0 0 0.1n {ICP})",
              "Xp pu pub pd pdb icp_p en low vmid vc_p VDD VSS kielo_cp"]

    first = 1.0e-9 + 2 * PERIOD - 0.2e-9
    last = first + 3 * PERIOD
    # Step at 0.7 ps, because at 1 ps ngspice stops with a timestep too small at
    # the fifth falling clock edge.
    lines += [".options method=trap", f".tran 0.7p {last + 0.1e-9:.4e}",
              f".meas tran qp integ i(Vmp) from={first:.4e} to={last:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck():
    lines = ["* Disabled pump holding VC", ".include header.spice", ".include cells.spice"] + HEADER
    lines += pump("o", "low", "high", "low", "high", "vc_o", enable="low")
    lines += [".ic v(vc_o)={vdd/2+0.04}", ".options method=trap", ".tran 1p 6n",
              ".meas tran vo_first find v(vc_o) at=1n", ".meas tran vo_last find v(vc_o) at=6n", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="charge pump bench at the corners")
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
        folder = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "pfd_cp" / f"tb_cp_{corner}"
        rundir = prepare(folder, corner, args.temp, args.vdd, params)
        cspread = float(params.get("cspread", CORNERS[corner]["cspread"]))
        found = {}
        for name, text in (("tb_cp_dc.sp", dc_deck()), ("tb_cp_tran.sp", tran_deck()),
                           ("tb_cp_pfd.sp", pfd_deck()), ("tb_cp_hold.sp", hold_deck())):
            path = rundir / name
            path.write_text(text)
            print(f"tb_cp {corner}: running {name}", flush=True)
            try:
                found.update(measures(run(path, rundir, allow=("Warning: singular matrix",))))
            except SimulationError as error:
                print(f"tb_cp {corner}: {error}")
                failed = True
        if failed:
            continue

        # static currents
        for label in ("low", "mid", "high"):
            print(f"cp_{corner}_iup_{label}_ua = {found[f'iup_{label}'] * 1e6:.3f}")
            print(f"cp_{corner}_idn_{label}_ua = {-found[f'idn_{label}'] * 1e6:.3f}")
            print(f"cp_{corner}_ileak_{label}_na = {found[f'ileak_{label}'] * 1e9:.3f}")
        up, dn = found["iup_mid"], -found["idn_mid"]
        print(f"cp_{corner}_mismatch_pct = {200 * (up - dn) / (up + dn):.3f}")
        print(f"cp_{corner}_ileak_window_na = "
              f"{max(abs(found['ileak_lo40']), abs(found['ileak_hi40'])) * 1e9:.3f}")

        for label, at in (("low", 0.2), ("mid", None), ("high", 0.5)):
            level = found["dummy_mid"] - found["vdd_half"] if at is None else found[f"dummy_{label}"] - at
            print(f"cp_{corner}_follower_error_{label}_mv = {level * 1e3:.2f}")

        # pulse charge
        ideal = ICP * SINGLE_PULSE
        q_up = found["qs"] - found["qs_base"]
        q_dn = -(found["qt"] - found["qt_base"])
        print(f"cp_{corner}_qup_fc = {q_up * 1e15:.4f}")
        print(f"cp_{corner}_qup_ratio = {q_up / ideal:.4f}")
        print(f"cp_{corner}_qdn_fc = {q_dn * 1e15:.4f}")
        print(f"cp_{corner}_qdn_ratio = {q_dn / ideal:.4f}")

        # locked drift
        cycles = LOCK_CYCLES - 3
        q_cycle = found["ql"] / cycles
        print(f"cp_{corner}_lock_q_per_cycle_fc = {q_cycle * 1e15:.4f}")
        print(f"cp_{corner}_lock_drift_uv = {q_cycle / (CC * cspread) * 1e6:.2f}")
        print(f"cp_{corner}_lock_offset_ps = {q_cycle / ICP * 1e12:.3f}")
        print(f"cp_{corner}_pfd_lock_offset_ps = {found['qp'] / 3 / ICP * 1e12:.3f}")
        print(f"cp_{corner}_free_drift_uv = {(found['vf_last'] - found['vf_first']) / cycles * 1e6:.2f}")

        print(f"cp_{corner}_disabled_drift_uv_per_ns = {(found['vo_last'] - found['vo_first']) / 5 * 1e6:.2f}")

        # preset settling
        print(f"cp_{corner}_preset_high_ps = {(found['tph'] - PRESET_START) * 1e12:.1f}")
        print(f"cp_{corner}_preset_low_ps = {(found['tpl'] - PRESET_START) * 1e12:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
