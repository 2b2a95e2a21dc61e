# Delay cell: series band switches skew the edges

## What failed

After the band switches of kielo_dcell were moved in series with their capacitors, benches/line_spacing.py at tt (build/band_series/spacing) gave the results below. With the shunt switches the same bench had given a worst half-cycle of 1.6% and a skew of 2.4 ps in taps 3 to 8 at 600 MHz.

| Reference | Band, code | Worst half-cycle | Skew, taps 3 to 8 |
|---|---|---|---|
| 600 MHz | 4, 102 | 13.42% | +13.6 to +25.7 ps |
| 1 GHz | 1, 59 | 6.85% | -1.1 to +9.9 ps |

## Cause

An nmos switch in series does not load the two edges alike. On a rising output the capacitor is charged from VSS through a switch whose gate drive shrinks as the output rises. On a falling output the capacitor starts at VDD less the switch threshold and only its charge above the midpoint delays the crossing. The rise is slower, and the difference grows with the selected capacitance, so the skew is largest in band 4.

## Fix

The N output's switches are now pmos_slvt, gated by the complement of each band bit, which kielo_line makes once with four small inverters and brings to every cell (kielo_dcell gained the ports BAND1B to BAND4B). The rising P edge is then loaded through the low half of its swing and the falling N edge through the high half, so the two edges that the combiner uses see the same load in every band. With the capacitors unchanged, benches/line_spacing.py at tt (build/split/run) gave a worst half-cycle of 2.31 % at 600 MHz and 2.54 % at 1 GHz, and skews of 6.0 and 5.5 ps, against 10.1 % and 34.1 ps for the nmos-only switches on the same day (build/split/base).
