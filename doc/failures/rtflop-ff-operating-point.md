# Operating point at ff with the clear asserted

## What failed

tb_rtflop.sp at ff (0.735 V, -40 C) stopped at the first transient because the operating point did not converge. Dynamic gmin stepping, true gmin stepping and source stepping all failed and every node came out as NaN (build/flops/rtflop_ff, first run). The same deck converged at tt and ss, and `.options gmin=1e-15` did not help (build/flops/dbg/ff/op3.sp).

## Cause

The deck held RN low at time zero. With RN low and the master node low, both devices of each NAND stack are off, and at -40 C the node between them is defined only by leakage. The cause was not isolated further, but the operating point converged at once with RN high (build/flops/dbg/ff/op2.sp).

## Fix

The bench holds RN high for the operating point and pulses it low from 2 ps to 20 ps, which clears every flop before the first clock edge. A top-level deck that starts with RST_N or the retimed standby low at ff may meet the same problem, and it can use the same short clear pulse.
