#!/usr/bin/env python3
# PFD and pump static phase error under mismatch
import argparse
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import pfd_cp  # noqa: E402
from benches.device_offsets import PUMP_CELLS, PUMP_SEEDS, SIGMA_ONE_FIN, offset_cells  # noqa: E402
from benches.spicerun import CORNERS, SimulationError, measures, prepare  # noqa: E402

CI_SAMPLES = 20
DEFAULT_FREF = 1e9
LIMIT_PS = 10.0

# Phase errors that bracket the zero-charge phase of a sample
# Outside the bracket the zero is found by secant steps, each a run at the estimate, until the
# charge there is within CLOSE_PS of I_cp, which takes one or two steps on the pump's linear curve.
BRACKET_PS = (-4.0, 4.0)
CLOSE_PS = 0.25
SECANT_STEPS = 3
FURTHEST_PS = 60.0


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"[pfd_cp_mismatch] {text}", file=sys.stderr, flush=True)


def held(tag):
    return [f"vsense_{tag} vc hold_{tag} 0", f"rhold_{tag} hold_{tag} vc_{tag} 200"]


def tag_for(error):
    return ("m" if error < 0 else "p") + f"{abs(error):.2f}".replace(".", "_")


def charge_at(found, tag, icp, vdd, cycles=pfd_cp.CYCLES):
    """Charge per cycle into VC of one held copy, with the failures that void it."""
    names = [f"q_{tag}_{cycles - 1}", f"q_{tag}_{cycles}", f"vbp_{tag}", f"vbp0_{tag}",
             f"upmax_{tag}", f"dnmax_{tag}", f"upbmin_{tag}", f"dnbmin_{tag}"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))

    # current into the pump's VC pin is a DN charge
    previous, last = -found[names[0]], -found[names[1]]
    failures = []
    if abs(last - previous) > pfd_cp.SETTLED_PS * 1e-12 * icp:
        failures.append(f"charge moved {(last - previous) / icp * 1e12:+.3f} ps of I_cp from one cycle to the next")
    drift = found[f"vbp_{tag}"] - found[f"vbp0_{tag}"]
    if abs(drift) > pfd_cp.VBP_SETTLED:
        failures.append(f"the amplifier output moved {drift * 1e3:+.2f} mV over the run")
    swing = min(found[f"upmax_{tag}"], found[f"dnmax_{tag}"], vdd - found[f"upbmin_{tag}"],
                vdd - found[f"dnbmin_{tag}"]) / vdd
    if swing < pfd_cp.FULL_SWING:
        failures.append(f"pump switch gates reach only {swing:.3f} of the supply")
    return last, failures


def zero_phase(points, icp):
    """Phase error in s at which the charge per cycle is zero, from the measured (error, charge) points.

    Two points either side of the zero and no further apart than the bracket are joined by a
    line. Otherwise the point nearest the zero must lie within CLOSE_PS of I_cp of it, and the
    line through it and the next nearest point is used. None asks for another run. Raises
    when the charge does not rise with the error.
    """
    ordered = sorted(points.items())
    for (low, q_low), (high, q_high) in zip(ordered, ordered[1:]):
        if q_high <= q_low:
            raise BenchError(f"charge falls from {low * 1e12:+.2f} to {high * 1e12:+.2f} ps")
    width = (max(BRACKET_PS) - min(BRACKET_PS)) * 1e-12 * (1 + 1e-9)
    for (low, q_low), (high, q_high) in zip(ordered, ordered[1:]):
        if q_low <= 0 <= q_high and high - low <= width:
            return low - q_low * (high - low) / (q_high - q_low)
    (e1, q1), (e2, q2) = sorted(ordered, key=lambda point: abs(point[1]))[:2]
    if abs(q1) <= CLOSE_PS * 1e-12 * icp:
        return e1 - q1 * (e2 - e1) / (q2 - q1)
    return None


