# Pump: skewed steering pairs raised the static error

## What failed
A first attempt to keep every current source conducting made UPB lead UP by about 4.6 ps and DNB lead DN (stronger UPB driver, weaker DNB driver). The static error at tt and 1 GHz rose from 1.5 ps to 4.1 ps, and a variant with DNB lagging DN gave 2.2 to 2.7 ps. These runs used the solver's default tolerance, good to about 0.6 ps (pfd-cp-bench-resolution.md), which does not explain the rise.

## Cause
The pmos switches turn over near 0.2 V and the nmos switches near 0.5 V, not at mid-rail, so a pair that crosses early on one side and late on the other gives the UP and DN windows different lengths. The charge also follows the edge rates of the gate signals, not only their crossing times, because the channel charge of the 24-fin switches divides between VC and the source drain by the speed of each edge.

## Fix
Both pairs use the same structure and sizes (UPB and DNB through two 6-fin inverters, UP and DN through a 2-fin transmission gate and a 10-fin inverter). At mid-rail the complement leads by 1.4 to 2.8 ps at the start of a pulse and 2.3 to 6.6 ps at its end, the same way on both sides, and the static error is -0.64 to +0.75 ps over the corners. A 3-fin transmission gate, which brings the crossings within 1.3 ps, moved the error by +0.4 to +0.9 ps at the three corners and did not lower the worst one.

## Runs
build/exp/q1 (variants at tt, three phase errors), build/exp/var_tg3 at tt, ss and ff, then `python3 benches/pfd_cp_sweep.py --corner tt|ss|ff` (build/pfd_cp_sweep).
