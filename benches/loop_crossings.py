#!/usr/bin/env python3
# Loop at the crossings
import argparse
import itertools
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
PYTHON = sys.executable or "python3"

# Slowest and fastest line, each at both supplies, both references and both wake signs
CROSSINGS = (("ss", -40.0), ("ff", 125.0))
SUPPLIES = (0.665, 0.735)
REFERENCES = (6e8, 1e9)
WAKE_ERRORS = (50.0, -50.0)

# Largest decay left in a settled run (ps), as the loop bench requires
SETTLED_LIMIT_PS = 1.0

# Figures of the table, each of which every run must print
COLUMNS = (("lock_cycles", "Lock (cycles)", 0),
           ("relock_cycles", "Relock (cycles)", 0),
           ("settled_phase_ps", "Settled phase (ps)", 2),
           ("duty_error_pct", "Duty error (%)", 2),
           ("power_mw", "Power (mW)", 2),
           ("cpu_s", "One core (s)", 0))
NEEDED = tuple(name for name, _, _ in COLUMNS) + ("remaining_decay_ps", "band", "dac_code_stored")


@dataclass(frozen=True)
class Run:
    corner: str
    temp: float
    vdd: float
    fref: float
    wake_error: float

    @property
    def name(self):
        return (f"{self.corner}_{self.temp:+.0f}C_{self.vdd * 1e3:.0f}mV_{self.fref / 1e6:.0f}MHz_"
                f"{self.wake_error:+.0f}ps")

    def command(self, folder):
        return [PYTHON, str(ROOT / "benches" / "kielo_bench.py"), "loop", "--corner", self.corner,
                "--temp", f"{self.temp:g}", "--vdd", f"{self.vdd:g}", "--fref", f"{self.fref:g}",
                "--wake-error", f"{self.wake_error:g}", "--dir", str(folder)]


def every_run():
    return [Run(corner, temp, vdd, fref, wake)
            for (corner, temp), vdd, fref, wake in itertools.product(CROSSINGS, SUPPLIES, REFERENCES, WAKE_ERRORS)]


def select(runs, only):
    """The runs whose names contain every comma-separated word of one of the only patterns."""
    if not only:
        return list(runs)
    patterns = [pattern.split(",") for pattern in only]
    return [run for run in runs if any(all(word in run.name for word in words) for words in patterns)]


LOCK = threading.Lock()


def report(text):
    with LOCK:
        print(f"[loop-crossings] {text}", flush=True)


def clean_environment():
    """The caller's environment without signoff's header and start-up file, which would override the condition."""
    return {name: value for name, value in os.environ.items()
            if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}


def execute(run, root):
    """Run one loop bench in its own folder, keeping its figures, its log and its exit status there."""
    try:
        return bench_run(run, root)
    except Exception as error:  # one run that cannot start must not stop the others or the table
        report(f"{run.name}: FAILED: {type(error).__name__}: {error}")
        return dict(name=run.name, folder=str(root / run.name), figures={},
                    problems=[f"could not run: {type(error).__name__}: {error}"])


def bench_run(run, root):
    folder = root / run.name
    folder.mkdir(parents=True, exist_ok=True)

    # Clear the results of an earlier run so that none is read as this one's
    for name in ("figures.txt", "bench.log", "status.json"):
        (folder / name).unlink(missing_ok=True)

    report(f"{run.name}: running")
    start = time.time()
    with open(folder / "figures.txt", "w") as out, open(folder / "bench.log", "w") as err:
        process = subprocess.Popen(run.command(folder), cwd=ROOT, stdout=out, stderr=err, env=clean_environment())
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    (folder / "status.json").write_text(json.dumps(dict(exit=code, wall_s=time.time() - start,
                                                        cpu_s=usage.ru_utime + usage.ru_stime)) + "\n")
    result = judge(run, root)
    report(f"{run.name}: " + ("passed" if not result["problems"] else "FAILED: " + "; ".join(result["problems"])))
    return result


def parse_figures(text):
    """The `name = number` lines of a bench's output; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"unparsed output line {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is not a number ({match.group(2)!r})") from None
    return figures


def failure_reason(log):
    """The bench's own failure line, or the last lines of its log."""
    found = re.findall(r"(?m)^\[kielo\] failed: (.*)$", log)
    if found:
        return found[-1]
    lines = [line for line in log.splitlines() if line.strip()]
    return " | ".join(lines[-3:]) or "no output"


