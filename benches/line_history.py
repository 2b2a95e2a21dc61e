#!/usr/bin/env python3
# Line delay history
import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import benches.kielo_bench as kb  # noqa: E402
from benches.spicerun import SimulationError, measures, prepare, run  # noqa: E402

SLOW_PERIOD = 3.2e-9
EDGES = 5


def progress(text):
    print(f"[history] {text}", flush=True)


def deck(band, code, period, edges, delay_guess, rescue=False):
    stop = kb.REF_START + (edges - 1) * period + 1.3 * delay_guess
    text = kb.LINE_DECK.format(reference=kb.reference_source(period, kb.REF_START),
                               codes=kb.code_sources(band, code), offset=0.0, stop=stop, step="2p",
                               edge=1, start=kb.REF_START - 0.1e-9,
                               supply="vdd vdd 0 pwl(0 0 200p {vdd})", start_mode="uic")

    # Use the KLU solver and start the bias nodes near their values at ff only, because the
    # operating point does not converge there without them and the nodeset moves the tt result
    if rescue:
        text = text.replace(".options method=trap\n",
                            ".options method=trap klu\n.nodeset v(vbn)=0.3 v(vbp)=0.4\n")
    begin = kb.REF_START - 0.1e-9
    lines = [f".meas tran d{k} trig v(tap0p) val={{vdd/2}} rise={k} td={begin:.6g} "
             f"targ v(tap8p) val={{vdd/2}} rise={k} td={begin:.6g}" for k in range(1, edges + 1)]
    return text.replace(".end\n", "\n".join(lines) + "\n.end\n")


def edge_delays(folder, corner, band, code, period, delay_guess):
    rundir = prepare(folder, corner)
    path = rundir / "history.sp"
    path.write_text(deck(band, code, period, EDGES, delay_guess, rescue=corner == "ff"))
    found = measures(run(path, rundir))
    return [found[f"d{k}"] for k in range(1, EDGES + 1)]


def point(job):
    corner, band, code, folder = job
    base = pathlib.Path(folder) / f"{corner}_b{band}_c{code}"

    # Run slowly first, then at a period equal to the steady line delay
    slow = edge_delays(base / "slow", corner, band, code, SLOW_PERIOD, 2.5e-9)
    progress(f"{corner} band {band} code {code}: done at {SLOW_PERIOD * 1e9:.1f} ns")
    period = slow[-1]
    fast = edge_delays(base / "matched", corner, band, code, period, period)
    progress(f"{corner} band {band} code {code}: done at {period * 1e12:.0f} ps")
    return job, slow, period, fast


def show(job, slow, period, fast):
    corner, band, code, _ = job
    for values, length in ((slow, SLOW_PERIOD), (fast, period)):
        steady = values[-1]
        text = " ".join(f"{value * 1e12:7.1f}" for value in values)
        print(f"{corner} band {band} code {code} period {length * 1e12:6.0f} ps, "
              f"edges 1 to {EDGES} (ps): {text}")
        print(f"  first edge {100 * (values[0] / steady - 1):+.1f}%, second edge "
              f"{100 * (values[1] / steady - 1):+.1f}% against edge {EDGES}")
    print(f"  steady delay at the matched period vs at {SLOW_PERIOD * 1e9:.1f} ns: "
          f"{100 * (fast[-1] / slow[-1] - 1):+.2f}%", flush=True)


def main():
    parser = argparse.ArgumentParser(description="first-edge and period dependence of the line delay")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", default="0:255,0:0,4:255", help="band:code list")
    parser.add_argument("--dir", default=str(ROOT / "build" / "band_series" / "history"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # Queue every band and code
    jobs = []
    for item in args.points.split(","):
        band, code = (int(value) for value in item.split(":"))
        jobs.append((args.corner, band, code, args.dir))
        progress(f"queued {args.corner} band {band} code {code}")

    # Run two points at a time
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in concurrent.futures.as_completed([pool.submit(point, job) for job in jobs]):
            try:
                show(*future.result())
            except (SimulationError, KeyError) as error:
                print(f"  run failed: {error}", flush=True)
                failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
