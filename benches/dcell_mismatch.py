#!/usr/bin/env python3
# Delay cell mismatch Monte Carlo
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches.spicerun import prepare, run, measures  # noqa: E402

SIGMA_ONE_FIN = 0.025
SEED = 20261220
BUDGET = 0.0119

# Unit cell: (name, drain, gate, source, bulk, model, nfin)
UNIT = [
    ("NH", "VPS", "VBP", "VDD", "VDD", "pmos_lvt", 3),
    ("NF", "VNS", "VBN", "VSS", "VSS", "nmos_lvt", 3),
    ("NPP", "OUTP", "INN", "VPS", "VDD", "pmos_rvt", 4),
    ("NNP", "OUTP", "INN", "VNS", "VSS", "nmos_rvt", 4),
    ("NPN", "OUTN", "INP", "VPS", "VDD", "pmos_rvt", 4),
    ("NNN", "OUTN", "INP", "VNS", "VSS", "nmos_rvt", 4),
    ("NLPP", "OUTP", "OUTN", "VPS", "VDD", "pmos_rvt", 1),
    ("NLNP", "OUTP", "OUTN", "VNS", "VSS", "nmos_rvt", 1),
    ("NLPN", "OUTN", "OUTP", "VPS", "VDD", "pmos_rvt", 1),
    ("NLNN", "OUTN", "OUTP", "VNS", "VSS", "nmos_rvt", 1),
]
BAND_CAPS_FF = [0.78, 0.98, 1.24, 1.55]
BAND_SWITCH_FINS = [1, 1, 1, 1]
for band in range(1, 5):
    for side in "PN":
        UNIT.append((f"NS{band}{side}", f"B{band}{side}", f"BAND{band}", "VSS", "VSS", "nmos_lvt",
                     BAND_SWITCH_FINS[band - 1]))
NAMES = [device[0] for device in UNIT]
ONLY = None
FINS = [device[6] for device in UNIT]
ROOT = pathlib.Path(__file__).resolve().parent.parent


def unit_cell(name, offsets):
    lines = [f".subckt {name} INP INN OUTP OUTN VBN VBP BAND1 BAND2 BAND3 BAND4 VDD VSS"]
    for (device, drain, gate, source, bulk, model, nfin), offset in zip(UNIT, offsets):
        lines.append(f"{device} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} "
                     f"delvtrand={offset:.6f}")
    for band in range(1, 5):
        for side in "PN":
            lines.append(f"CB{band}{side} OUT{side} B{band}{side} {{{BAND_CAPS_FF[band - 1]}f*cspread}}")
            lines.append(f"Cw_B{band}{side} B{band}{side} VSS {{cwire*cspread}}")
    for net in ("VPS", "VNS", "OUTP", "OUTN"):
        lines.append(f"Cw_{net} {net} VSS {{cwire*cspread}}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


CELL = unit_cell


def product_cell(name, offsets):
    """Copy spice/kielo_dcell.sp under a new name with one offset per device, in file order."""
    text = (ROOT / "spice" / "kielo_dcell.sp").read_text()
    lines = []
    devices = iter(offsets)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace("kielo_dcell", name)
        elif words and words[0].lower().startswith(".ends"):
            line = ".ends"
        elif words and words[0].upper().startswith("N"):
            body = line.split("$")[0].rstrip()
            line = f"{body} delvtrand={next(devices):.6f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def product_fins():
    text = (ROOT / "spice" / "kielo_dcell.sp").read_text()
    return [int(re.search(r"nfin=(\d+)", line).group(1)) for line in text.splitlines()
            if line.split() and line.split()[0].upper().startswith("N")]


def chain_deck(offsets, bias, bands, cells=5):
    lines = ["* Unit cell chain", ".include header.spice"]
    for index in range(cells):
        lines.append(CELL(f"unit{index}", offsets[index]))
    lines += ["VDD VDD 0 {vdd}", "VSS VSS 0 0",
              f"IBN VDD VBN {{{bias:.4e}/rspread}}", "NDN VBN VBN VSS VSS nmos_lvt l=20n nfin=8",
              f"IBP VBP VSS {{{bias:.4e}/rspread}}", "NDP VBP VBP VDD VDD pmos_lvt l=20n nfin=8"]
    for band in range(1, 5):
        lines.append(f"VB{band} BAND{band} 0 {'{vdd}' if band <= bands else 0}")

    # Drive with starved-like edges behind 200 ohm
    lines += ["VIP SP 0 PWL(0 0 0.3n 0 0.38n {vdd})", "VIN SN 0 PWL(0 {vdd} 0.3n {vdd} 0.38n 0)",
              "RIP SP T0P 200", "RIN SN T0N 200"]
    for index in range(cells):
        lines.append(f"X{index} T{index}P T{index}N T{index + 1}P T{index + 1}N VBN VBP "
                     f"BAND1 BAND2 BAND3 BAND4 VDD VSS unit{index}")
        lines.append(f"Cw{index + 1}P T{index + 1}P 0 {{cwire*cspread}}")
        lines.append(f"Cw{index + 1}N T{index + 1}N 0 {{cwire*cspread}}")
    lines += [".options method=trap", ".tran 1p 2.5n"]
    for index in range(1, cells - 1):
        lines.append(f".meas tran d{index} trig v(T{index}P) val={{vdd/2}} rise=1 "
                     f"targ v(T{index + 1}P) val={{vdd/2}} rise=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def offsets_for(rng, cells, only=None):
    fins = np.array(FINS, dtype=float)
    mask = np.array([only is None or any(name.startswith(prefix) for prefix in only) for name in NAMES])
    return [mask * rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins)) for _ in range(cells)]


