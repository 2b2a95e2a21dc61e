# Line: middle-tap skew under mismatch misses the limit at ss and -40 C

## What failed
The mismatch bench (benches/mismatch.py, 30 seeded samples of the whole line with the reference buffer and the combiner, 25 mV over the root of nfin on every device) gives an rms skew at tap 4 of 9.56 ps at ss, 600 MHz and -40 C, against the specification's 5 ps. Its 90% upper bound is 11.53 ps. At 125 C the skew is 4.42 ps, within the limit, but the bound of 5.34 ps is not.

| Temperature | sigma_e per cell | Law, T sigma_e / sqrt(32) | Measured tap 4 | 90% bound |
|---|---|---|---|---|
| -40 C | 2.98% | 8.77 ps | 9.56 ps | 11.53 ps |
| 125 C | 1.57% | 4.62 ps | 4.42 ps | 5.34 ps |

## Cause
The starve devices run in weak inversion, where a threshold offset moves the current by about 40 per volt at -40 C (doc/failures/dcell-mismatch-weak-inversion.md). The product cell was sized by the band plan, not by the impedance-level-scaling factor, which the unit runs put at 301 to 980 against the 96 of the product cell. The chain runs of benches/dcell_mismatch.py had suggested that neighbouring cells cancel part of each other's error (sigma_e_chain of 1.89% at -40 C), but in the whole line the errors of neighbouring cells are not anticorrelated (correlation 0.14 at -40 C and 0.00 at 125 C), and the law with the per-cell sigma_e predicts the measured skew within 10%.

## Fix
Not fixed. Design review R17 gives the route: the starve devices as series pairs, which a seeded DC sweep of the footer showed halves the current error (1.15% against 2.23% rms at ss and -40 C), and more current where that is not enough. The limit of 5 ps needs sigma_e of 1.70% at -40 C and the design target of 3.5 ps needs 1.19%, factors of about 3 and 6 in variance from the 2.98% measured.

## Runs
`signoff sim signoff/kielo.toml mismatch -j 2` on commit 20fa0a3 (/work/runs/mismatch_ss), and the locked sample of doc/sizing.md (Line mismatch), /work/runs/mismatch_lock_cold and mismatch_lock_hot.

## Coupled cell

The coupled cell (series-pair starve devices of 480 fins a device, cross-coupled pair at half the inverter) was sized by impedance level scaling from a unit cell of 16-fin pairs, whose sigma_e at ss was 5.86% at 125 C and 5.62% at -40 C (a factor of 28.4 against 1.1%), and built at 30 times the unit. With the stand-in bias, `python3 benches/dcell_mismatch.py line` (30 seeded samples of the refbuf and the line, 600 MHz) gives the figures of doc/sizing.md (Line mismatch), within the line's share of about 3.3 ps at both temperatures. The sign-off mismatch bench (benches/mismatch.py) still runs with the first-cut kielo_bias and has not been run on the coupled cell.
