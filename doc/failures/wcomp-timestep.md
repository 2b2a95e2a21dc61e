# Window comparator: transient stops when an output switches

## What failed
The first tb_wcomp.sp runs stopped with "Timestep too small, trouble with node vc" as soon as ABOVE or BELOW switched, at tt, ss and ff. At ff the operating point itself failed with every node at NaN.

## Cause
There were two causes. The hysteresis switch was first placed on the drain side of the extra input fin, which left a node between two devices at exactly zero VDS while the switch was off. The operating point at ff did not converge with that node. Once the switch was moved to the source side, the operating point converged, but the transient still stopped at every output edge with a step ceiling of 0.1 ns or more, with trap or gear.

## Fix
The hysteresis switch sits between the extra fin and the tail. The testbench uses trap with a step ceiling of 10 ps, which runs at every corner. The bias testbench needs the same ceiling at ff, where a 20 ps ceiling stopped at the EN edge.

## Runs
build/bias_wcomp/tb_wcomp_{tt,ss,ff} with the earlier deck, build/bias_wcomp/tb_wcomp_tt/s5.sp to s11.sp (step ceilings of 0.1 ns, 10 ps and 1 ps), build/bias_wcomp/tb_bias_ff.