def judge(run, root):
    """Figures and problems of one run folder; a run that crashed, stopped or did not settle has problems."""
    folder = root / run.name
    result = dict(name=run.name, folder=str(folder), figures={}, problems=[])
    status_path = folder / "status.json"
    if not status_path.exists():
        result["problems"].append("did not finish (no status.json)")
        return result
    status = json.loads(status_path.read_text())
    log = (folder / "bench.log").read_text() if (folder / "bench.log").exists() else ""
    if status["exit"] != 0:
        result["problems"].append(f"exited {status['exit']}: {failure_reason(log)}")
        return result
    try:
        figures = parse_figures((folder / "figures.txt").read_text())
    except (OSError, ValueError) as error:
        result["problems"].append(f"figures unreadable: {error}")
        return result
    result["figures"] = figures
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        result["problems"].append("missing " + ", ".join(missing))
    elif not figures["remaining_decay_ps"] <= SETTLED_LIMIT_PS:
        result["problems"].append(f"not settled: {figures['remaining_decay_ps']:.2f} ps of decay left")
    return result


def table(runs, results):
    lines = ["| Run | Band, code | " + " | ".join(label for _, label, _ in COLUMNS) + " | Result |",
             "|---|---|" + "---|" * len(COLUMNS) + "---|"]
    for run in runs:
        result = results[run.name]
        figures = result["figures"]
        cells = [f"{figures[name]:.{digits}f}" if name in figures else "" for name, _, digits in COLUMNS]
        place = (f"{figures['band']:.0f}, {figures['dac_code_stored']:.0f}"
                 if "band" in figures and "dac_code_stored" in figures else "")
        verdict = "settled" if not result["problems"] else "FAILED"
        lines.append(f"| {run.name} | {place} | " + " | ".join(cells) + f" | {verdict} |")
    return "\n".join(lines)


def revision():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "rtl"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head or "unknown", dirty


def main():
    parser = argparse.ArgumentParser(description="run the loop bench at ss, -40 C and ff, 125 C at both supplies, "
                                                 "both references and both wake signs, and tabulate the runs")
    parser.add_argument("--jobs", type=int, default=2, help="loop benches at once, one ngspice each")
    parser.add_argument("--out", default=str(ROOT / "build" / "loop_crossings"), help="folder of the run folders")
    parser.add_argument("--only", action="append",
                        help="run only the runs whose names hold every comma-separated word, "
                             "for example ss,-40C,665mV,600MHz,+50ps; may be repeated")
    parser.add_argument("--collect", action="store_true", help="tabulate the run folders without running")
    args = parser.parse_args()
    runs = select(every_run(), args.only)
    if not runs:
        parser.error("no run matches " + " or ".join(args.only))
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = pathlib.Path(args.out).resolve()
    root.mkdir(parents=True, exist_ok=True)
    head, dirty = revision()
    report(f"{len(runs)} runs on commit {head}" + (" with uncommitted changes:\n" + dirty if dirty else "")
           + ("" if args.collect else f", {args.jobs} at a time"))

    # Run the loop benches a few at a time
    if args.collect:
        results = {run.name: judge(run, root) for run in runs}
    else:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = {result["name"]: result for result in pool.map(lambda run: execute(run, root), runs)}

    # Tabulate and keep the results
    text = table(runs, results)
    print("\n" + text + "\n", flush=True)
    command = "python3 benches/loop_crossings.py" + "".join(f" --only {pattern}" for pattern in args.only or [])
    summary = ["<!-- Generated by benches/loop_crossings.py; rerun it rather than editing. -->", "",
               f"Command: {command}", f"Commit: {head}" + (" (uncommitted changes)" if dirty else ""), "", text]
    (root / "summary.md").write_text("\n".join(summary) + "\n")
    (root / "results.json").write_text(json.dumps(dict(command=command, commit=head, dirty=dirty,
                                                       results=[results[run.name] for run in runs]), indent=1) + "\n")
    bad = [results[run.name] for run in runs if results[run.name]["problems"]]
    for result in bad:
        print(f"FAILED {result['name']} ({result['folder']}): " + "; ".join(result["problems"]), flush=True)
    total = sum(result["figures"].get("cpu_s", 0.0) for result in results.values())
    print(f"loop crossings: {len(runs) - len(bad)} settled, {len(bad)} failed, {total:.0f} s of one core "
          "in the settled runs", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
