#!/usr/bin/env python3
# Delay cell and line mismatch
import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.line_sweep as ls  # noqa: E402
from benches.mismatch import SEEDS, draws, flatten, offset_subcircuit, subcircuits  # noqa: E402
from benches.spicerun import SimulationError, prepare, run  # noqa: E402
from model import measure  # noqa: E402

SIGMA_ONE_FIN = 0.025
TARGET = 0.011
UNIT_DIVISOR = 30
CHAIN_CELLS = 6
PERIOD = 1 / 600e6
LOCK_TOLERANCE = 0.5e-12
CONFIDENCE_DOF = 30

# Stiff bench bias, so each sample shows its own mismatch and not the settling of the stand-in
STIFF = "cstiffn vbn 0 20p\ncstiffp vbp vddr 20p"


def progress(text):
    print(f"[mismatch] {text}", flush=True)


def scaled_cell(divisor, name):
    """kielo_dcell with every fin count and capacitor divided by divisor, under a new name."""
    text = (ROOT / "spice" / "kielo_dcell.sp").read_text()

    def fins(match):
        return f"nfin={max(1, round(int(match.group(1)) / divisor))}"

    def capacitor(match):
        return f"{{{float(match.group(1)) / divisor:.4g}f*cspread}}"

    text = re.sub(r"nfin=(\d+)", fins, text)
    text = re.sub(r"\{([0-9.]+)f\*cspread\}", capacitor, text)
    return text.replace("kielo_dcell", name)


def offset_cell(text, name, offsets):
    """A cell netlist under its own name with one threshold offset per device."""
    library = subcircuits(text)
    cell_name = next(iter(library))
    ports = library[cell_name][0]
    return offset_subcircuit(name, ports, flatten(cell_name, library, ports), offsets)


# Chain of unit cells

