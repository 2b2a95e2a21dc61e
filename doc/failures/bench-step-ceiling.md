# Benches: step ceilings above 5 ps stop the line decks

## What failed
The tuning runs spend almost every time point at the step ceiling, because the starved edges of the line take hundreds of picoseconds and the run is never quiet for long. A larger ceiling was tried to cut their cost. At tt, 600 MHz, band 4, code 71, the tuning deck stopped with "Timestep too small" (trouble with node ref or vdd) at every ceiling of 6 ps and above, and the former open-line deck did the same at 10 ps.

| Step ceiling | Tuning deck | First edge after the gate | Steady delay at VC offsets of 0, 80 and 120 mV | CPU |
|---|---|---|---|---|
| 2 ps | runs | 1637.45 ps | 1640.80, 1578.91, 1550.53 ps | 143 s |
| 5 ps | runs | 1637.46 ps | 1640.81, 1578.91, 1550.54 ps | 66 s |
| 6, 7, 10, 20 ps | stops between 3.9 and 6.9 ns | | | |

The loop deck (tt, 600 MHz, +50 ps, band 4, code 47) was compared over its first 18 comparisons after the wake, against a 1 ps ceiling.

| Step ceiling | Largest phase difference from 1 ps | Points | CPU |
|---|---|---|---|
| 2 ps | 0.05 ps | 44411 | 467 s |
| 3 ps | 0.07 ps | 30492 | 398 s |
| 4 ps | 0.25 ps | 23531 | 305 s |
| 5 ps | 0.48 ps | 19560 | 244 s |

The differences at 4 and 5 ps grow over the first ten comparisons, because the pump charge of each cycle differs a little and VC carries the difference on. Over a whole run of 36 comparisons, where the phase creeps in the detector's dead zone, the settled value was +6.78 ps at 2 ps, +6.89 ps at 3 ps and +6.28 ps at 4 ps.

## Cause
Not found. The node that ngspice names is driven by a source, and the stop comes at a time point away from any breakpoint, so the step probably carried a device of the line or the reference buffer into a state from which Newton does not converge at any smaller step. KLU, rshunt, xmu, itl4 and a 10 ps TSTEP did not help, and gear stopped at the same time as trap.

How long the gate was shut before the first edge did not matter: one, two or six reference periods gave the same first edge and steady delay within 0.01 ps.

A later search found where the stop comes from. At the last accepted point the combiner's output stage is switching, and CKI, which the tuning deck left open, stands over VDD. Without the CKI stage (N49 to N54 of kielo_combiner) the ff deck runs at 5 ps, where it otherwise stops (doc/failures/line-ff-operating-point.md). With CKI driving kielo_obuf as in kielo_dll, the tt deck runs at 7 ps but reads band 1, code 255 0.5 ps short, and a gain run at 7 ps reads up to 7 ps off (band 0, code 0), so 5 ps stays the ceiling at tt and ss. A source of REF without breakpoints (smooth edges) saved 8% of the time points at tt but scattered the delays by 0.5 ps, because the points no longer fall at the same places on each REF edge.

## Fix
Tuning runs use a 5 ps ceiling and one gated reference period. A tuning run that still stops on its time step is run again with 2 ps. The loop deck uses 3 ps. A 4 ps ceiling kept the first 18 comparisons within 0.3 ps of the 1 ps run, but moved the settled value of a whole run by 0.5 ps, so it was not taken.

## Runs
TUNING_DECK of benches/kielo_bench.py with three VC segments, run by hand at each ceiling (build/exp/run_c2, run_c5, run_c10, run_c20, run_g10, run_g20, run_w1, run_w6) and stripped copies in build/exp/v. LOOP_DECK of benches/kielo_bench.py run to 22 reference cycles after wake at each ceiling (build/exp/loop_m1 to loop_m5), and `python3 benches/kielo_bench.py loop --corner tt --fref 6e8 --wake-error 50` with ceilings of 2, 3 and 4 ps (build/exp/full_c2, build/bench/loop_tt_600_p50). All at tt.

The later step search at tt: /work/runs/blockscpu_exp/tt_c10, tt_c20, tt_ob_c5, tt_ob_c7, tt_gain_b0_c0_c7, tt_gain_b3_c0_c7 and tt_bref (smooth REF), with tt_full and tt_c2 as the 5 and 2 ps references.
