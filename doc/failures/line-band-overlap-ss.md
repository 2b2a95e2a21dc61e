# Delay line: band overlap under 15% at ss with the temperature-flat reference

## What failed
With the coupled cell and the stand-in bias (I_D proportional to VDD / R, flat over temperature), the bands must reach 2.28 GHz and 4.2 GHz at tt, ss, ff, ss at -40 C and ff at 125 C, both at 0.665 and 0.735 V, with at least 15% of overlap between neighbouring bands everywhere. The best plan found reaches both ends but leaves 9.7% of overlap between bands 0 and 1 at ss, 125 C, and 11.2 to 12.4% between the others there.

## Cause
Each band spans only 1.47 to 1.48 to 1 at ss and at ff, 125 C, against 1.54 at tt and 1.57 at -40 C, and the DAC's 1.664. The delay per unit of band capacitance follows the current only as I^-0.77 when hot, so the loss is in the starved edge itself and not in a fixed delay. The corners spread the band 4 end by about 2.4 to 1 (R and C together give 2.25), so five bands of 1.48 need steps that leave little overlap at the corner with the most capacitance, ss.

## Attempts

| Plan | Lowest output, worst (GHz) | Highest output, worst (GHz) | Least overlap | Runs |
|---|---|---|---|---|
| Band capacitors of the first cut times 1.5 (64.5, 87, 108, 157.5 fF), no fixed load | 3.30 (ff, 125 C, 0.735 V) | 5.78 | 15.7% | build/ends2, commit e7e913c |
| Re-spaced from a straight-line fit (115, 152, 200, 264 fF) with an 80 fF fixed load | 2.39 (ff, 125 C, 0.735 V) | 4.79 | 11.7% | build/ends4, commit 7ea1a78 |
| Every capacitor and the fixed load a tenth larger (127, 167, 220, 290 fF, 88 fF) | 2.27 (ff, 125 C, 0.735 V) | 4.38 (ss, -40 C, 0.665 V) | 9.7% (ss, bands 0 and 1) | build/ends5, commit 38b5a5a |

All three are `python3 benches/line_sweep.py ends`. The fit gave the least overlap that any spacing can reach with these spans as 12.4% (80 fF fixed load) to 13.1% (90 fF), so re-spacing alone cannot reach 15%. The last plan is kept, because it is the only one that meets both ends. Moving part of band 1's capacitance into bands 2 to 4 would even out the ss overlaps near 11%. A wider span at the hot corners is needed for 15%, from a starve pair that stays in saturation through the edge or a cell whose delay follows the current more closely.

## With the real bias and tap buffers
With kielo_bias (series-pair diodes of 128 fins a device) and the slvt series-pair tap buffers of kielo_combiner, the same capacitors (commit 4deb1a4) read 7.5% between bands 0 and 1 at ss, 9.0 to 10.2% between the others, and a lowest output of 2.338 GHz at ff, 125 C and 0.735 V (`python3 benches/kielo_bench.py range --corner ss` and `--corner ff --temp 125 --vdd 0.735`). That is under the specification's 10% at ss. Every band spans only 1.44 to 1.45 at the hot conditions, against 1.48 with the ideal-current bias.

Two causes take the span below the DAC's 1.664.

| Cause | Measured | Run |
|---|---|---|
| The bias's VBP copy compresses at the top codes | current of a 128-fin lvt series pair on VBN and VBP at half the supply, code 255 over code 0: 1.626 and 1.573 at ss, 125 C, 1.619 and 1.571 at ff, 125 C, 1.660 and 1.628 at ss, -40 C | DC operating point of kielo_bias with sense pairs, in build/biasratio |
| The starve pairs leave saturation in the edge | a 16-fin series pair mirrored from the bench's 16-fin diode gives 1.646 of current ratio above 0.25 V of drain voltage, but 1.581 at 0.15 V and 1.497 at 0.10 V at ss, 125 C (1.625 and 1.545 at -40 C) | DC sweep in build/biasratio/m.sp |

The footer's drain is VNS, which sits at the falling output less the inverter's drop, so near the mid-rail crossing it has about 0.2 V and less when hot. Sizes of the inverters moved the span at ss, band 2, only a little (`python3 benches/line_sweep.py ends --conditions ss --bands 0,2 --variant build/var/...`): 1.44 at 480 fins, 1.47 at 960, 1.48 at 1920 and 1.49 at 3840, and lvt or slvt inverters lowered it to 1.44 and 1.37.

