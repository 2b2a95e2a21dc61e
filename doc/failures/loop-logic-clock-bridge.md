# Loop deck: the logic counted a different number of clock edges with each time step

## What failed
The same loop deck (tt, 600 MHz, band 4, code 47, wake after 8 logic cycles) released STBY at 36.6 ns with a step ceiling of 2, 3 or 5 ps and at 23.2 ns with 1 ps, although CLK_DIV rose every 6.67 ns from 3.22 ns in every run. With 1 ps the line never started after the wake: no fall of TAP0N followed, and the logic still asserted LOCK at 49.9 ns.

## Cause
The input bridges of the logic (adc_bridge) switched at 0.4 VDD and 0.6 VDD. An input between the two reads as unknown, and Verilog counts 0 to unknown and unknown to 1 as two rising edges. Whether a time point fell inside that band on a CLK_DIV edge depended on the step, so the logic counted some edges twice and ran its register writes and its standby count ahead of the clock. In the 1 ps run LINE_EN never rose, which fits a register of the logic left unknown by such an edge.

## Fix
The input bridges of the loop deck switch at VDD/2 for both levels, as tb_cosim.sp does. With the fix, ceilings of 1, 2, 3, 4 and 5 ps all release STBY at 49.9 ns, the eighth rise of CLK_DIV, the line starts at every ceiling, and the phase errors of the five runs agree within 0.5 ps (doc/failures/bench-step-ceiling.md).

## Runs
LOOP_DECK of benches/kielo_bench.py at tt, 600 MHz, band 4, code 47, run to 22 reference cycles after wake with ceilings of 1, 2, 3 and 5 ps before the fix (build/exp/loop_l1, loop_l2, loop_l3, loop_l5) and 1 to 5 ps after it (build/exp/loop_m1 to loop_m5). The 1 ps deck with CLK_DIV, STBY, AWAKE, LINE_EN and TAP0N written out is build/exp/diag1.
