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

## Cuts on the diode-referenced line
The clean-clone signoff run of commit 616a383 took 139, 166 and 200 s of one core for the blocks bench at tt, ss and ff in the working session's ngspice, against an aim of about 80 s. On this machine's ngspice the same bench took 957, 1062 and 1300 s on commit d474053, whose netlists are those of 616a383, so CPU seconds here are about 6.5 to 7 times the session's. Two benches ran at a time beside other work, and the CPU of one deck varied by up to 30 % between runs of the same deck, so the time points of the tuning runs are given as well.

Each tuning run prints its CPU, and the runs at tt on d474053 split as follows: probe 16 s, band ends 160 and 150 s, gain run at the reference 97 s, K_line runs at the DAC ends 187 and 177 s, drift runs 47 and 44 s, and 22 pump decks and the bias operating point 79 s. At ss two code 0 band ends landed off their periods and ran again alone (86 s), and the drift run at -40 C first failed its operating point. At ff two band-0 ends ran again alone (102 s), and every run started from a 12 ns quiet start, which costs about 26 s of the 35 s probe.

| Attempt | Result |
|---|---|
| K_line and a at both DAC ends of every band, and the gain, pump currents and first edge at the reference, moved to `kielo_bench.py gains` (`make gains`) | no row reads them and every loop run measures its own gain and first edge; removes 364 s of K_line runs and 22 pump decks at tt |
| The delay at VMID for the drift taken from a plain run at the band and code (reference_b*_c*) instead of the gain run's third segment | 1670.4, 1670.4 and 1668.1 ps at tt, ss and ff, as the gain run read |
| Band ends at code 255 first, each code 0 end then at its own code 255 delay times 1.50 | no code 0 end runs again at any corner; band 0 at code 255 still runs again at ff (610.1 ps against a 579.6 ps guess) |
| Cold runs from a quiet start, warm ones from the operating point, also at ff and 125 C | ff, 125 C, band 4, code 53: the same edges to 0.1 ps (1615.1 ps) in 55 s against 71 s; ss, -40 C, band 2, code 255: 1364.1 ps either way, 36 s plain and 55 s quiet, while ends_c255 and the gain deck fail their operating point there after 20 s |

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Lowest output (GHz) | 1.58856 | 1.58875 | 1.26466 | 1.26413 | 2.13667 | 2.13884 |
| Highest output (GHz) | 5.2281 | 5.2281 | 4.2811 | 4.2811 | 6.5288 | 6.5288 |
| Least band overlap (%) | 25.696 | 25.670 | 18.196 | 18.201 | 30.840 | 30.723 |
| g (/V) | 0.56696 | 0.56696 | 0.62483 | 0.62483 | 0.53019 | 0.53019 |
| Drift to the other temperature (%) | -1.5098 | -1.5097 | -1.1252 | -1.1252 | -3.1800 | -3.1798 |
| Drift to the other supply (%) | 0.3044 | 0.3045 | -1.3556 | -1.3556 | -0.1353 | -0.1351 |
| Time points of the tuning runs | 40934 | 21825 | 51288 | 25479 | 58609 | 31146 |
| cpu_s | 957 | 493 | 1062 | 493 | 1300 | 624 |

The code 0 band ends moved, because they now run at their code 255 delay times 1.50 rather than at the probe's guess or at their own delay. A band end's delay follows the period it runs at by about 0.6 ps a percent, which is the spread that the 5 % period tolerance already allows. The largest move is band 0 at ff, 955.4 ps at its own period against 953.3 ps at a period 3.8 % short, which lowers the overlap of bands 0 and 1 by 0.29 points and the least overlap by 0.12 points. The lowest output moved by 0.10 % at ff (band 4 at code 0, 1.9 ps shorter) and by under 0.05 % at tt and ss. The highest output, g and the drift moved by under 0.02 %.

Scaled by each corner's ratio of the two machines, the blocks bench now takes about 72, 77 and 96 s of the session's CPU at tt, ss and ff. ff stays over the aim, because its runs take a 3 ps ceiling and a quiet start, and the rerun of band 0 at code 255 costs 46 s here.

Runs (before on d474053, after on 13138cc): `python3 benches/kielo_bench.py blocks --corner tt|ss|ff`. The start checks are `end_delay` of benches/kielo_bench.py called at ff, 125 C and ss, -40 C with the fallback start set to each choice.