def next_error(points):
    """Secant estimate of the zero from the two points nearest it, in s, rounded to 0.01 ps."""
    (e1, q1), (e2, q2) = sorted(points.items(), key=lambda point: abs(point[1]))[:2]
    if q1 == q2:
        raise BenchError("two runs gave the same charge")
    estimate = e1 - q1 * (e2 - e1) / (q2 - q1)
    if abs(estimate) > FURTHEST_PS * 1e-12:
        raise BenchError(f"zero-charge phase estimated at {estimate * 1e12:+.1f} ps, beyond {FURTHEST_PS:g} ps")
    return round(estimate * 1e14) / 1e14


def summary(phases):
    """rms, mean, worst magnitude and count over the limit of the samples' static phases in s."""
    if not phases:
        raise BenchError("no sample")
    values = list(phases)
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    worst = max(values, key=abs)
    return dict(rms=rms, mean=sum(values) / len(values), worst=worst,
                over=sum(abs(value) > LIMIT_PS * 1e-12 for value in values))


class Sample:
    """One seeded PFD and pump in its own folder, with offsets on every device of both cells."""

    def __init__(self, setting, index, icp, cpu):
        self.setting, self.index, self.icp, self.cpu = setting, index, icp, cpu
        self.seed = PUMP_SEEDS[index]
        self.folder = prepare(setting["folder"] / f"s{index:02d}", setting["corner"], setting["temp"],
                              setting.get("vdd_option"), setting["params"])
        cells = self.folder / "cells.spice"
        text, self.counts = offset_cells(cells.read_text(), self.seed)
        cells.write_text(text)

    def run(self):
        """Static phase error in s and the sample's UP and DN currents, or raise with the failures."""
        period = 1 / self.setting["fref"]
        log = pfd_cp.simulate(self.folder, "currents.sp", pfd_cp.currents_deck(self.icp, 0.0), self.cpu)
        up, down = pfd_cp.printed(log, "iup"), pfd_cp.printed(log, "idn")
        pump = pfd_cp.pump_state(log)
        pfd_cp.simulate(self.folder, "reset.sp", pfd_cp.reset_deck(), self.cpu)
        pfd = pfd_cp.reset_state(pfd_cp.last_values(self.folder / "reset.txt"))
        mean = (up + down) / 2

        points = {}

        def charge(error):
            tag = tag_for(error * 1e12)
            for cycles in (pfd_cp.CYCLES, pfd_cp.LONG_CYCLES):
                deck = pfd_cp.charge_deck(period, self.icp, 0.0, tag, error * 1e12, held(tag), pfd, pump, cycles)
                found = measures(pfd_cp.simulate(self.folder, f"charge_{tag}.sp", deck, self.cpu))
                value, failures = charge_at(found, tag, mean, self.setting["vdd"], cycles)
                if not failures:
                    points[error] = value
                    return
                progress(f"sample {self.index:2d} at {error * 1e12:+.2f} ps over {cycles} cycles: "
                         + "; ".join(failures))
            raise BenchError(f"{error * 1e12:+.2f} ps: " + "; ".join(failures))

        for error in BRACKET_PS:
            charge(error * 1e-12)
        low, high = (error * 1e-12 for error in BRACKET_PS)
        slope = (points[high] - points[low]) / (high - low) / mean
        if abs(slope - 1) > pfd_cp.SLOPE_TOLERANCE:
            raise BenchError(f"charge slope {slope:.3f} of I_cp between the bracket ends")
        phase = zero_phase(points, mean)
        steps = 0
        while phase is None:
            if steps == SECANT_STEPS:
                raise BenchError(f"no zero-charge phase within {CLOSE_PS} ps after {steps} secant steps")
            charge(next_error(points))
            steps += 1
            phase = zero_phase(points, mean)
        return phase, up, down, slope


