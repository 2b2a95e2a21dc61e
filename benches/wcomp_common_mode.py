#!/usr/bin/env python3
# Window comparator at the input range ends
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import prepare, run, measures  # noqa: E402

# VMID of 0.34 V puts VLO at 0.30 V, and 0.41 V puts VHI at 0.45 V
CENTRES = (0.34, 0.41)
NAMES = ("above_rise_offset", "above_hysteresis", "below_rise_offset", "below_hysteresis",
         "above_delay_rise", "below_delay_rise")


def main():
    parser = argparse.ArgumentParser(description="kielo_wcomp at the ends of its input range")
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args()
    deck = (ROOT / "benches" / "tb_wcomp.sp").read_text()
    for centre in CENTRES:
        rundir = ROOT / "build" / "bias_wcomp" / f"wcomp_cm{int(centre * 1000)}_{args.corner}"
        prepare(rundir, args.corner)

        # Move the window centre
        text = deck.replace(".param vmid={vdd/2} vhi={vdd/2+0.04} vlo={vdd/2-0.04}",
                            f".param vmid={centre} vhi={centre + 0.04} vlo={centre - 0.04}")
        (rundir / "tb_wcomp.sp").write_text(text)
        print(f"running tb_wcomp.sp at {args.corner} with VMID = {centre} V", flush=True)
        found = measures(run(rundir / "tb_wcomp.sp", rundir))
        for name in NAMES:
            scale = 1e9 if "delay" in name else 1e3
            unit = "ns" if "delay" in name else "mv"
            print(f"cm{int(centre * 1000)}_{name}_{unit} = {found[name] * scale:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
