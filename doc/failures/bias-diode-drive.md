# Bias: one 48 uA diode on each bias node let the line slow for ten edges

## What failed
With the VBN and VBP diodes as series pairs of 16 fins at 48 uA (3 uA a fin), the blocks bench at
tt (`python3 benches/kielo_bench.py blocks --corner tt`, commit 7a3a1b9) ran band 0 at code 0 at
its own delay with the edges 986, 989, 1016, 1037, 1052, 1063, 1071, 1077, 1081, 1084 and 1087 ps:
the line slowed by 10 % over ten edges after every change of setting, and the bench stopped on its
steady check.

## Cause
The starve pairs' channel charge at rest differs from their charge while the line runs, so about
9 fC leaves each bias node as the line starts (doc/failures/line-first-edge.md). A 48 uA diode
drives the 30 times larger starve pairs of eight cells, and its time constant was several periods.

## Fix
The diodes carry eight times the current at the same density (128 fins a device, 384 uA), which
cut the tail to three edges with a first edge 4 % fast (commit 0e66cf7, the same command). The
start-up copies of the bias were then no longer needed (every start within 10.7 ns,
`python3 benches/bias_settle.py --startup`, commit b37ffaf). The first edge itself was then fixed
with four times that diode current and charge-returning devices (doc/failures/line-first-edge.md).
