#!/usr/bin/env python3
# Loop gain over bands and references
import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import kielo_bench as bench  # noqa: E402
from benches.bias_step import use_bias  # noqa: E402
from benches.spicerun import SimulationError, measures  # noqa: E402
from model import measure  # noqa: E402

REFERENCES = (6e8, 1e9)
STEP = 0.03

# Bias alone, VC offset from its own VMID, the cells' starve devices as loads
GAIN_DECK = """* KIELO bias gain points
.include header.spice
.include cells.spice
vdd vdd 0 {{vdd}}
vbias bias_en 0 {{vdd}}
{sources}
evc vc 0 vmid 0 1
voff vcx vc 0
xbias vcx d0 d1 d2 d3 d4 d5 d6 d7 band1 band2 band3 band4 bias_en vbn vbp icp vmid vhi vlo
+ vdd 0 kielo_bias
vrep rep 0 {{vdd/2}}
nrep rep vbn 0 0 nmos_lvt l=20n nfin=8
vln loadn 0 {{vdd/2}}
nln loadn vbn 0 0 nmos_lvt l=20n nfin=2304
vlp loadp 0 {{vdd/2}}
nlp loadp vbp vdd vdd pmos_lvt l=20n nfin=2368
ncp icpd icpd vdd vdd pmos_slvt l=20n nfin=24
vicp icpd icp 0
.control
set noaskquit
{steps}
.endc
.end
"""


def progress(text):
    print(f"[gain] {text}", file=sys.stderr, flush=True)


def bias_gains(setting, points):
    """g = d ln(I_B)/dVC at each point's code, and ICP at its band, from one bias deck."""
    sources = bench.code_sources(0, 0)
    lines = []
    for index, (band, code) in enumerate(points):
        for k in range(8):
            lines.append(f"alter vd{k} {setting.vdd if (code >> k) & 1 else 0}")
        for k in range(1, 5):
            lines.append(f"alter vband{k} {setting.vdd if band >= k else 0}")
        for name, offset in (("lo", -STEP), ("mid", 0.0), ("hi", STEP)):
            lines += [f"alter voff {offset}", "op", f"let ib_{name}_{index} = -i(vrep)",
                      f"let icp_{name}_{index} = i(vicp)", f"print ib_{name}_{index} icp_{name}_{index}"]
    text = GAIN_DECK.format(sources=sources, steps="\n".join(lines))
    _, log = setting.simulate("bias_gain", text)
    found = measures(log)
    results = []
    for index in range(len(points)):
        low, middle, high = (found[f"ib_{name}_{index}"] for name in ("lo", "mid", "hi"))
        results.append(dict(ib=middle, g=math.log(high / low) / (2 * STEP),
                            icp=found[f"icp_mid_{index}"],
                            gcp=math.log(found[f"icp_hi_{index}"] / found[f"icp_lo_{index}"]) / (2 * STEP)))
    return results


def code_for(table, band, period):
    """Code that puts the band's delay at period, in cell current; a DAC end where it does not reach."""
    slow, fast = table[band, 0], table[band, bench.CODE_TOP]
    if period >= slow:
        return 0, slow, False
    if period <= fast:
        return bench.CODE_TOP, fast, False
    current = bench.CODE_BASE * slow / period
    top = bench.CODE_BASE * slow / fast
    code = round((current - bench.CODE_BASE) / (top - bench.CODE_BASE) * bench.CODE_TOP)
    return max(0, min(bench.CODE_TOP, code)), period, True


def run_parallel(jobs, tasks):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(*task) for key, task in tasks.items()}
        return {key: future.result() for key, future in futures.items()}


def line_gain(setting, point):
    """Line delays at VMID - STEP and VMID + STEP while the line runs at the point's period."""
    period = point["period"]
    segments = [bench.Segment(point["band"], point["code"], -STEP, period),
                bench.Segment(point["band"], point["code"], +STEP, period)]
    name = f"gain_b{point['band']}_c{point['code']}_p{period * 1e12:.0f}"
    (low, high), _ = bench.tuning_run(setting, name, segments)
    return bench.steady(f"{name} VC low", low), bench.steady(f"{name} VC high", high)


def sweep(setting, bands, jobs):
    # Tune every band at both DAC ends
    tasks = {(band, code): (bench.end_delay, setting, band, code) for band in bands for code in (0, bench.CODE_TOP)}
    table = run_parallel(jobs, tasks)
    for band in bands:
        progress(f"band {band}: {table[band, 0] * 1e12:.1f} ps at code 0, "
                 f"{table[band, bench.CODE_TOP] * 1e12:.1f} ps at code {bench.CODE_TOP}")

    # Place a point per band and reference
    points = []
    for band in bands:
        for fref in REFERENCES:
            code, period, inside = code_for(table, band, 1 / fref)
            points.append(dict(band=band, fref=fref, code=code, period=period, inside=inside))
    progress(f"{len(points)} points, line gain at VMID -+ {STEP * 1e3:.0f} mV")

    # Measure the line gain at each point's running period
    tasks = {index: (line_gain, setting, point) for index, point in enumerate(points)}
    delays = run_parallel(jobs, tasks)
    for index, point in enumerate(points):
        point["late"], point["early"] = delays[index]
        point["kline"] = (point["late"] - point["early"]) / (2 * STEP)
    measure_bias(setting, points)
    return table, points