def run_temperature(temp, samples, bias, bands, target, workdir):
    rundir = prepare(workdir / f"ss_{temp:+.0f}".replace("+", "p").replace("-", "m"), "ss", temp=temp)
    cells = 5

    # Trim the bias so the nominal cell delay lands near the target
    for _ in range(3):
        nominal = measures(run_deck(rundir, chain_deck([np.zeros(len(FINS))] * cells, bias, bands)))
        delay = np.mean([nominal[f"d{i}"] for i in range(1, cells - 1)])
        print(f"ss {temp:+.0f} C bias {bias * 1e6:.2f} uA: {delay * 1e12:.1f} ps", flush=True)
        if abs(delay / target - 1.0) < 0.02:
            break
        bias *= (delay / target) ** 1.25
    print(f"ss {temp:+.0f} C nominal cell delays (ps):",
          " ".join(f"{nominal[f'd{i}'] * 1e12:.1f}" for i in range(1, cells - 1)), flush=True)
    rng = np.random.default_rng(SEED)
    errors = []
    sums = []
    for sample in range(samples):
        found = measures(run_deck(rundir, chain_deck(offsets_for(rng, cells, ONLY), bias, bands)))
        row = [found[f"d{i}"] / nominal[f"d{i}"] - 1.0 for i in range(1, cells - 1)]
        errors.extend(row)
        sums.append(sum(found[f"d{i}"] - nominal[f"d{i}"] for i in range(1, cells - 1)))
        print(f"ss {temp:+.0f} C sample {sample + 1}/{samples}:",
              " ".join(f"{100 * value:+.2f}%" for value in row), flush=True)
    mean_delay = np.mean([nominal[f"d{i}"] for i in range(1, cells - 1)])
    # Adjacent cells share an edge, so also report the error of the three-cell sum per cell
    chained = np.std(sums, ddof=1) / np.sqrt(cells - 2) / mean_delay
    print(f"sigma_e_chain_ss_{temp:+.0f}C = {100 * chained:.3f}", flush=True)
    return float(np.std(errors, ddof=1)), float(mean_delay), len(errors)


def run_deck(rundir, text):
    deck = rundir / "chain.sp"
    deck.write_text(text)
    return run(deck, rundir)


def main():
    parser = argparse.ArgumentParser(description="seeded threshold mismatch of the unit delay cell")
    parser.add_argument("--samples", type=int, default=25)
    parser.add_argument("--bias", type=float, default=21e-6, help="starting I_B, divided by rspread in the deck")
    parser.add_argument("--target", type=float, default=208e-12, help="nominal cell delay to trim to")
    parser.add_argument("--bands", type=int, default=2)
    parser.add_argument("--temps", default="125,-40")
    parser.add_argument("--dir", default="build/dcell_mismatch")
    parser.add_argument("--product", action="store_true", help="use spice/kielo_dcell.sp instead of the unit cell")
    parser.add_argument("--only", help="comma-separated device name prefixes that get an offset")
    args = parser.parse_args()
    global ONLY, CELL, FINS, NAMES
    ONLY = args.only.split(",") if args.only else None
    if args.product:
        CELL, FINS = product_cell, product_fins()
        NAMES = [line.split()[0] for line in (ROOT / "spice" / "kielo_dcell.sp").read_text().splitlines()
                 if line.split() and line.split()[0].upper().startswith("N")]
    workdir = pathlib.Path(args.dir)
    worst = 0.0
    for temp in (float(value) for value in args.temps.split(",")):
        sigma, delay, count = run_temperature(temp, args.samples, args.bias, args.bands, args.target, workdir)
        worst = max(worst, sigma)
        print(f"sigma_e_ss_{temp:+.0f}C = {100 * sigma:.3f} (% of {delay * 1e12:.1f} ps, {count} cell delays)", flush=True)
    print(f"ils_factor = {(worst / BUDGET) ** 2:.1f}")


if __name__ == "__main__":
    main()
