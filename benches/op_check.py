#!/usr/bin/env python3
# Tuning deck nodes held by leakage
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import kielo_bench as bench  # noqa: E402
from benches.spicerun import SimulationError, prepare  # noqa: E402

# A channel joins its drain and source where the gate is at most this far below threshold, or
# where it carries this much current a fin. An off slvt device leaks about 60 pA a fin at ff and
# -40 C. A diode in weak inversion (the DAC unit at 0.5 nA a fin) still sets its own node, so a
# diode counts from a lower current.
GATE_MARGIN = 0.15
CURRENT_DENSITY = 1e-9
DIODE_DENSITY = 2e-10
RAILS = ("0", "vdd")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(lines):
    """Subcircuit bodies by name, and the top-level lines."""
    subcircuits, top, current, control = {}, [], None, False
    for line in lines:
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append(words)
        else:
            top.append(words)
    return subcircuits, top


def flatten(subcircuits, body, prefix="", mapping=None):
    """Every element of body as (kind, name, nodes, model, nfin), with ngspice's flat names."""
    mapping = mapping or {}

    def node(name):
        if name == "0" or name in mapping:
            return mapping.get(name, name)
        return prefix + name

    for words in body:
        kind = words[0][0]
        if words[0].startswith("."):
            continue
        if kind == "x":
            name = words[-1]
            ports, inner = subcircuits[name]
            outer = [node(word) for word in words[1:1 + len(ports)]]
            yield from flatten(subcircuits, inner, f"{prefix}{words[0]}.", dict(zip(ports, outer)))
        elif kind == "n":
            fins = next((float(word.split("=")[1]) for word in words if word.startswith("nfin=")), 1.0)
            yield "n", f"n.{prefix}{words[0]}" if prefix else words[0], [node(w) for w in words[1:5]], words[5], fins
        elif kind in "rve":
            count = 4 if kind == "e" else 2
            yield kind, words[0], [node(w) for w in words[1:1 + count]], None, 0
        elif kind == "c":
            yield kind, words[0], [node(w) for w in words[1:3]], None, 0


def read_raw(path):
    """Values of an ASCII raw file of one point, by variable name."""
    text = path.read_text()
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", text.split("Values:")[0])
    values = [float(word) for word in text.split("Values:")[1].split()[1:]]
    if len(names) != len(values):
        raise bench.BenchError(f"{path}: {len(names)} names against {len(values)} values")
    return dict(zip(names, values))


def deck_elements(folder, text):
    lines = []
    for name in ("cells.spice", "levels.spice"):
        lines += logical_lines((folder / name).read_text())
    lines += logical_lines(text)
    subcircuits, top = read_subcircuits(lines)
    return list(flatten(subcircuits, top))


def channel_on(values, device, nodes, model, fins):
    drain, gate, source, _ = (values.get(f"v({node})", 0.0) if node != "0" else 0.0 for node in nodes)
    threshold = abs(values[f"v(@{device}[vth])"])
    current = abs(values[f"i(@{device}[ids])"]) / fins
    if model.startswith("nmos"):
        drive = gate - min(drain, source) - threshold
    else:
        drive = max(drain, source) - gate - threshold
    diode = nodes[1] in (nodes[0], nodes[2])
    return drive > -GATE_MARGIN or current > CURRENT_DENSITY or (diode and current > DIODE_DENSITY), drive


def held_nodes(elements, values):
    """Nodes that reach a rail or a source through resistors and conducting channels."""
    links = {}

    def join(first, second):
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)

    anchored = set(RAILS)
    drives = {}
    for kind, name, nodes, model, fins in elements:
        if kind == "r":
            join(*nodes)
        elif kind == "v":
            anchored.update(nodes)
        elif kind == "e":
            anchored.update(nodes[:2])
        elif kind == "n":
            on, drive = channel_on(values, name, nodes, model, fins)
            drives[name] = drive
            if on:
                join(nodes[0], nodes[2])
    reached, stack = set(anchored), list(anchored)
    while stack:
        for other in links.get(stack.pop(), ()):
            if other not in reached:
                reached.add(other)
                stack.append(other)
    return reached, drives


OP_CONTROL = """.options method=trap
{tran}
{saves}
.control
set filetype=ascii
{optran}
op
write op.raw
.endc
"""


def check(setting, band, code, quiet, length):
    """The nodes of one tuning deck that only leakage holds, at its operating point or after a quiet start."""
    segment = bench.Segment(band, code, period=1.2e-9, settle=3)
    text, _ = bench.tuning_deck([segment], False, False, bench.TUNING_CEILING)
    name = f"op_b{band}_c{code}" + (f"_quiet{quiet * 1e12:.0f}ps" if quiet else "")
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)

    # Write the deck with saves of every channel
    prepare(folder, setting.corner, setting.temp, setting.vdd)
    elements = deck_elements(folder, text)
    devices = [element for element in elements if element[0] == "n"]
    saves = "\n".join(f".save @{device[1]}[vth] @{device[1]}[ids]" for device in devices)
    control = OP_CONTROL.format(tran=f".tran 1p {length:.6g} 0 {quiet:.6g}" if quiet else "",
                                saves=".save all\n" + saves,
                                optran=f"optran 0 0 0 {quiet:.6g} {length:.6g} 0" if quiet else "")
    start = text.index(".options method")
    text = text[:start] + control + ".end\n"
    setting.simulate(name, text)
    values = read_raw(setting.folder / name / "op.raw")

    # Trace every node to a rail
    reached, drives = held_nodes(elements, values)
    nodes = {node for element in elements for node in element[2] if element[0] in "nrc"}
    loose = sorted(nodes - reached)
    for node in loose:
        touching = [f"{device[1]} ({drives[device[1]]:+.2f} V)" for device in devices
                    if node in (device[2][0], device[2][2])]
        voltage = values.get(f"v({node})", float("nan"))
        print(f"  {node} at {voltage:.3f} V, channels: {', '.join(touching) or 'none'}", flush=True)
    return loose


def main():
    parser = argparse.ArgumentParser(description="nodes of the tuning deck held only by leakage")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--bands", default="0,1,2,3,4")
    parser.add_argument("--codes", default="0,255")
    parser.add_argument("--quiet", type=float, default=0.0, help="quiet-start step in s, or 0 for the plain operating point")
    parser.add_argument("--length", type=float, default=12e-9, help="quiet-start length in s")
    parser.add_argument("--dir", help="run folder, build/op_check/<corner> by default")
    args = parser.parse_args()
    folder = args.dir or str(ROOT / "build" / "op_check" / args.corner)
    setting = bench.Setting(argparse.Namespace(bench="blocks", corner=args.corner, fref=6e8, wake_error=0,
                                               temp=args.temp, vdd=args.vdd, dir=folder), env={})

    # Check every band end
    failures = 0
    for band in map(int, args.bands.split(",")):
        for code in map(int, args.codes.split(",")):
            label = f"{setting.corner} {setting.temp:g} C {setting.vdd:g} V band {band} code {code}"
            try:
                loose = check(setting, band, code, args.quiet, args.length)
            except (SimulationError, bench.BenchError) as error:
                failures += 1
                print(f"{label}: FAILED {error}", flush=True)
                continue
            failures += bool(loose)
            print(f"{label}: {len(loose)} nodes held by leakage", flush=True)
    print(f"cpu_s = {setting.cpu:.0f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