def setting_from(args, env):
    if env.get("SIGNOFF_HEADER"):
        missing = [f"SIGNOFF_{name}" for name in ("CORNER", "VDD", "DIR") if not env.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError("sign-off run without " + ", ".join(missing))
        try:
            return dict(corner=env["SIGNOFF_CORNER"], vdd=float(env["SIGNOFF_VDD"]), temp=None,
                        fref=float(env.get("SIGNOFF_FREF") or DEFAULT_FREF), samples=args.samples,
                        folder=pathlib.Path(env["SIGNOFF_DIR"]), params={})
        except ValueError as error:
            raise BenchError(f"bad run setting: {error}") from None
    values, params = pfd_cp.condition(args)
    folder = args.dir or ROOT / "build" / "pfd_cp_mismatch" / args.corner
    return dict(corner=args.corner, vdd=values["vdd"], temp=args.temp, fref=args.fref, samples=args.samples,
                folder=pathlib.Path(folder), params=params, vdd_option=args.vdd)


def bench(setting):
    corner = setting["corner"]
    rundir = prepare(setting["folder"], corner, setting["temp"], setting.get("vdd_option"), setting["params"])
    cpu = [0.0]
    phases, mismatches = [], []
    failures = []
    try:
        progress(f"{corner}, {setting['samples']} samples, {SIGMA_ONE_FIN * 1e3:g} mV over the root of nfin "
                 f"on every device of {' and '.join(PUMP_CELLS)}, VC at VMID, band {pfd_cp.BAND}, "
                 f"code {pfd_cp.CODE}, reference {setting['fref'] / 1e6:.0f} MHz, in {rundir}")

        # Take the reference current from the clean bias
        log = pfd_cp.simulate(rundir, "bias.sp", pfd_cp.bias_deck(pfd_cp.BAND, pfd_cp.CODE, 0.0), cpu)
        early, late = -pfd_cp.printed(log, "icp_early"), -pfd_cp.printed(log, "icp_late")
        if abs(late - early) > pfd_cp.BIAS_SETTLED * abs(late):
            raise BenchError(f"bias not settled: ICP {early * 1e6:.3f} then {late * 1e6:.3f} uA")
        progress(f"ICP {late * 1e6:.2f} uA")

        # Run every sample
        for index in range(setting["samples"]):
            sample = Sample(setting, index, late, cpu)
            try:
                phase, up, down, slope = sample.run()
            except (BenchError, SimulationError) as error:
                failures.append(f"sample {index} (seed {sample.seed}): {error}")
                progress(f"sample {index:2d} (seed {sample.seed}): FAIL {error}")
                continue
            phases.append(phase)
            mismatches.append(200 * (up - down) / (up + down))
            progress(f"sample {index:2d} (seed {sample.seed}): static phase {phase * 1e12:+7.2f} ps, "
                     f"UP - DN {mismatches[-1]:+6.2f} %, slope {slope:.3f} of I_cp")
            figure(f"static_phase_s{index:02d}_ps", phase * 1e12)
    finally:
        figure("cpu_s", cpu[0])

    if failures:
        return failures
    spread = summary(phases)
    figure("samples", len(phases))
    figure("static_phase_rms_ps", spread["rms"] * 1e12)
    figure("static_phase_mean_ps", spread["mean"] * 1e12)
    figure("static_phase_worst_ps", spread["worst"] * 1e12)
    figure("samples_over_limit", spread["over"])
    figure("pump_mismatch_rms_pct", math.sqrt(sum(value * value for value in mismatches) / len(mismatches)))
    return []


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="static phase error of seeded PFD and pump samples")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=CI_SAMPLES)
    parser.add_argument("--fref", type=float, default=DEFAULT_FREF)
    parser.add_argument("--dir", help="run folder (default build/pfd_cp_mismatch/CORNER)")
    pfd_cp.add_condition_options(parser)
    args = parser.parse_args()
    if not 1 <= args.samples <= len(PUMP_SEEDS):
        parser.error(f"--samples must lie in 1 to {len(PUMP_SEEDS)}")
    try:
        failures = bench(setting_from(args, os.environ))
    except (BenchError, SimulationError, KeyError) as error:
        progress(f"failed: {error}")
        return 1
    for text in failures:
        progress(f"FAIL {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
