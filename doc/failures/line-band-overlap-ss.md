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
