#!/usr/bin/env python3
# Bias DC sweep
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.bias_step import replace_bias  # noqa: E402
from benches.spicerun import prepare, run, measures  # noqa: E402

CODES = (0, 1, 127, 128, 255)
STEPS = [step * 0.01 for step in range(-15, 16)]

DECK = """* Bias DC sweep
.include header.spice
.include cells.spice

VDD vdd 0 {{vdd}}
VDDB vddb 0 {{vdd}}
VEN en 0 {{vdd}}
{data}
VVC vc 0 {{vdd/2}}
X1 vc d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 en vbn vbp icp vmid vhi vlo vddb 0 kielo_bias

* Measure I_D in a replica of the VBN diode
VREP rep 0 {{vdd/2}}
NREP1 rep vbn repm 0 nmos_lvt l=20n nfin=16
NREP2 repm vbn 0 0 nmos_lvt l=20n nfin=16

* Load VBN and VBP like the starve pairs of the 8 cells
VLN loadn 0 {{vdd/2}}
NLN1 loadn vbn lnm 0 nmos_lvt l=20n nfin=3072
NLN2 lnm vbn 0 0 nmos_lvt l=20n nfin=3072
VLP loadp 0 {{vdd/2}}
NLP1 loadp vbp lpm vdd pmos_lvt l=20n nfin=3072
NLP2 lpm vbp vdd vdd pmos_lvt l=20n nfin=3072

* Stand in for the pump's reference diode, a series pair
NCP1 icps icpd vdd vdd pmos_slvt l=20n nfin={pump_fins}
NCP2 icpd icpd icps vdd pmos_slvt l=20n nfin={pump_fins}
VICP icpd icp 0

.control
set noaskquit
{steps}
.endc
.end
"""


def bits(code):
    return [(code >> k) & 1 for k in range(8)]


