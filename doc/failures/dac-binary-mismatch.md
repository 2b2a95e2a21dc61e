# Bias: binary DAC not monotonic under mismatch

## What failed
The DAC mismatch bench (benches/dac_mismatch.py, `make dac-mismatch`) sweeps all 256 codes of kielo_bias by DC operating points and senses the current of NP2 into VBN. VC sits on VMID, EN is high, the band is 0, and VBN and VBP are loaded by the block's own diodes. Every one of its 45 devices carries a threshold offset of 25 mV over the root of nfin from a fixed list of 30 seeds. Every sample at both corners has steps of the wrong sign, and the worst steps lie at the 2^k carries, mostly at 63 to 64 and 127 to 128.

| Figure at -40 C | tt | ss |
|---|---|---|
| Clean LSB | 343.1 nA | 248.9 nA |
| Clean worst step | +0.03 LSB | +0.03 LSB |
| Clean largest step, share of I (code 0 to 1) | 0.281 % | 0.286 % |
| Sample LSB | 244 to 509 nA | 175 to 372 nA |
| Samples with a step of the wrong sign | 30 of 30 | 30 of 30 |
| Steps of the wrong sign in one sample | 6 to 125 | 6 to 125 |
| Worst step of each sample | 3.9 to 45.8 LSB in size | 3.9 to 46.0 LSB in size |
| Worst step of all samples | -45.8 LSB, 127 to 128 | -46.0 LSB, 127 to 128 |
| Step error at 127 to 128, mean and sigma | -4.5 and 18.7 LSB | -4.6 and 18.8 LSB |
| 3-sigma estimate of the worst carry (127 to 128) | 60.7 LSB | 61.0 LSB |
| Largest step, share of I at its code | 9.10 % (127 to 128) | 9.32 % (127 to 128) |

The budget of the architecture allows one step of at most 0.26 % of the delay, and every step must have the right sign or err by at most one LSB. Half of the worst steps are drops and half are jumps. The step errors in LSB are nearly the same at tt and ss, because both corners draw the same offsets and the legs sit in weak inversion at both.

## Cause
The DAC units are single fins at 31 to 43 nA at -40 C (one LSB into VBN is eight units), deep in weak inversion, where a threshold offset moves a leg's current exponentially. A leg of n fins then spreads by about the root of n units, so the carry from 127 to 128 compares 128 units of ND7 against 127 units in ND0 to ND6 with a spread of about 16 units, which the measured sigma of 18.7 LSB matches. The binary weighting leaves the largest carries with the largest spread. Even the clean DAC misses the step budget at code 0, since one LSB is 0.28 % of the current there.

## Fix
None yet. Design review R15 gives the route: a segmented DAC with unary upper segments and binary lower legs on units large enough that every step has the right sign or errs by at most one LSB under mismatch. The same bench will measure it.

## Runs
`python3 benches/dac_mismatch.py --corner tt --temp -40` and `--corner ss --temp -40` on commit 56f79f3, in /work/runs/dacbench_tt_cold and /work/runs/dacbench_ss_cold (the two runs of `make dac-mismatch`), 478 s and 502 s of one core.
