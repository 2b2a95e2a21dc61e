# Delay line: the taps are not evenly spaced

## What failed

The output half-cycles are the tap spacings along the path TAP0N fall, TAP1P rise, TAP2N fall and so on to TAP8N fall. With kielo_refbuf driving tap 0 and the real combiner, PFD, bias and pump as loads (benches/line_spacing.py, LINE_DECK of benches/kielo_bench.py, tt, 600 MHz, band 3, code 111), the half-cycles ran from -20.8% to +9.1% of their mean, and the P/N skew at taps 0 to 8 alternated between -18.2 and +15.0 ps. The first measurement of the line alone (tb_line.sp, tt, band 0) had already shown uneven delays in cells 1 to 4.

## Cause

Three effects were found, in order of size.

1. VBN and VBP are held only by the 8-fin diodes of kielo_bias, so every edge kicks them through the starve devices (see dcell-bias-node-kick.md). When the line delay equals T, the rising edge in cell k and the falling edge in cell k+4 switch together and disturb each other's current, so the spacings repeat with a period of four cells (up to +-10% at tt, 600 MHz). With 2 pF from each bias node to ground in the testbench the pattern disappeared (build/taps_eq/l1d2).
2. Tap 0 carried no band capacitors, so the refbuf output edge was much faster than a cell edge. Cell 1 sees the fast edge at its input and ran about 20% short.
3. The starved pull-up of the cell was slower than the pull-down, which left a steady skew of about +5 ps in the far taps at tt.

A stronger keeper on the starved rails did not help. It shares the starved current with the inverters, so even at the inverter size (1920 fins) the skew decayed by only about 0.75 a cell, and the cell slowed down. A keeper on the full rails (16 fins) cut the tap 0 skew but made the spacings worse.

## Fix

kielo_line now loads tap 0 with a copy of the cell band switches and capacitors, and holds VBN and VBP with two 60000-fin lvt devices used as gate capacitors. The header of kielo_dcell was raised from 288 to 296 fins so that the rise matches the fall. The refbuf is unchanged. At 600 MHz the worst half-cycle is now 1.6 to 2.3% and the skew of taps 3 to 7 is under 5 ps (the table is in doc/sizing.md).

## Still open

The pattern of four cells came back when NCN and NCP were cut to 6000 fins, and its main source was then found in kielo_refbuf. Its starved stage shares VBN and VBP and adds a third kick to the eighths of cells 4 and 8. Its starve gates are now filtered (doc/failures/refbuf-bias-kick-pattern.md), which removes the pattern at 1 GHz with the decoupling left at 6000 fins. In band 4 at 600 MHz the rises of cells 5 and 7 still differ by 8 ps at tt, the kicks of the cells themselves, because the refbuf stage on ideal bias copies gives the same (build/diag6/refiso) and the whole line on ideal copies does not (build/diag6/ideal).

The PFD now closes the loop on the combiner's path (TAP0N fall to TAP8N fall), so the P/N skew of taps 0 and 8 no longer enters the output. benches/line_spacing.py normalises on that path and reports the spine duty. The tap 0 skew is 3 to 7 ps on the used edge and up to 12 ps on the other edge at ss, and the half-cycles still spread by 2.5 to 5%, mostly in the rises of cells 3 and 7 and the fall of cell 8, at ff and in band 4. doc/sizing.md gives the figures at the six points.

## Runs

build/taps_eq/base (original), build/taps_eq/var_* and the folders of the same names (single changes at tt, 600 MHz), build/taps_eq/final (final netlists, six points), build/taps_eq/sweep (band table).
The runs of the filtered refbuf are build/t2, build/t3 and build/final/spacing.