def control(vdd):
    lines = []

    def setting(code, band, vc=None, en=1):
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vd{k} {bit * vdd}")
        for k in range(1, 5):
            lines.append(f"alter vband{k} {vdd if band >= k else 0}")
        lines.append(f"alter ven {en * vdd}")
        if vc is not None:
            lines.append(f"alter vvc {vc}")
        lines.append("op")

    # Step the codes at VC = VDD/2
    for code in CODES:
        setting(code, 0)
        lines.append(f"let ib_c{code} = -i(vrep)")
        lines.append(f"let idd_c{code} = -i(vddb)")
        lines.append(f"let icp_c{code} = i(vicp)")
        lines.append(f"print ib_c{code} idd_c{code} icp_c{code}")
    lines += ["let vmid_v = v(vmid)", "let vhi_v = v(vhi)", "let vlo_v = v(vlo)",
              "print vmid_v vhi_v vlo_v",
              "let vbn_v = v(vbn)", "let vbp_v = v(vbp)", "let icp_v = v(icp)",
              "print vbn_v vbp_v icp_v"]

    # Step the bands at code 128
    for band in range(5):
        setting(128, band)
        lines.append(f"let icp_b{band} = i(vicp)")
        lines.append(f"let ib_b{band} = -i(vrep)")
        lines.append(f"print icp_b{band} ib_b{band}")

    # Sweep VC around VMID at three codes
    for code in (0, 128, 255):
        for index, step in enumerate(STEPS):
            setting(code, 0, vc=f"{vdd / 2 + step:.4f}")
            lines.append(f"let ibvc_c{code}_{index} = -i(vrep)")
            lines.append(f"let vcm_c{code}_{index} = v(vc) - v(vmid)")
            lines.append(f"print ibvc_c{code}_{index} vcm_c{code}_{index}")

    # Power down from a start at zero
    # The parked bias holds some nodes only by leakage between off devices, which has no operating
    # point at -40 C, so the parked state is the end of a short transient instead.
    setting(128, 0, vc=f"{vdd / 2:.4f}", en=0)
    lines.pop()
    lines.append("tran 20p 30n uic")
    for name, probe, sign in (("ib", "i(vrep)", "-"), ("icp", "i(vicp)", ""), ("idd", "i(vddb)", "-"),
                              ("vbn", "v(vbn)", ""), ("vbp", "v(vbp)", "")):
        lines.append(f"meas tran off_{name}_end find {probe} at=29n")
        lines.append(f"let off_{name} = {sign}off_{name}_end")
    lines.append("print off_ib off_icp off_idd off_vbn off_vbp")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="DC sweep of kielo_bias")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pump-fins", type=int, default=24, help="fins of each half of the pump diode at ICP")
    parser.add_argument("--bias", help="netlist whose kielo_bias replaces the present one")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    from benches.spicerun import CORNERS
    vdd = CORNERS[args.corner]["vdd"]
    rundir = pathlib.Path(args.dir or ROOT / "build" / "bias" / f"bias_sweep_{args.corner}_p{args.pump_fins}")
    prepare(rundir, args.corner)
    if args.bias:
        replace_bias(rundir, args.bias)
    data = "\n".join(f"VD{k} d{k} 0 0" for k in range(8))
    data += "\n" + "\n".join(f"VBAND{k} band{k} 0 0" for k in range(1, 5))
    deck = rundir / "bias_sweep.sp"
    deck.write_text(DECK.format(data=data, steps=control(vdd), pump_fins=args.pump_fins))
    print(f"running bias sweep at {args.corner}, pump diode of {args.pump_fins} fins", flush=True)
    found = measures(run(deck, rundir, allow=("Warning: singular",)))

    # Report the DAC
    unit = (found["ib_c255"] - found["ib_c0"]) / 255
    print(f"corner = {args.corner}")
    print(f"pump_diode_fins = {args.pump_fins}")
    for code in CODES:
        print(f"ib_code{code}_ua = {found[f'ib_c{code}'] * 1e6:.4f}")
    print(f"dac_unit_na = {unit * 1e9:.3f}")
    print(f"dac_span = {found['ib_c255'] / found['ib_c0']:.4f}")
    print(f"dac_step_127_128_units = {(found['ib_c128'] - found['ib_c127']) / unit:.3f}")
    print(f"dac_step_0_1_units = {(found['ib_c1'] - found['ib_c0']) / unit:.3f}")
    monotonic = found["ib_c0"] < found["ib_c1"] < found["ib_c127"] < found["ib_c128"] < found["ib_c255"]
    print(f"dac_monotonic = {int(monotonic)}")
    print(f"idd_block_code0_ua = {found['idd_c0'] * 1e6:.3f}")
    print(f"idd_block_code255_ua = {found['idd_c255'] * 1e6:.3f}")

    # Report the ladder and bias levels
    print(f"vmid_v = {found['vmid_v']:.4f}")
    print(f"vmid_over_vdd = {found['vmid_v'] / vdd:.4f}")
    print(f"vhi_minus_vmid_mv = {(found['vhi_v'] - found['vmid_v']) * 1e3:.2f}")
    print(f"vmid_minus_vlo_mv = {(found['vmid_v'] - found['vlo_v']) * 1e3:.2f}")
    print(f"vbn_v = {found['vbn_v']:.4f}")
    print(f"vbp_v = {found['vbp_v']:.4f}")
    print(f"icp_node_v = {found['icp_v']:.4f}")

    # Report the pump current
    base = found["icp_b0"]
    for band in range(5):
        print(f"icp_band{band}_ua = {found[f'icp_b{band}'] * 1e6:.3f}")
        print(f"s_band{band} = {found[f'icp_b{band}'] / base:.4f}")
    print(f"k_cp = {base / found['ib_b0']:.3f}")
    for code in CODES:
        print(f"k_cp_code{code} = {found[f'icp_c{code}'] / found[f'ib_c{code}']:.3f}")

    # Report g and its linearity
    for code in (0, 128, 255):
        volts = [found[f"vcm_c{code}_{index}"] for index in range(len(STEPS))]
        amps = [found[f"ibvc_c{code}_{index}"] for index in range(len(STEPS))]
        middle = len(STEPS) // 2
        centre = amps[middle]
        slopes = [(amps[i + 1] - amps[i - 1]) / (volts[i + 1] - volts[i - 1]) / centre
                  for i in range(1, len(STEPS) - 1)]
        chord = (amps[-1] - amps[0]) / (volts[-1] - volts[0])
        worst = max(abs(amp - (centre + chord * (volt - volts[middle]))) for volt, amp in zip(volts, amps))
        print(f"g_code{code}_per_v = {slopes[middle - 1]:.4f}")
        print(f"g_code{code}_min_per_v = {min(slopes):.4f}")
        print(f"g_code{code}_max_per_v = {max(slopes):.4f}")
        print(f"g_code{code}_chord_per_v = {chord / centre:.4f}")
        print(f"ib_code{code}_linearity_pct = {worst / centre * 100:.3f}")

    # Report the power-down point
    print(f"off_ib_na = {found['off_ib'] * 1e9:.3f}")
    print(f"off_icp_na = {found['off_icp'] * 1e9:.3f}")
    print(f"off_idd_na = {found['off_idd'] * 1e9:.3f}")
    print(f"off_vbn_v = {found['off_vbn']:.4f}")
    print(f"off_vbp_v = {found['off_vbp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