def chain_deck(cells, current, band):
    lines = ["* Delay cell chain", ".include header.spice", *cells,
             "vdd vdd 0 {vdd}", "vddr vddr 0 {vdd}",
             f"ibn vddr vbn {{{current:.6e}*(vdd/0.7)/rspread}}",
             "ndn1 vbn vbn xdn 0 nmos_lvt l=20n nfin=16", "ndn2 xdn vbn 0 0 nmos_lvt l=20n nfin=16",
             f"ibp vbp 0 {{{current:.6e}*(vdd/0.7)/rspread}}",
             "ndp1 vbp vbp xdp vddr pmos_lvt l=20n nfin=16", "ndp2 xdp vbp vddr vddr pmos_lvt l=20n nfin=16",
             STIFF]
    for k in range(1, 5):
        lines.append(f"vband{k} band{k} 0 {'{vdd}' if band >= k else '0'}")
        lines.append(f"vbandb{k} band{k}b 0 {'0' if band >= k else '{vdd}'}")

    # Drive the first cell with edges shaped like a cell's
    lines += ["vip sp 0 pwl(0 0 0.3n 0 0.45n {vdd})", "vin sn 0 pwl(0 {vdd} 0.3n {vdd} 0.45n 0)",
              "rip sp t0p 200", "rin sn t0n 200"]
    for index in range(len(cells)):
        lines.append(f"x{index + 1} t{index}p t{index}n t{index + 1}p t{index + 1}n vbn vbp band1 band2 band3 band4 "
                     f"band1b band2b band3b band4b vdd 0 unit{index + 1}")
        lines.append(f"cw{index + 1}p t{index + 1}p 0 {{cwire*cspread}}")
        lines.append(f"cw{index + 1}n t{index + 1}n 0 {{cwire*cspread}}")
    vectors = " ".join(f"v(t{k}{side})" for k in range(len(cells) + 1) for side in "pn")
    lines += [".options method=trap", ".tran 1p 3n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata waves.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_delays(folder, condition, text, count):
    corner, temp, vdd, rspread, cspread = ls.CONDITIONS[condition]
    rundir = prepare(pathlib.Path(folder), corner, temp, vdd, {"rspread": rspread, "cspread": cspread})
    (rundir / "chain.sp").write_text(text)
    run(rundir / "chain.sp", rundir)
    names = [f"v(t{k}{side})" for k in range(count + 1) for side in "pn"]
    wave = measure.read_wrdata(rundir / "waves.txt", names)
    times, start = [], 0.0
    for k in range(count + 1):
        side, edge = ("n", "fall") if k % 2 == 0 else ("p", "rise")
        found = measure.crossings(wave["time"], wave[f"v(t{k}{side})"], vdd / 2, edge)
        found = found[found > start]
        if not found.size:
            raise measure.MeasureError(f"{folder}: no {edge} at t{k}{side}")
        times.append(found[0])
        start = found[0]
    return np.diff(times)


def chain(args):
    """sigma_e of the unit cell, or of the product cell with --product, at ss hot and cold."""
    divisor = 1 if args.product else UNIT_DIVISOR
    clean = scaled_cell(divisor, "unitclean")
    worst, figures = 0.0, {}
    for condition in args.conditions.split(","):
        folder = pathlib.Path(args.dir) / condition
        measured = slice(1, CHAIN_CELLS - 1)

        # Trim the bias so the clean cell delay is T/8 at 600 MHz
        current = args.current
        for _ in range(6):
            cells = [clean.replace("unitclean", f"unit{k + 1}") for k in range(CHAIN_CELLS)]
            delays = chain_delays(folder / "clean", condition, chain_deck(cells, current, args.band), CHAIN_CELLS)
            delay = float(np.mean(delays[measured]))
            progress(f"{condition}: I_D {current * 1e6:.2f} uA, cell {delay * 1e12:.1f} ps")
            if abs(delay / (PERIOD / 8) - 1) < 0.01:
                break
            current *= (delay / (PERIOD / 8)) ** 1.2
        nominal = delays[measured]

        # Run the seeded samples, two at a time
        def sample(index):
            rng = draws(SEEDS[index])
            cells = [offset_cell(clean, f"unit{k + 1}", rng)[0] for k in range(CHAIN_CELLS)]
            found = chain_delays(folder / f"sample_{index + 1:02d}", condition, chain_deck(cells, current, args.band),
                                 CHAIN_CELLS)
            return found[measured] / nominal - 1

        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            errors = np.array(list(pool.map(sample, range(args.samples))))
        sigma = float(np.std(errors, ddof=1))
        neighbours = float(np.mean([np.corrcoef(errors[:, k], errors[:, k + 1])[0, 1] for k in range(errors.shape[1] - 1)]))
        worst = max(worst, sigma)
        figures[condition] = dict(current=current, delay=float(np.mean(nominal)), sigma_e=sigma, neighbours=neighbours)
        print(f"{condition}: I_D {current * 1e6:.2f} uA, cell {np.mean(nominal) * 1e12:.1f} ps, "
              f"sigma_e = {100 * sigma:.3f} % ({errors.size} cell delays), neighbour correlation {neighbours:+.2f}", flush=True)
    factor = (worst / TARGET) ** 2
    print(f"sigma_e_worst_pct = {100 * worst:.4g}")
    print(f"ils_factor = {factor:.4g}")
    if not args.product:
        print(f"product_over_unit = {factor:.4g} (unit is the product cell divided by {UNIT_DIVISOR})")
    return 0


# Planted header offset against the pair's strength

def coupling(args):
    """P/N skew at tap 8 with a header offset planted in cell 1, for pairs of several strengths."""
    base = (ROOT / "spice" / "kielo_dcell.sp").read_text()
    line = (ROOT / "spice" / "kielo_line.sp").read_text()
    inverter = int(re.search(r"^NPP .* nfin=(\d+)", base, re.M).group(1))
    print("ratio  pair_fins  skew8_clean_ps  skew8_planted_ps  shift_by_tap_ps  line_ps  span  power_mw")
    for ratio in (float(value) for value in args.ratios.split(",")):
        fins = max(1, round(ratio * inverter))
        cell = re.sub(r"^(NL\w+ .* nfin=)\d+", lambda match: f"{match.group(1)}{fins}", base, flags=re.M)
        planted = re.sub(r"^(NH[12] .*nfin=\d+)", lambda match: f"{match.group(1)} delvtrand={args.offset}", cell, flags=re.M)
        planted = planted.replace("kielo_dcell", "kielo_dcell_planted")
        variant = pathlib.Path(args.dir) / f"variant_{ratio:g}"
        variant.mkdir(parents=True, exist_ok=True)
        results = {}
        for tag, cells, first in (("clean", cell, "kielo_dcell"), ("planted", cell + planted, "kielo_dcell_planted")):
            (variant / "kielo_dcell.sp").write_text(cells)
            (variant / "kielo_line.sp").write_text(re.sub(r"^(X1 .*) kielo_dcell$", rf"\1 {first}", line, flags=re.M))
            jobs = [(f"{args.dir}/r{ratio:g}_{tag}_c{code}", args.condition, args.band, code, PERIOD, 0.0, str(variant))
                    for code in ((0, ls.CODE_TOP) if tag == "clean" else (0,))]
            for job in jobs:
                results[(tag, job[3])] = ls.point(*job, ls.EDGES, ls.STIFF)
        clean, plant, fast = results[("clean", 0)], results[("planted", 0)], results[("clean", ls.CODE_TOP)]
        shift = [p - c for p, c in zip(skew_by_tap(plant), skew_by_tap(clean))]
        print(f"{ratio:5.2f}  {fins:9d}  {clean['pn_skew8'] * 1e12:14.2f}  {plant['pn_skew8'] * 1e12:16.2f}  "
              + " ".join(f"{value * 1e12:+.1f}" for value in shift)
              + f"  {clean['delay'] * 1e12:7.1f}  {clean['delay'] / fast['delay']:.3f}  {clean['line_power'] * 1e3:.3f}", flush=True)
    return 0


def skew_by_tap(result):
    return result.get("pn_skews", [0.0] * 9)


# Whole line with the tap 0 stage

def line_library():
    text = "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in ("kielo_refbuf", "kielo_dcell", "kielo_line"))
    wrapper = (".subckt flatline ref line_en vbn vbp band1 band2 band3 band4 " + " ".join(ls.TAPS) + " vdd vddr vss\n"
               "xref ref line_en tap0p tap0n refo refob vbn vbp vddr vss kielo_refbuf\n"
               "cro refo vss {4f*cspread}\ncrob refob vss {2f*cspread}\n"
               "xline " + " ".join(ls.TAPS) + " vbn vbp band1 band2 band3 band4 vdd vss kielo_line\n.ends flatline\n")
    library = subcircuits(text)
    library.update(subcircuits(wrapper))
    ports = library["flatline"][0]
    return library, ports


def line_deck(flat, current, band, vc_free=True):
    text, _ = ls.deck(band, 0, PERIOD, edges=3, extra=STIFF)
    text = re.sub(r"\{[0-9.e+-]+\*\(vdd/0.7\)/rspread\}", f"{{{current:.6e}*(vdd/0.7)/rspread}}", text)
    text = text.replace(".include levels.spice\n", f".include levels.spice\n.include {flat}\n")
    text = re.sub(r"^xref .*\n", "", text, flags=re.M)
    text = re.sub(r"^cro .*\n^crob .*\n", "", text, flags=re.M)
    text = re.sub(r"^xline .*$", "xflat ref line_en vbn vbp band1 band2 band3 band4 " + " ".join(ls.TAPS)
                  + " vddl vddr 0 flatline", text, flags=re.M)
    return text


def line_run(folder, condition, flat_text, current, band):
    corner, temp, vdd, rspread, cspread = ls.CONDITIONS[condition]
    rundir = prepare(pathlib.Path(folder), corner, temp, vdd, {"rspread": rspread, "cspread": cspread})
    (rundir / "flat.spice").write_text(flat_text)
    (rundir / "line.sp").write_text(line_deck("flat.spice", current, band))
    run(rundir / "line.sp", rundir)
    wave = measure.read_wrdata(rundir / "waves.txt", [f"v({tap})" for tap in ls.TAPS])
    launch = ls.launches(wave, vdd)
    launch = launch[launch > ls.REF_START]
    start = launch[1] - 50e-12
    path_n = ls.path_edges(wave, vdd, start, "n")
    path_p = ls.path_edges(wave, vdd, start, "p")
    return path_n - path_n[0], float((path_p[8] - path_n[8]) - (path_p[0] - path_n[0]))


def lock_current(folder, condition, flat, band, guess):
    """I_D that puts the clean line's second edge on the period, as VC would."""
    current, history = guess, []
    for attempt in range(8):
        taps, _ = line_run(f"{folder}/lock_{attempt}", condition, flat, current, band)
        history.append((current, taps[8]))
        progress(f"{condition}: band {band} I_D {current * 1e6:.3f} uA, line {taps[8] * 1e12:.2f} ps")
        if abs(taps[8] - PERIOD) < LOCK_TOLERANCE:
            return current, taps
        if len(history) > 1:
            (i0, d0), (i1, d1) = history[-2], history[-1]
            slope = (math.log(d1) - math.log(d0)) / (math.log(i1) - math.log(i0))
        else:
            slope = -0.8
        current *= math.exp(math.log(PERIOD / taps[8]) / slope)
    raise SimulationError(f"{condition}: the clean line does not lock")


def line_samples(args):
    library, ports = line_library()
    clean_flat, devices = offset_subcircuit("flatline", ports, flatten("flatline", library, ports))
    progress(f"{devices} devices in the reference buffer and the line")
    status = 0
    summary = {}
    for condition in args.conditions.split(","):
        folder = pathlib.Path(args.dir) / condition
        band = args.band
        current, clean = lock_current(folder, condition, clean_flat, band, args.current)
        _, clean_skew = line_run(folder / "clean", condition, clean_flat, current, band)
        code = current / ls.UNIT_CURRENT - ls.CODE_BASE

        def sample(index):
            flat, _ = offset_subcircuit("flatline", ports, flatten("flatline", library, ports), draws(SEEDS[index]))
            try:
                taps, skew = line_run(folder / f"sample_{index + 1:02d}", condition, flat, current, band)
            except (SimulationError, measure.MeasureError) as error:
                return index, None, str(error)
            return index, (taps, skew), None

        errors, skews, cells = [], [], []
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for index, found, failure in pool.map(sample, range(args.samples)):
                if failure:
                    status = 1
                    print(f"{condition} sample {index + 1}: FAILED {failure}", flush=True)
                    continue
                taps, skew = found
                corrected = taps - np.arange(9) / 8 * taps[8]
                reference = clean - np.arange(9) / 8 * clean[8]
                errors.append(corrected - reference)
                skews.append(skew - clean_skew)
                cells.append(np.diff(taps) / np.diff(clean) - 1)
                print(f"{condition} sample {index + 1:2d}: line {taps[8] * 1e12:7.1f} ps, tap 4 {errors[-1][4] * 1e12:+6.2f} ps, "
                      f"P/N skew at tap 8 {skews[-1] * 1e12:+6.2f} ps", flush=True)
        errors, skews, cells = np.array(errors), np.array(skews), np.array(cells)
        rms = np.sqrt(np.mean(errors ** 2, axis=0))
        count = len(errors)
        bound = rms[4] * math.sqrt(count / _chi2_low(count))
        sigma = float(np.sqrt(np.mean(cells ** 2)))
        neighbours = float(np.mean([np.corrcoef(cells[:, k], cells[:, k + 1])[0, 1] for k in range(7)]))
        law = PERIOD * sigma / math.sqrt(32)
        summary[condition] = dict(band=band, code=code, tap4=rms[4], bound=bound, sigma_e=sigma, law=law,
                                  skew8=float(np.sqrt(np.mean(skews ** 2))), worst8=float(np.max(np.abs(skews))))
        print(f"{condition}: band {band}, I_D {current * 1e6:.3f} uA (code {code:.1f}), clean line {clean[8] * 1e12:.1f} ps")
        print(f"{condition}: skew of taps 1 to 7 (ps) " + " ".join(f"{value * 1e12:.2f}" for value in rms[1:8]))
        print(f"{condition}: neighbour correlation {neighbours:+.2f}")
        print(f"skew_mid_tap_ps_{condition} = {rms[4] * 1e12:.4g}")
        print(f"skew_mid_tap_bound_ps_{condition} = {bound * 1e12:.4g}")
        print(f"sigma_e_pct_{condition} = {100 * sigma:.4g}")
        print(f"law_tap4_ps_{condition} = {law * 1e12:.4g}")
        print(f"pn_skew8_rms_ps_{condition} = {summary[condition]['skew8'] * 1e12:.4g}")
        print(f"pn_skew8_worst_ps_{condition} = {summary[condition]['worst8'] * 1e12:.4g}", flush=True)
    pathlib.Path(args.dir).mkdir(parents=True, exist_ok=True)
    (pathlib.Path(args.dir) / "line_mismatch.json").write_text(json.dumps(summary, indent=1, default=float))
    return status


def _chi2_low(dof):
    """Lower 10% point of chi-square with dof degrees of freedom (Wilson and Hilferty)."""
    z = 1.2815515655446004
    return dof * (1 - 2 / (9 * dof) - z * math.sqrt(2 / (9 * dof))) ** 3


def main():
    parser = argparse.ArgumentParser(description="seeded mismatch of the delay cell and the line")
    parser.add_argument("mode", choices=("chain", "coupling", "line"))
    parser.add_argument("--conditions", default="ss,ss_cold_lo")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--band", type=int, default=3)
    parser.add_argument("--current", type=float, default=48e-6, help="starting I_D of the stand-in bias at tt")
    parser.add_argument("--product", action="store_true", help="chain of product cells instead of unit cells")
    parser.add_argument("--ratios", default="0.1,0.25,0.5,0.75,1.0", help="pair over inverter fins, coupling mode")
    parser.add_argument("--offset", type=float, default=0.01, help="threshold offset planted on the cell 1 header (V)")
    parser.add_argument("--condition", default="ss_cold_lo", help="condition of the coupling mode")
    parser.add_argument("--dir", default=str(ROOT / "build" / "dcell_mismatch"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    return {"chain": chain, "coupling": coupling, "line": line_samples}[args.mode](args)


if __name__ == "__main__":
    sys.exit(main())
