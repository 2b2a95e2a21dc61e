# Blocks bench: over its CPU budget at tt

## What failed
The blocks bench must stay under 8 core-minutes in CI, which is about 50 to 80 s of one core in a working session. On the netlists of commit 1f21c83 it took 150 s at tt before the changes of this note (`signoff sim signoff/kielo.toml blocks --corner tt`, commit 1f21c83), with two band-end runs and a gain run for each of the five bands. Since then it also times a probe edge, K_line at both DAC ends of the band that meets the reference, g from the bias and two drift runs, and it took 186 s at tt (`python3 benches/kielo_bench.py blocks --corner tt`, commit fbd3c15) and 184 s (`signoff sim signoff/kielo.toml blocks --corner tt`, commit f9eea16), with two simulations running at once. Of the 184 s, the probe took 16, the band ends 43 and 30, the gain run 21, the K_line runs at the DAC ends 19 and 14, and the two drift runs 17 and 23, each in two runs.

## Cause
The time step of the tuning decks is set by the truncation error of the line's slow edges, not by the step ceiling. Each band-end run takes about 14 000 time points at 1.4 ps on average and 30 to 40 s of one core, so the two band-end runs alone use most of the budget. The ceilings of 5 and 3 ps stop on their time step at "ref" at every condition tried since the tuning decks took chgtol=1e-16, and each run then starts again at 2 ps.

## Attempts
| Attempt | Result |
|---|---|
| Gear integration at a 5 ps and a 3 ps ceiling, code 255 band ends at tt | both run, but take 14 523 and 15 414 points, no fewer than trap at 2 ps, and read 0.4 to 1.8 ps short of trap |
| trap with trtol=20 at a 2 ps ceiling, same run | 25 s against 30 s, band ends within 0.3 ps, a saving of 16 % only |
| Gain runs of the band that meets the reference only, instead of one for each band | saves about 7 000 points a band, but the K_line runs at the band's DAC ends and the drift runs now cost about as much |

## Where it stands
The bench stays over its budget at tt. Each tuning run prints its own CPU, so the runs that cost most can be read from a bench log. The drift runs each run twice on today's line, because the first-cut reference moves the delay at fixed codes by 36 % between 25 and 125 C, so the first run lands far from its period. With a reference that is flat over temperature they will run once.

## Runs
The method and trtol comparisons are tuning_run calls of benches/kielo_bench.py with METHOD or the deck's options changed, at tt on the band 0 to 4 code 255 ends at their measured periods, on commit 1f21c83.
