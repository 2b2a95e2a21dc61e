# Delay cell: delay follows the DAC range only as I^-0.78

## What failed
The first band plan assumed that the cell delay scales as 1/I_B, so that the DAC range of 19.2 to 31.95 uA (1.66 to 1) gives 1.66 to 1 of delay in every band and band steps of 1.45 keep 15% of overlap. The unit cell chain (build/dcell explore runs, tt, ss and ff, rvt and lvt inverter devices, with and without the cross-coupled keeper, with and without 1 pF on VBN and VBP) gave only 1.44 to 1.52 to 1 with the band capacitors switched in, and 1.50 to 1.63 to 1 in band 0.

## Cause
Not found in the time available. The starve devices mirror linearly (a DC sweep of a 4-fin header and footer against the 8-fin diodes gave 1.63 to 1 of current at 0.3 V), and neither the keeper nor the bias node impedance changes the ratio, so the loss is in the transient itself.

## Fix
The band steps were made about 1.2 instead of 1.45, and m was lowered to 36 so that band 0 starts near the bottom of the range instead of below it. In the product line the DAC range gives 1.53 to 1.59 to 1 of delay (benches/line_sweep.py, tt), which is enough for the five bands with 15% of overlap because the band plan no longer needs the 1.45 steps. The pump scaling of 1.45 to the power of minus the band no longer matches the measured band steps (see doc/sizing.md).

## Runs
benches/line_sweep.py (tb_line.sp at tt, ss and ff) and the unit chain runs under build/dcell.
