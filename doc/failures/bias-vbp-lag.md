# Bias: VBP lags a VC step by about 1 ns on the new diodes

## What failed
With the series-pair diodes of one I_D (48 uA at tt), VBN still followed a 30 mV VC step within
30 to 61 ps (t63) through CFF, but VBP took 1.09 ns at tt and 1.96 ns at ss. The edge launched
with the step saw 0.67 of the final delay change at tt and 0.69 at ss, against 1.00 to 1.07 on
the first-cut bias (`python3 benches/bias_step.py --corner {tt,ss} --fref 1e9 --levels
0,30,0,-30,0 --jobs 1`, working tree on 1f21c83, with the present delay cell).

## Cause
The header diode is fixed at 16 fins a device and one I_D, a quarter of the first-cut current
in a quarter of the fins, while VBP still carries the line's 300 fF, the reference buffer's filter
and the starve gates. Its pole moved from about 0.15 ns to 1 to 2 ns.

## Attempts
| CFF | Share seen by edge 0, 1 GHz | Edges 1 to 3 | VBP t63 | Runs |
|---|---|---|---|---|
| 40 fF | 0.67 to 0.68 (tt), 0.69 to 0.72 (ss) | 0.75 to 0.91 | 1091 ps (tt), 1957 ps (ss) | as above |
| 100 fF | 0.92 to 1.19 (ss) | up to 1.26 | 913 ps (ss) | same command with `--bias` on the 100 fF netlist |
| 80 fF, kept | 1.03 to 1.15 (tt), 0.90 to 1.08 (ss), 1.13 to 1.16 (ff) | up to 1.18 (tt), 1.11 (ss), 1.27 (ff) | 447 ps (tt), 1010 ps (ss), 216 ps (ff) | same command at tt, ss and ff on 6b81257 |

A larger CFF makes VBN jump past its final change, so the footer's extra current drives VBP
while the header diode catches up. This balances the first edges but depends on the ratio of the
VBN and VBP poles, which the new cell will set. A faster VBP needs more current in the header
diode, which the contract fixes, or a fast path of its own onto VBP.
