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

The tap 0 skew of 10 to 27 ps is not fixed, and it decays by only 0.5 a cell in band 3 and 0.7 to 0.9 a cell in band 1, so taps 0 to 3 miss the 3 ps limit at every corner. The skew comes from the refbuf stage itself, not from GATEN, which trails GATEP by only 4 to 6 ps. Its sharp inputs switch the stage at once, and VPS and VNS then share charge with the outputs through the inverters and the keeper. The starved slope is about 1.4 mV/ps, so every millivolt of difference between the two jumps becomes 0.7 ps of skew. Resizing single devices of the stage moved the skew of the two edges in opposite directions by 30 to 80 ps and did not converge (build/taps_eq/a1, a2, nn2400, pp2400). A keeper of twice the size in the cell sped the decay only slightly and slowed the line by 4% (build/taps_eq/fk384).

At 1 GHz in band 1 the half-cycles still spread by 4 to 7.5% at ss and ff, mostly in the last taps. Tap 8 drives only gate dummies and the PFD, and its skew at ss is 6 to 13 ps. Driving the refbuf stage with edges as slow as a cell output, and loading tap 8 with a real cell input, are the next steps.

## Runs

build/taps_eq/base (original), build/taps_eq/var_* and the folders of the same names (single changes at tt, 600 MHz), build/taps_eq/final (final netlists, six points), build/taps_eq/sweep (band table).
