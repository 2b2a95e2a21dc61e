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

## Runs
`python3 benches/dac_mismatch.py --corner tt --temp -40` and `--corner ss --temp -40` on commit 56f79f3 (the two runs of `make dac-mismatch`), 478 s and 502 s of one core.

## The diode-referenced bias and its cascoded DAC
The same failure stands on the bias with the diode reference and the cascode on the legs, where the units run at 100 nA. The bench now sweeps the codes in one DC sweep, which reads the same steps as the operating points at every code, at a fifth of the time.

| Figure at -40 C | tt | ss |
|---|---|---|
| Samples that ran | 21 of 30 (sample 21 has no operating point at code 0) | 5 |
| Samples with a step of the wrong sign | all | all |
| Worst step of all samples | -60.96 LSB, 127 to 128 | +29.18 LSB, 127 to 128 |
| Step error at 127 to 128, mean and sigma (first 5 samples) | +1.05 and 18.9 LSB | +1.06 and 18.8 LSB |

These are `python3 benches/dac_mismatch.py --corner tt --temp -40 --samples 30` and `--corner ss --temp -40 --samples 5` on commit 9276524, which changes only the bench.

## Fix
The attempt that follows is recorded with its figures in doc/bias.md (DAC).

1. A segmented DAC whose units are ideal resistors. A hand analysis (doc/bias.md) shows that no transistor unit that the loop deck can pay for brings the carries under one LSB: at 100 nA a fin and -40 C a unit spreads by 1.2 units over the root of its fins, and a carry between a 64-unit segment and the binary legs below it needs about 1650 fins or fin-stacks a unit. The DAC is therefore a switched conductance held at VN by a hold loop, with binary legs for D0 to D5 and three 64-unit segments decoded by switch networks on D6 and D7. With `make dac-mismatch` (30 samples at tt and ss, -40 C) on commit e934c44 no step has the wrong sign, and the worst step is +0.100 LSB at tt and +0.105 LSB at ss, at 191 to 192.