A straight-line fit of each condition's band ends against the switched-in capacitance (residuals within 1.4%) gives the best plan for a given pair of range ends. Most of the band 0 load is device capacitance, which cspread does not scale, and it narrows the spread between the slow-cold and fast-hot conditions. An ideal fixed load that dominates it widens that spread by up to the 1.5 of cspread, so it lowers the overlap. More device capacitance instead (inverters and pair 1.5 times wider, fixed load near zero) would raise the least overlap at ss to about 13% at the full margins in the fit, but that line had no operating point at ss, -40 C (build/ls_big2), so it was not pursued.

| Plan | Lowest output, worst (GHz) | Highest output, worst (GHz) | Least overlap at ss, fit | Runs |
|---|---|---|---|---|
| 88 fF fixed load, 127, 167, 220, 290 fF (real bias) | 2.338 (ff, 125 C, 0.735 V) | 4.38 (ss, -40 C, 0.665 V, ideal-current bias) | 7.5% measured | range bench at commit 4deb1a4, build/base_* |
| Fit optimum for 2.28 and 4.2 GHz (100, 128, 170, 225, 299 fF) | 2.28 | 4.2 | 9.5% | build/plan/opt.py |
| Fit optimum for 2.35 and 4.08 GHz (111, 123, 161, 210, 274 fF), kept | 2.357 (ff, 125 C, 0.735 V) | 4.118 (ss, -40 C, 0.665 V, ideal-current bias) | 11.2% in the fit, 9.9% measured (bands 0 and 1) | range bench and `python3 benches/line_sweep.py ends --conditions ss_cold_lo,ss_cold_hi` at commit a333cf8 |

The kept plan trades half of each 5% range margin for overlap at ss, so that the specification's rows on range and overlap hold with some margin at every condition that runs. The fit overestimates the overlap of bands 0 and 1 at ss, whose load bends away from the straight line, so the measured least overlap there is 9.9%, just under the 10% row. Moving about 2.5 fF from band 1 to band 2 should even the ss overlaps near 10.4%, which was not run. The 15% aim at ss needs a span of about 1.51 there, which in turn needs the VBP copy of the bias to hold the DAC ratio and the footer to keep about 0.25 V on its drain through the edge.

## With the diode-referenced bias
The plan above was spaced for the VDD-proportional reference, whose line drifted by about 16 % at fixed codes, so its range ends carried margin for that drift. With the diode reference the line holds within about 3 % at the band ends, and the same plan wasted coverage. It read 10.5 % between bands 0 and 1 at ss, a lowest output of 1.965 GHz at ff, 125 C and 0.735 V and a highest output of 4.549 GHz at ss, where 2.28 and 4.2 GHz were needed. The band 0 end at code 255 is now slowest at ss (125 C), and no longer at ss and -40 C.

The band ends of all seven conditions were fitted as delay = a + s C + t b at each DAC end, where C is the ideal capacitance on an output and b the band (`python3 benches/line_sweep.py fit`). The band term stands for the device capacitance of the transmission gates switched in, worth 10 to 32 fF of ideal capacitance a band by condition, and it cut the worst residual from 1.4 % (a straight line in C alone) to 0.2 %. A linear program then gives the loads of largest least overlap with both range ends held a margin beyond their aims. Each percent of margin costs about 0.65 points of overlap in the fit (18.9 % at 1 %, 18.2 % at 2 %, 17.6 % at 3 %).

| Plan | Lowest output, worst (GHz) | Highest output, worst (GHz) | Least overlap | Runs |
|---|---|---|---|---|
| Earlier plan (111 fF fixed load, 123, 161, 210, 274 fF) | 1.965 (ff, 125 C, 0.735 V) | 4.549 (ss) | 10.5 % (ss, bands 0 and 1) | range bench at the seven conditions, commit 0615683 |
| Fit with 2 % margin (137 fF fixed load, 92, 118, 150, 189 fF), kept | 2.248 (ff, 125 C, 0.735 V) | 4.288 (ss) | 18.1 % (ss, bands 2 and 3) | range bench at the seven conditions, commit c4943ee |

The fit predicted 4.287 GHz and 18.2 % at ss and 2.211 and 2.236 GHz at ff, 125 C, and the runs agree within 0.5 %. The 15 % aim is now met at every condition with spans of 1.46 at ss, because the range ends no longer need the drift margin. The causes of the narrow span at ss above still stand. The range bench is `python3 benches/kielo_bench.py range --corner C`, with `--temp -40` or `--temp 125` and `--vdd 0.665` or `--vdd 0.735` for the crossings.
