#!/usr/bin/env python3
# Deck runner
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEVELS = ("kielo_line", "kielo_dll")
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rspread=1.0, cspread=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, rspread=1.2, cspread=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rspread=0.8, cspread=0.8),
}


class SimulationError(RuntimeError):
    pass


def add_condition_options(parser):
    """Options that move a run off its corner: temperature, supply and .params such as rspread."""
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V instead of the corner's")
    parser.add_argument("--param", action="append", default=[], help="name=value, for example cspread=1.2")


def condition(args):
    """The corner's values with the options of add_condition_options laid over them, and the .params."""
    params = dict(item.split("=", 1) for item in args.param)
    values = dict(CORNERS[args.corner])
    if args.temp is not None:
        values["temp"] = args.temp
    if args.vdd is not None:
        values["vdd"] = args.vdd
    for name in ("rspread", "cspread"):
        if name in params:
            values[name] = float(params[name])
    return values, params


def leaf_cells():
    return sorted(path for path in (ROOT / "spice").glob("kielo_*.sp") if path.stem not in LEVELS)


def write_header(path, corner, temp=None, vdd=None, params=None):
    setting = CORNERS[corner]
    values = dict(vdd=setting["vdd"] if vdd is None else vdd, rspread=setting["rspread"],
                  cspread=setting["cspread"], cwire=0.15e-15, wirex=1.0)
    values.update(params or {})
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{setting['process']}.pm"
    lines = [f"* {corner}", f".include {model}", f".temp {setting['temp'] if temp is None else temp}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def write_cells(path):
    text = "".join(cell.read_text() + "\n" for cell in leaf_cells())
    path.write_text(text)


def prepare(rundir, corner="tt", temp=None, vdd=None, params=None):
    """Lay out header.spice, cells.spice and levels.spice in rundir, from signoff's files when present."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and not netlist:
        raise SimulationError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not")
    if header:
        extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
        (rundir / "header.spice").write_text(pathlib.Path(header).read_text() + extra)
        (rundir / "cells.spice").write_text(pathlib.Path(netlist).read_text())
    else:
        write_header(rundir / "header.spice", corner, temp, vdd, params)
        write_cells(rundir / "cells.spice")
    levels = "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                     for name in LEVELS if (ROOT / "spice" / f"{name}.sp").exists())
    (rundir / "levels.spice").write_text(levels)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (rundir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    return rundir


# Singular-matrix warnings during gmin stepping are not listed: they are benign when the operating
# point is then found, and a point that is never found ends in one of these.
FATAL = re.compile(r"(?im)^.*(error|fatal|aborted|timestep too small|op failed|"
                   r"measure .* failed|=\s*failed|simulation interrupted|no such vector|iteration limit).*$")


def run(deck, rundir, timeout=None, allow=()):
    """Run ngspice in batch mode on deck inside rundir; return the log, raise on any failure."""
    rundir = pathlib.Path(rundir)
    deck = pathlib.Path(deck)
    target = rundir / deck.name
    if deck.resolve() != target.resolve():
        target.write_text(deck.read_text())
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(rundir))
    try:
        result = subprocess.run(["ngspice", "-b", target.name], cwd=rundir, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (rundir / (target.stem + ".log")).write_text(log)
    bad = [match.group(0) for match in FATAL.finditer(log)
           if not any(word in match.group(0) for word in allow)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name}: ngspice failed (exit {result.returncode}): "
                              + "; ".join(bad[:5]))
    return log


def measures(log):
    """Return the name = value lines that ngspice printed, as floats."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def main():
    parser = argparse.ArgumentParser(description="run an ngspice deck at a corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    add_condition_options(parser)
    parser.add_argument("--dir", help="run folder (default build/run/DECK_CORNER)")
    args = parser.parse_args()
    params = dict(item.split("=", 1) for item in args.param)
    deck = pathlib.Path(args.deck)
    rundir = pathlib.Path(args.dir or ROOT / "build" / "run" / f"{deck.stem}_{args.corner}")
    prepare(rundir, args.corner, args.temp, args.vdd, params)
    print(f"running {deck.name} at {args.corner} in {rundir}", file=sys.stderr)
    try:
        log = run(deck, rundir)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
