# Loop gain: a spread 4 to 1 over the corners

## What failed
With the pump current mirrored from the DAC current by fixed lvt ratios and C_c at 150 fF, the per-cycle gain a = K_line I_cp / C_c was 0.21 to 0.23 at tt, 0.10 to 0.11 at ss and 0.33 to 0.40 at ff over bands 0 to 4 and references of 600 MHz and 1 GHz. The window is 0.15 to 0.40, so every ss point and the band 0 points at ff were outside it.

## Cause
The band-scaled pump current cancels the band and the DAC code, but four factors still move with the corner. At band 2, code 0, against tt, ss gives:

| Factor | tt | ss | ff |
|---|---|---|---|
| g (1/V) | 0.611 | 0.508 | 0.649 |
| s = d ln T / d ln I | 0.74 | 0.59 | 0.79 |
| T I_cp (fC) | 70.0 | 58.4 | 81.8 |
| C_c (fF) | 150 | 180 | 120 |
| a | 0.210 | 0.097 | 0.349 |

Each factor costs about 0.83 at ss, so a falls to 0.47 of tt. The product s T I is the charge that the line's incremental delay stands for, which falls by a third hot because the cells' switching thresholds do. g is RREF / (RG I_DAC) less the follower and DAC compression losses, and it falls hot because the reference current rises with temperature (design review R25). C_c follows cspread, while band 0's load is device capacitance that does not. Temperature sets most of the spread: at ss and -40 C the same band gave a = 0.278 and g = 0.821, and at ff and 125 C a = 0.116 and g = 0.403.

## Fix
The pump band legs are nmos_rvt on an nmos_lvt diode, so I_cp / I_DAC follows exp(-dVT / n kT/q). K_cp is 4.85 at tt, 7.63 at ss and 2.87 at ff, which cancels the line and g. C_c is 120 fF. The legs were refitted so that band 0 runs 4 % high and band 1 3 % high, because those are the lowest bands at ss. The DAC current into VBN is unchanged. a is now 0.273 to 0.317 at tt, 0.188 to 0.256 at ss and 0.251 to 0.296 at ff.

## Runs
`python3 benches/loop_gain_sweep.py --corner {tt,ss,ff}` (build/gain/sweep_{tt,ss,ff} before, build/gain/after_{tt,ss,ff} after). Crossings with `SIGNOFF_TEMP=-40 ... --corner ss --bands 3` and `SIGNOFF_TEMP=125 ... --corner ff --bands 3` (build/gain/cross_ss_m40, build/gain/cross_ff_125).
