#!/usr/bin/env python3
# Loop settling check between the chunks of a loop run

import argparse
import json
import pathlib
import sys
import traceback

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import kielo_bench  # noqa: E402
from model import measure  # noqa: E402

# Passes in a row before the run stops
# The predicted decay left falls by a few tenths of a picosecond a cycle near the margin, so one
# pass on its own could be a dip of the fit.
PASSES = 2


def verdict(remaining, history, margin):
    """Stop once the decay left after the last comparison is under margin on PASSES checks in a row."""
    history = list(history) + [remaining is not None and remaining <= margin]
    return len(history) >= PASSES and all(history[-PASSES:]), history


def write_raw(path, done):
    """An ASCII rawfile with the one vector done, which the deck loads."""
    path.write_text("Title: loop settling check\nDate: none\nPlotname: verdict\nFlags: real\n"
                    "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tdone\tnotype\n"
                    f"Values:\n0\t{1 if done else 0}\n")


def main():
    parser = argparse.ArgumentParser(description="check whether a loop run has settled")
    parser.add_argument("waves")
    parser.add_argument("verdict")
    parser.add_argument("history", help="passes of the earlier checks, which the deck clears before the first")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--wake-error", type=float, required=True)
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--first-offset", type=float, required=True)
    parser.add_argument("--margin", type=float, required=True)
    args = parser.parse_args()
    verdict_path = pathlib.Path(args.verdict)
    state = pathlib.Path(args.history)
    history = json.loads(state.read_text()) if state.exists() else []
    kielo_bench.progress = lambda text: None

    # Analyse the waves so far as the bench will at the end
    # A run that cannot give its figures yet goes on. Anything else stops it, and the traceback
    # in the ngspice log fails the run.
    try:
        figures = kielo_bench.analyse(pathlib.Path(args.waves), args.vdd, args.period, args.wake_error,
                                      args.gain, args.first_offset)
        remaining = figures["remaining_decay_ps"] * 1e-12
        cycles = figures["cycles_run"]
    except measure.MeasureError:
        remaining, cycles = None, None
    except Exception:
        traceback.print_exc()
        write_raw(verdict_path, True)
        return 1
    done, history = verdict(remaining, history, args.margin)
    state.write_text(json.dumps(history))
    write_raw(verdict_path, done)
    if remaining is None:
        print("settling check: not settled yet")
    else:
        print(f"settling check after {cycles} cycles: {remaining * 1e12:.2f} ps of decay left"
              + (", stopping" if done else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
