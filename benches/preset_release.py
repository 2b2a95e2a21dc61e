#!/usr/bin/env python3
# Preset release and entry
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.spicerun import CORNERS, SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

PERIOD = 1e-9
SETTLE = 40e-9
ENTRY_SETTLE = 10e-9
ENTRY_OFFSET = 0.1
AFTER_RELEASE = 3e-9
AFTER_ENTRY = 60e-9

# Bias, pump, window comparator and the stopped line at fixed codes. The gate flop of kielo_dll
# opens or shuts the preset on a fall of REF, as it does on wake and on standby entry.
DECK = """* KIELO preset release
.include header.spice
.include cells.spice
.include levels.spice
vdd vdd 0 pwl(0 0 200p {{vdd}})
vref refsrc 0 pulse(0 {{vdd}} 1.5n 20p 20p {half:.6g} {period:.6g})
rref refsrc ref 100
vbias bias_en 0 {{vdd}}
vlow low 0 0
vhigh high 0 {{vdd}}
vawake awake 0 {awake}
{codes}
xref ref low tap0p tap0n refo refob vbn vbp vdd 0 kielo_refbuf
xline tap0p tap0n tap1p tap1n tap2p tap2n tap3p tap3n tap4p tap4n tap5p tap5n
+ tap6p tap6n tap7p tap7n tap8p tap8n vbn vbp band1 band2 band3 band4 vdd 0 kielo_line
xbias vc d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo vdd 0 kielo_bias
xcp low high low high icp bias_en shut vmid vc vdd 0 kielo_cp
xwin vc vhi vlo above below bias_en vdd 0 kielo_wcomp
xgate awake refob vdd open shut vdd 0 kielo_rtflop
.ic v(vc)={{vdd/2+{offset:.6g}}}
.options method=trap
.tran 1p {stop:.6g} 0 3p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt v(vc) v(vmid) v(vbn) v(vbp) v(shut)
.endc
.end
"""


def progress(text):
    print(f"[preset] {text}", file=sys.stderr, flush=True)


def codes(band, code):
    lines = [f"vband{k} band{k} 0 {{{'vdd' if band >= k else '0'}}}" for k in range(1, 5)]
    lines += [f"vd{k} d{k} 0 {{{'vdd' if (code >> k) & 1 else '0'}}}" for k in range(8)]
    return "\n".join(lines)


def simulate(folder, corner, band, code, entry):
    """Run one deck; return the waveforms and the time the preset opens or shuts."""
    change = ENTRY_SETTLE if entry else SETTLE
    levels = ("{vdd}", "0") if entry else ("0", "{vdd}")
    awake = f"pwl(0 {levels[0]} {change:.6g} {levels[0]} {change + 20e-12:.6g} {levels[1]})"
    stop = change + (AFTER_ENTRY if entry else AFTER_RELEASE)
    text = DECK.format(half=PERIOD / 2 - 20e-12, period=PERIOD, awake=awake, codes=codes(band, code),
                       offset=ENTRY_OFFSET if entry else 0.0, stop=stop)
    prepare(folder, corner)
    (folder / "preset.sp").write_text(text)
    run(folder / "preset.sp", folder)
    wave = measure.read_wrdata(folder / "preset.txt", ["v(vc)", "v(vmid)", "v(vbn)", "v(vbp)", "v(shut)"])
    vdd = CORNERS[corner]["vdd"]
    edges = measure.crossings(wave["time"], wave["v(shut)"], vdd / 2, "rise" if entry else "fall")
    edges = edges[edges > change]
    if not edges.size:
        raise SimulationError(f"{folder.name}: the preset never {'shut' if entry else 'opened'}")
    return wave, edges[0]


def mean(wave, name, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(wave[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def release(folder, corner, band, code):
    """VC step, VMID kick and bias shift around the opening of the preset."""
    wave, opening = simulate(folder, corner, band, code, entry=False)
    time = wave["time"]

    def at(name, moment):
        return float(np.interp(moment, time, wave[name]))

    before = opening - 0.2e-9
    vmid_end = at("v(vmid)", time[-1])
    window = (time > opening - 0.1e-9) & (time < opening + 2e-9)
    figures = {"vc_step_mv": (at("v(vc)", time[-1]) - at("v(vc)", before)) * 1e3,
               "vmid_peak_mv": (wave["v(vmid)"][window].max() - vmid_end) * 1e3,
               "vmid_area_mv_ns": np.trapezoid(wave["v(vmid)"][window] - vmid_end, time[window]) * 1e12}

    # Bias over the first line edge, which leaves about half a period after the opening
    for name in ("vbn", "vbp"):
        figures[f"{name}_first_edge_mv"] = (mean(wave, f"v({name})", opening + 0.45e-9, opening + 1.45e-9)
                                            - at(f"v({name})", before)) * 1e3
    return figures


def entry(folder, corner, band, code):
    """Time for VC to come within 1 and 0.1 mV of VMID after the preset shuts on VC 100 mV high."""
    wave, shut = simulate(folder, corner, band, code, entry=True)
    time = wave["time"]
    apart = np.abs(wave["v(vc)"] - wave["v(vmid)"][-1])
    figures = {}
    for limit, name in ((1e-3, "entry_1mv_ns"), (0.1e-3, "entry_0p1mv_ns")):
        outside = np.flatnonzero((time > shut) & (apart > limit))
        if outside.size and outside[-1] == time.size - 1:
            raise SimulationError(f"{folder.name}: VC is not within {limit * 1e3:g} mV of VMID at the end")
        figures[name] = ((time[outside[-1]] - shut) if outside.size else 0.0) * 1e9
    return figures


def main():
    parser = argparse.ArgumentParser(description="VC and VMID when the preset opens on wake and shuts on entry")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--code", type=int, default=87)
    parser.add_argument("--dir", default=str(ROOT / "build" / "preset_release"))
    args = parser.parse_args()
    failed = False
    for corner in args.corner or ["tt", "ss", "ff"]:
        progress(f"{corner}, band {args.band}, code {args.code}")
        for step, name in ((release, "release"), (entry, "entry")):
            try:
                figures = step(pathlib.Path(args.dir) / f"{name}_{corner}", corner, args.band, args.code)
            except (SimulationError, measure.MeasureError) as error:
                progress(f"{corner} {name} failed: {error}")
                failed = True
                continue
            for label, value in figures.items():
                print(f"preset_{corner}_{label} = {value:.4g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
