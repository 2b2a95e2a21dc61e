# Loop gain at ff, 1 GHz and -50 ps, above the block figure

## What failed
The loop bench at ff, 1 GHz, with the line waking 50 ps early, settled with a per-cycle gain of 0.454 from the transistors against 0.337 from the block runs. The model's step response then differed from the transistors by 21.5 % of the step, over the 20 % that the specification allows, and the bandwidth ratio came out at 0.096 against its upper limit of 0.1. The output duty error of the same run was 3.9 %, over the 3 % limit at 1 GHz.

| Run at ff | a from blocks | a from transistors | Model error (%) | Duty error (%) |
|---|---|---|---|---|
| 600 MHz, +50 ps | 0.256 | 0.260 | 9.8 | 2.4 |
| 600 MHz, -50 ps | 0.285 | 0.297 | 12.9 | 2.8 |
| 1 GHz, +50 ps | 0.280 | 0.315 | 4.3 | 1.8 |
| 1 GHz, -50 ps | 0.337 | 0.454 | 21.5 | 3.9 |

## Cause
Not isolated. The phase error of the failing run fell by about 14 ps a cycle over the first three comparisons and then by about half of what remained each cycle (-56.2, -42.2, -27.8, -16.6, -10.4, -7.3, -5.6 ps, settling at -4.25 ps). The correction is therefore smaller than a linear loop of gain 0.337 would make at large errors and larger near lock. This run locks in band 1 at code 63 with VC 92 mV below VMID, the largest VC offset of the four runs, and the block gain is taken from two points 20 mV either side of that offset.

## Fix
None yet. The pump currents and K_line should be measured across the VC span that this run covers, and the pump pulse widths near lock compared with those of the 1 GHz, +50 ps run.

## Runs
`python3 benches/kielo_bench.py loop --corner ff --fref 1e9 --wake-error -50`: build/ff/loop_1e9_m50. The other rows are build/ff/loop_6e8_p50, loop_6e8_m50 and loop_1e9_p50.
