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

The loop deck was measured again after the pump, the preset and the bias ladder had changed (doc/failures/loop-first-comparison-shift.md). Each run is the loop bench at one condition with LOOP_CEILING changed, and 2 ps is the reference. The wake search uses the tuning runs' own ceilings, so every run of a condition stored the same band and code and read the same K_line, pump currents and first-edge offset. The phase differences are taken over every comparison after the wake.

| tt, 600 MHz, +50 ps (band 4, code 78) | 2 ps | 3 ps | 4 ps |
|---|---|---|---|
| Lock, relock (cycles) | 8, 11 | 8, 11 | 8, 11 |
| Static phase (ps) | 1.05 | 0.87 | 0.36 |
| Remaining decay (ps) | 0.06 | 0.05 | 0.03 |
| Bandwidth ratio | 0.0478 | 0.0489 | 0.0473 |
| Loop gain a from the transistors | 0.2595 | 0.2644 | 0.2573 |
| Step error (%) | 6.32 | 5.68 | 6.09 |
| Duty of cycles 0 to 3 (%) | 50.68, 50.89, 50.79, 51.07 | 50.70, 50.84, 50.77, 51.06 | 50.69, 50.82, 50.81, 51.05 |
| Power (mW), standby (%) | 4.019, 11.77 | 4.019, 11.77 | 4.019, 11.78 |
| Largest phase difference from 2 ps, first 18 and all 29 comparisons (ps) | | 0.64, 0.64 | 0.25, 0.71 |
| Time points of the loop transient | 39842 | 27525 | 21397 |
| cpu_s of the bench, wall time of the loop transient (s) | 1085, 1025 | 1059, 898 | 948, 831 |

| ff, 600 MHz, -50 ps (band 4, code 50) | 2 ps | 3 ps | 4 ps |
|---|---|---|---|
| Lock, relock (cycles) | 7, 10 | 7, 10 | stopped at 9.91 ns |
| Static phase (ps) | 9.86 | 9.10 | |
| Remaining decay (ps) | 0.12 | 0.02 | |
| Bandwidth ratio | 0.0517 | 0.0539 | |
| Loop gain a from the transistors | 0.2773 | 0.2874 | |
| Step error (%) | 8.77 | 7.35 | |
| Duty of cycles 0 to 3 (%) | 50.08, 50.03, 49.97, 49.48 | 50.05, 50.03, 50.02, 49.51 | |
| Power (mW), standby (%) | 4.355, 12.19 | 4.355, 12.19 | |
| Largest phase difference from 2 ps, first 18 and all 27 comparisons (ps) | | 1.41, 1.41 | |
| Time points of the loop transient | 38743 | 26903 | |
| cpu_s of the bench, wall time of the loop transient (s) | 1354, 1157 | 1337, 950 | none, 538 |

| tt, 1 GHz, -50 ps (band 1, code 87) | 2 ps | 3 ps | 4 ps |
|---|---|---|---|
| Lock, relock (cycles) | 6, 9 | 6, 9 | 6, 9 |
| Static phase (ps) | 2.60 | 2.43 | 2.62 |
| Remaining decay (ps) | 0.02 | 0.01 | 0.10 |
| Bandwidth ratio | 0.0822 | 0.0802 | 0.0785 |
| Loop gain a from the transistors | 0.4035 | 0.3958 | 0.3894 |
| Step error (%) | 12.32 | 12.58 | 12.60 |
| Duty of cycles 0 to 3 (%) | 50.76, 50.69, 50.42, 50.47 | 50.74, 50.59, 50.43, 50.46 | 50.82, 50.49, 50.48, 50.29 |
| Power (mW), standby (%) | 4.275, 13.87 | 4.275, 13.87 | 4.275, 13.88 |
| Largest phase difference from 2 ps, first 18 and all 27 comparisons (ps) | | 0.22, 0.22 | 0.55, 0.55 |
| Time points of the loop transient | 23633 | 16611 | 13169 |
| cpu_s of the bench, wall time of the loop transient (s) | 864, 708 | 704, 608 | 608, 470 |

The 3 ps runs are the CI's, made on a loaded machine, and the others ran here beside other work, so the CPU figures compare only roughly. The time points do compare, and 4 ps takes about 22 % fewer than 3 ps at both tt conditions.

At 4 ps the ff run stopped on "Timestep too small" at 9.91 ns, in standby and 70 ps after a REF rise, so it gave no figures. The deck's control block then resumed the transient without the logic up to its second stop, which is where most of its 538 s went, and the bench failed the run on the log. At tt, 600 MHz, 4 ps stays within 0.25 ps of 2 ps over the first 18 comparisons, as on the older design, and then drifts while the loop sits in the dead zone, so its static phase reads 0.69 ps low. At 1 GHz its locked comparisons lie 0.19 ps above the 2 ps run, and the settled value lands near 2 ps only because the last two comparisons drop by 0.18 ps. Those two come after LOCK rises (42.6 ns at 1 GHz and 69.9 ns at 600 MHz), where the comparisons of every tt run move by 0.01 to 0.18 ps. LOCK does not rise in the ff runs.

