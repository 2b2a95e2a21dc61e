# Bias: no operating point with EN low at -40 C

## What failed
tb_bias.sp and the power-down point of benches/bias_sweep.py stopped at ff with "Transient op
failed" and "source stepping failed" once the reference, the DAC cascode and the mirrors became
series pairs (`python3 benches/bias_settle.py --corner ff`, `python3 benches/bias_sweep.py
--corner ff`, working tree on 1f21c83).

## Cause
With EN low every mirror gate is parked, so the middle node of each series pair and the drains
of the followers and the start copies sit between two off devices. At -40 C their leakage is too
small for gmin stepping to find a solution.

## Fix
The benches start the parked state from a supply ramp at zero (`uic`) instead of an operating
point, as the loop deck does. tb_bias.sp ramps the supply with EN low and raises EN at 2 ns, and
the sweep takes its power-down figures at the end of a 30 ns transient. The enabled bias has an
operating point at every corner and crossing. A keeper on each parked node would cost about
twenty devices, and no bench needs the parked operating point.
