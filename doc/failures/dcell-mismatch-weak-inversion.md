# Delay cell: mismatch sizing misses the skew budget inside the bias contract

## What failed
The unit cell (3-fin starve devices, benches/dcell_mismatch.py, 25 samples, seed 20261220) gave sigma_e of 23.8% at ss 125 C and 37.3% at ss -40 C. The impedance-level-scaling factor (sigma_e / 1.19%)^2 is therefore 980 when taken per cell and 301 when taken from the three-cell sum. Scaled by either factor, the line would draw 8 to 25 mW at 1 GHz tt against its 5 mW budget.

## Cause
The starve devices mirror 8-fin diodes that carry I_B, so they run at 2.4 to 4 uA a fin, in weak inversion. Their current error is the threshold offset divided by n kT/q, about 40 per volt at -40 C, and it sets almost all of the cell error (a run with offsets on the starve devices only gave 41% at -40 C, the keeper alone 1.5%). Within the contract the starve current is tied to the fin count, so mismatch can only be bought with current.

## Fix
Not fixed. The product cell uses m = 36 (288-fin starve devices), set by the band plan, and the line draws 2.5 mW at 1 GHz tt. Its measured sigma_e at ss -40 C is 3.5% per cell and 1.9% from the three-cell sum, about 10 ps and 5.6 ps of middle-tap skew at 600 MHz. Two changes would close the gap without more current: a bias diode with more fins per I_B (lower current density in the starve devices), or each starve device written as two devices in series, which costs two devices a cell.

## Runs
build/dcell/mc25_hot.txt and mc25_cold.txt (unit cell), build/dcell/mc_starve.txt and mc_latch.txt (offsets on one group only, 6 samples), build/dcell/mcp_hot.txt and mcp_cold.txt (product cell, --product).