3 ps is not converged either. It reads the static phase 0.18 ps (tt, 600 MHz), 0.17 ps (tt, 1 GHz) and 0.76 ps (ff) lower than 2 ps, every time on the side away from the limit. At ff the row is 9.10 ps at 3 ps and 9.86 ps at 2 ps, against a limit of 10 ps. The ff loop deck run once at 1 ps gave 9.74 ps (lock 7, relock 10, bandwidth ratio 0.0546, a 0.290, step error 8.55 %, 75004 time points, 2150 s of one core), so 2 ps is within about 0.1 ps of the settled value and 3 ps reads it 0.63 ps low. Against the 1 ps run, 2 ps is off by at most 0.70 ps during the transient and 3 ps by at most 1.49 ps.

## Cause
Not found. The node that ngspice names is driven by a source, and the stop comes at a time point away from any breakpoint, so the step probably carried a device of the line or the reference buffer into a state from which Newton does not converge at any smaller step. KLU, rshunt, xmu, itl4 and a 10 ps TSTEP did not help, and gear stopped at the same time as trap.

How long the gate was shut before the first edge did not matter: one, two or six reference periods gave the same first edge and steady delay within 0.01 ps.

A later search found where the stop comes from. At the last accepted point the combiner's output stage is switching, and CKI, which the tuning deck left open, stands over VDD. Without the CKI stage (N49 to N54 of kielo_combiner) the ff deck runs at 5 ps, where it otherwise stops (doc/failures/line-ff-operating-point.md). With CKI driving kielo_obuf as in kielo_dll, the tt deck runs at 7 ps but reads band 1, code 255 0.5 ps short, and a gain run at 7 ps reads up to 7 ps off (band 0, code 0), so 5 ps stays the ceiling at tt and ss. A source of REF without breakpoints (smooth edges) saved 8% of the time points at tt but scattered the delays by 0.5 ps, because the points no longer fall at the same places on each REF edge.

In the loop deck the step changes the charge that the pump puts on VC at each comparison. At ff the first correction after the wake moved VC by 8.15 mV at 2 ps and by 9.02 mV at 3 ps, with DN pulses of 83.4 and 83.6 ps. In lock the DN pulse was 48.0 ps wide at 2 ps and 47.5 ps at 3 ps, against UP pulses of 39.6 and 39.7 ps, and VC ended 0.63 mV apart, which is 0.73 ps at a K_line of 1.163 ps/mV. The pump's switches move VC by about 2 mV around each tap 0 edge (doc/failures/loop-first-comparison-shift.md), and a kick that short is probably what the step resolves differently. This was not checked further.

## Fix
Tuning runs use a 5 ps ceiling and one gated reference period. A tuning run that still stops on its time step is run again with 2 ps. The loop deck uses 3 ps. On the older design a 4 ps ceiling kept the first 18 comparisons within 0.3 ps of the 1 ps run, but moved the settled value of a whole run by 0.5 ps. On the current design it moved the static phase at tt, 600 MHz by 0.69 ps from the 2 ps run and stopped the ff run, so it is still not taken.

Note that 3 ps reads the static phase low by up to 0.76 ps against 2 ps. When a loop run at 3 ps gives a static phase within about 1 ps of its limit, run that condition again at 2 ps before you trust the margin.

## Runs
TUNING_DECK of benches/kielo_bench.py with three VC segments, run by hand at each ceiling (build/exp/run_c2, run_c5, run_c10, run_c20, run_g10, run_g20, run_w1, run_w6) and stripped copies in build/exp/v. LOOP_DECK of benches/kielo_bench.py run to 22 reference cycles after wake at each ceiling (build/exp/loop_m1 to loop_m5), and `python3 benches/kielo_bench.py loop --corner tt --fref 6e8 --wake-error 50` with ceilings of 2, 3 and 4 ps (build/exp/full_c2, build/bench/loop_tt_600_p50). All at tt.

The later step search at tt: /work/runs/blockscpu_exp/tt_c10, tt_c20, tt_ob_c5, tt_ob_c7, tt_gain_b0_c0_c7, tt_gain_b3_c0_c7 and tt_bref (smooth REF), with tt_full and tt_c2 as the 5 and 2 ps references.

The loop deck on the current design: `signoff sim signoff/kielo.toml loop --corner tt --at fref=6e8 --at wake_error_ps=50 -j 1` and the same at ff, -50 ps and at tt, 1 GHz, -50 ps, with LOOP_CEILING set to 2 and 4 ps, in /work/runs/ceiling_tt600p_c2, ceiling_tt600p_c4, ceiling_ff600m_c2, ceiling_ff600m_c4, ceiling_tt1gm_c2 and ceiling_tt1gm_c4. The 3 ps figures are the clean-clone CI's of commit e654d38, whose run folders were not kept. The 1 ps ff run is that condition's loop.sp run directly with ngspice at a 1 ps ceiling (/work/runs/ceiling_ff600m_c1_loop) and read with the bench's analyse().
