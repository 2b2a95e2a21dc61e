# Loop bench: runs at ff over their CPU aim

## What failed
A loop run must stay under about 100 s of one core in the working session's ngspice, so that twelve of them fit CI's 200 core-minutes beside the other benches. In the clean-clone signoff run of commit 616a383 the runs took 67 to 182 s, and both ff runs at 600 MHz were over (149 and 182 s). On this machine's ngspice, which is about 6.5 to 7 times slower, the same netlists on commit d474053 took 815 s at tt, 600 MHz, +50 ps and 1224 s at ff, 600 MHz, -50 ps.

## Where the CPU goes
The machine was shared with other work, and one deck's CPU varied by up to 30 % from run to run, so the cost below is counted in time points, which do not depend on the load.

| Part of the run | tt, 600 MHz, +50 ps | ff, 600 MHz, -50 ps |
|---|---|---|
| Probe edge (points, start) | 549, operating point of about 8 s | 888, 12 ns quiet start of about 26 s |
| Wake candidates at VMID | 2662 (band 3, code 90) | 4335 (band 4, code 80) |
| Candidates with the two VC offsets | 6194 (code 93) | 10089 (code 71, 5.7 ps off) and 10089 (code 69) |
| Pump decks | 2, about 4 s each | 2 |
| Loop transient, before the wake | 8112 (23.3 ns) | 8177 (23.2 ns) |
| Loop transient, after the wake | 19419 (32 cycles) | 22438 (36 cycles) |

Each settling check writes the waves so far and runs benches/loop_settled.py, about 1.2 s of CPU for a whole run's waves, so the ten or so checks of a run cost under 2 %. At ff the settled value wanders in the detector's dead zone, so the run reached its planned 36 cycles before two checks in a row passed.

## Attempts
| Attempt | Result |
|---|---|
| The first code correction of the wake search goes through the band's planned span scaled to the measured point, instead of through the current law alone | ff: code 69 directly, 0.5 ps from the target, and the candidate at code 71 is no longer run; tt: code 94 (-0.5 ps) instead of 93 (+2.4 ps) |
| Standby scaled by rspread times cspread against ss, since VC settles with the ladder's time constant (1.7 ns at ss, 1.2 ns at tt, 0.9 ns at ff) | one logic cycle less at tt and ff at 600 MHz; VC moves 0.108 mV (tt) and 0.039 mV (ff) over the four periods before the wake, against the 0.25 mV check |
| Stop at the first settling check that passes, or once the decay left is under the 1 ps limit | not taken: the settled value of the two runs, read from their waves cut after each cycle, wanders by 0.15 ps (tt) and 0.25 ps (ff) after the first pass and reads 0.4 ps (tt) and 0.55 ps (ff) off the final value where the decay left first falls under 1 ps, so the static phase would move by up to 0.55 ps and the check would be weaker |

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| Stored band, code | 3, 93 | 3, 94 | 4, 69 | 4, 69 |
| Initial error (ps) | 47.43 | 44.46 | -54.17 | -54.17 |
| Lock, relock (cycles) | 10, 13 | 10, 13 | 9, 12 | 9, 12 |
| Settled phase (ps) | -0.69 | -0.82 | -5.578 | -5.578 |
| Bandwidth over f_ref | 0.0401 | 0.0406 | 0.04247 | 0.04235 |
| Model against transistors (%) | 8.79 | 8.74 | 3.72 | 3.71 |
| Duty error (%) | 1.086 | 1.087 | 2.197 | 2.197 |
| Power (mW), standby (%) | 7.904, 28.66 | 7.905, 28.72 | 9.921, 30.46 | 9.921, 30.46 |
| Time points, tuning runs and loop | 9405 + 27531 | 9405 + 24025 | 25401 + 30616 | 15312 + 28281 |
| cpu_s | 815 | 780 | 1224 | 1184 |

The tt run moved because it stores another code, not because of the standby: with code 94 the run without the standby change read the same figures to 0.01 ps. The 0.12 ps of settled phase lies within the wander of the settled value in that run. The standby change alone moved no figure by more than 0.01 ps, and the bandwidth at ff by 0.3 %. The CPU of the after runs is no lower in proportion to their points, because the machine was busier then: the same gain deck took 83 s in one run and 135 s in the next.

## Where it stands
By time points the tt run is 9 % and the ff run 22 % cheaper, so the ff run at 600 MHz would take about 140 s in the session's ngspice, still over the aim. What is left at ff is the loop transient at its 3 ps ceiling, which the step study of doc/failures/bench-step-ceiling.md keeps, the wake search's run with the two VC offsets (10089 points at 3 ps), and three quiet starts.

## Runs
Before on commit d474053, after on 13138cc (wake search) and 6bea4d0 (standby): `python3 benches/kielo_bench.py loop --corner tt --fref 6e8 --wake-error 50` and `loop --corner ff --fref 6e8 --wake-error -50`. The settled values after each cycle are the bench's analyse() on the waves of the runs on d474053, cut after each reference cycle.
