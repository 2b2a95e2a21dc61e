#!/usr/bin/env python3
# Seeded threshold offsets of leaf cells
import argparse
import math
import pathlib
import re
import sys
import zlib

import numpy as np

SIGMA_ONE_FIN = 0.025

# Seeds of the PFD and pump samples
# Each device draws from its own stream, keyed by the seed and its cell and name, so a device
# keeps its offset when other devices of the cell are added, removed or resized.
PUMP_CELLS = ("kielo_pfd", "kielo_cp")
PUMP_SEEDS = [20261222 + 104729 * index for index in range(100)]


class OffsetError(RuntimeError):
    pass


def device_offset(seed, cell, device, nfin):
    """Threshold offset in V of one device: sigma of 25 mV for one fin, over the root of nfin."""
    key = zlib.crc32(f"{cell}.{device}".lower().encode())
    draw = float(np.random.default_rng([seed, key]).standard_normal())
    return SIGMA_ONE_FIN / math.sqrt(nfin) * draw


def offset_cells(text, seed, cells=PUMP_CELLS):
    """The netlist text with delvtrand on every device of the named subcircuits.

    Returns the text and a dict of device count by cell. Every named cell must be found, and
    every one of its devices must carry nfin and no delvtrand of its own.
    """
    wanted = {cell.lower() for cell in cells}
    counts = {}
    current = None
    out = []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower() if words[1].lower() in wanted else None
            if current is not None:
                if current in counts:
                    raise OffsetError(f"{current} is defined twice")
                counts[current] = 0
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head.startswith("+"):
            raise OffsetError(f"{current}: continuation lines are not supported")
        elif current is not None and head.startswith("n"):
            body, _, comment = line.partition("$")
            if re.search(r"(?i)\bdelvtrand\s*=", body):
                raise OffsetError(f"{current}: device {words[0]} already carries delvtrand")
            match = re.search(r"(?i)\bnfin\s*=\s*(\d+)", body)
            if not match:
                raise OffsetError(f"{current}: device {words[0]} has no nfin")
            shift = device_offset(seed, current, words[0], int(match.group(1)))
            line = f"{body.rstrip()} delvtrand={shift:.6e}" + (f" ${comment}" if comment else "")
            counts[current] += 1
        out.append(line)
    missing = sorted(wanted - set(counts))
    if missing:
        raise OffsetError("no subcircuit " + ", ".join(missing))
    return "\n".join(out) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="write a netlist with seeded offsets on the PFD and pump")
    parser.add_argument("netlist")
    parser.add_argument("--sample", type=int, required=True, help="index into the PFD and pump seeds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    if not 0 <= args.sample < len(PUMP_SEEDS):
        parser.error(f"--sample must lie in 0 to {len(PUMP_SEEDS) - 1}")
    text, counts = offset_cells(pathlib.Path(args.netlist).read_text(), PUMP_SEEDS[args.sample])
    pathlib.Path(args.out).write_text(text)
    print(f"sample {args.sample} (seed {PUMP_SEEDS[args.sample]}): "
          + ", ".join(f"{cell} {count} devices" for cell, count in counts.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