def measure_bias(setting, points):
    """Pump currents, g and C_c at every point, then a."""
    pairs = [(point["band"], point["code"]) for point in points]
    for point, gain in zip(points, bias_gains(setting, pairs)):
        point.update(gain)
        point["up"], point["dn"] = bench.pump_currents(setting, point["band"], point["code"])
        point["cc"] = bench.pump_capacitor() * setting.cspread
        point["a"] = point["kline"] * 0.5 * (point["up"] - point["dn"]) / point["cc"]
        point["s"] = point["kline"] / (point["g"] * point["period"])


def predict(setting, previous):
    """Scale a stored sweep's a by the change of g, pump current and C_c under the present netlists."""
    points = previous["points"]
    old = [dict(point) for point in points]
    measure_bias(setting, points)
    for point, before in zip(points, old):
        point["kline"] = before["kline"] * point["g"] / before["g"]
        point["a"] = point["kline"] * 0.5 * (point["up"] - point["dn"]) / point["cc"]
        point["s"] = before["s"]
    return points


def report(setting, points):
    print(f"corner = {setting.corner}")
    print(f"{'band':>4} {'fref':>5} {'code':>4} {'period':>7} {'Kline':>7} {'g':>6} {'s':>5} "
          f"{'up':>7} {'dn':>7} {'Cc':>6} {'a':>6}")
    print(f"{'':>4} {'MHz':>5} {'':>4} {'ps':>7} {'ps/mV':>7} {'1/V':>6} {'':>5} "
          f"{'uA':>7} {'uA':>7} {'fF':>6} {'':>6}")
    for point in points:
        mark = "" if point["inside"] else "  DAC end"
        print(f"{point['band']:>4} {point['fref'] / 1e6:>5.0f} {point['code']:>4} {point['period'] * 1e12:>7.1f} "
              f"{point['kline'] * 1e9:>7.3f} {point['g']:>6.3f} {point['s']:>5.2f} "
              f"{point['up'] * 1e6:>7.2f} {point['dn'] * 1e6:>7.2f} {point['cc'] * 1e15:>6.1f} "
              f"{point['a']:>6.3f}{mark}")
    gains = [point["a"] for point in points]
    inside = [point["a"] for point in points if point["inside"]] or gains
    bench.figure("a_min", min(gains))
    bench.figure("a_max", max(gains))
    bench.figure("a_min_inside", min(inside))
    bench.figure("a_max_inside", max(inside))
    bench.figure("g_min_per_v", min(point["g"] for point in points))
    bench.figure("g_max_per_v", max(point["g"] for point in points))


def main():
    parser = argparse.ArgumentParser(description="loop gain a = K_line I_cp / C_c at every band and reference")
    parser.add_argument("--corner", default="tt", choices=sorted(bench.CORNERS))
    parser.add_argument("--bands", default="0,1,2,3,4")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--dir")
    parser.add_argument("--predict", help="sweep.json of an earlier run: rerun only the bias and pump points")
    parser.add_argument("--bias", help="netlist whose kielo_bias replaces the present one")
    args = parser.parse_args()
    if args.bias:
        use_bias(args.bias)
    args.bench, args.fref, args.wake_error = "blocks", REFERENCES[0], 0.0
    args.dir = args.dir or str(ROOT / "build" / "gain" / f"sweep_{args.corner}")
    setting = bench.Setting(args)
    progress(f"loop gain sweep at {setting.corner}, {setting.vdd} V, {setting.temp} C, in {setting.folder}")
    try:
        if args.predict:
            previous = json.loads(pathlib.Path(args.predict).read_text())
            if previous["corner"] != setting.corner:
                raise SimulationError(f"{args.predict} is from {previous['corner']}, not {setting.corner}")
            points = predict(setting, previous)
        else:
            bands = [int(band) for band in args.bands.split(",")]
            _, points = sweep(setting, bands, args.jobs)
            (setting.folder / "sweep.json").write_text(json.dumps(dict(corner=setting.corner, points=points),
                                                                  indent=1))
    except (SimulationError, bench.BenchError, measure.MeasureError, KeyError, ValueError) as error:
        progress(f"failed: {error}")
        return 1
    report(setting, points)
    bench.figure("cpu_s", setting.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
