# Loop: step response at ss disagreed with the model through VBP's lag

## What failed
On the coupled line with the VDD-proportional bias, the loop bench at ss, 1 GHz and -50 ps (commit
6debf59) read a step error of 20.04 % against the model,
over the specification's 20 %. The phase errors after wake were -51.0, -45.4, -32.3, -21.5, -14.4,
-10.2, -7.9 ps: the first corrections were about half the later ones, and the decay ratio fell from
0.82 to 0.5 over the run, so no single a fits it. At tt, 1 GHz the same shape was milder (12.7 %).

## Cause
A pump pulse moves VC, and VC reaches VBN at once through CFF. VBP follows only through the VBN
mirror and its own diode, whose pole was most of a period at ss. The footer changed within the edge
that the pulse corrected and the header one or two edges later, so the loop acted as a delayed
second-order loop rather than the first-order one that the model and the blocks bench assume. The
PFD and pump were not the cause: `python3 benches/pfd_cp_sweep.py --corner ss --reference 1GHz`
gave a charge slope of 0.96 of I_cp.

## Fix
CFFP, 80 fF times cspread from SUM to VBP in kielo_bias. SUM falls as the DAC current rises, so VBP
moves with the pulse as VBN does. The same run then read a step error of 11.8 % at ss, and 8.6 %
(from 12.7 %) at tt, 1 GHz, -50 ps, with the phase decaying by 0.73, 0.70, 0.61, 0.59 a cycle
(`python3 benches/kielo_bench.py loop --corner ss --fref 1e9 --wake-error -50`, commit a999f5e).

## The loop gain over the corners
With the pump's band legs all rvt on the lvt diode, as in the first cut, the blocks bench read a at
the band ends from 0.22 to 0.30 at tt, 0.31 to 0.38 at ss and 0.17 to 0.23 at ff, because the flat
reference no longer lowers g hot while the rvt legs still raise the pump current 1.72 times at ss
and lower it to 0.6 at ff. The ss loop then ran at a bandwidth ratio of 0.092 to 0.096 against the
specification's 0.1, and the ff loop at 600 MHz took up to 44 reference cycles to settle. Each leg is
now half rvt and half lvt at tt, and a reads 0.22 to 0.28 at tt, 0.26 to 0.31 at ss and 0.22 to 0.29
at ff (`python3 benches/kielo_bench.py blocks --corner C`, commit 47dd0bc).
