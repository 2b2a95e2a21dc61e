# Bias: DAC span short of 1.66 to 1

## What failed
The first kielo_bias had a base leg of 384 fins, one fin per 50 nA unit. At tt the replica current went from 25.6 uA at code 0 to 39.8 uA at code 255, a span of 1.554 instead of 639/384 = 1.664 (benches/bias_sweep.py, tt).

## Cause
The DAC legs run at 50 nA a fin, deep in weak inversion, where drain-induced barrier lowering moves the current by several percent for a few tens of millivolts of drain voltage. The summing diode (NP1) drops SUM by 27 mV from code 0 to code 255, so every leg loses current as the code rises and the span is compressed by about 7%.

## Fix
The base leg was cut to 320 fins, which restores the span at tt (1.662). The binary legs keep their fin counts, so the steps stay uniform (the 127 to 128 step is 0.998 units). The span is 1.618 at ss and 1.651 at ff, because the compression is largest hot. A cascode on SUM would remove the compression but costs devices the block does not have.

## Runs
build/bias_wcomp/bias_sweep_tt (first version, base of 384 fins), then build/bias_wcomp/bias_sweep_{tt,ss,ff}_p8 with 320 fins.
