# Pump: settled phase depends on the wake sign through the calibration

## What failed
On the calibrated pump the two wake signs of the loop bench settle up to 2.19 ps apart (ss, 1 GHz: -2.63 ps after a +50 ps wake, -0.44 ps after -50 ps), against the 1 ps aimed at and 0.02 ps on the replica-biased pump at the same condition. The static phase row still holds with margin (at most 3.47 ps against 10 ps, see below).

| Condition | +50 ps wake (ps) | -50 ps wake (ps) | Apart (ps) |
|---|---|---|---|
| tt, 600 MHz | +0.38 | -0.86 | 1.24 |
| tt, 1 GHz | -1.33 | +0.30 | 1.63 |
| ss, 600 MHz | -1.20 | -1.28 | 0.07 |
| ss, 1 GHz | -2.63 | -0.44 | 2.19 |
| ff, 600 MHz | +0.88 | -0.86 | 1.74 |
| ff, 1 GHz | +0.07 | +0.68 | 0.61 |

## Cause
Not fully traced. While UP alone is on during the wake pulses, the DN sink draws the dummy node down, and while DN alone is on the UP source lifts it. The calibration answers that charge with a trim of the UP source that decays over many reference cycles, and the loop settles at the phase where the trimmed pump delivers no net charge. The sign of the split fits this: after a +50 ps wake the phase settles more negative. At ss, 1 GHz and +50 ps the phase still moved by about -0.1 ps a cycle over the last six cycles of the run (-2.1 to -2.6 ps), which the loop bench's settling check does not see, because it fits one decay at the loop's own gain. The same deck run for 90 cycles after wake settles at -3.47 ps (-3.5 ps over its last ten cycles, 0.04 ps of decay left), so the bench reads that run 0.84 ps short of its settled phase, and the trim does not return to where a -50 ps wake leaves it.

## Fix
None yet. The row `static_phase` holds at every run. The open item `wake_sign_spread` lists it.

## Runs
The twelve loop runs of the clean-clone `signoff run signoff/kielo.toml` of commit b896bca. The 90-cycle run is a copy of that run's loop deck at ss, 1 GHz and +50 ps with the `.tran` stop raised from 62 to 120 ns and the settling checks kept from ending it, run with `ngspice -b loop.sp` and read by `analyse()` of benches/kielo_bench.py; the control logic steps the DAC once, 56 comparisons after wake, and the phase returns to -3.5 ps within 20 cycles.
