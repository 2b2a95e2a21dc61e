# Control logic outputs unknown after reset

## What failed

The first run of tests/logic/run_icarus.sh reported an unknown DAC code and unknown PRDATA during reset (4 failures of 134). Every other check passed.

## Cause

The testbench declared RST_N with an initial value of 0. An initialiser gives the signal no edge, so the flops, which reset on `negedge RST_N`, never saw their reset. The logic itself was correct.

## Fix

The testbench now leaves RST_N unknown at time 0 and drives it low 0.1 ns later, as a power-up reset would. A bench that starts the logic with RST_N already low (a cocotb bench that assigns it before the first time step, for example) must do the same. In the ngspice co-simulation the Icarus interface sets every input to 0 at the start, which is an edge from the undriven state, and tb_cosim.sp shows the reset codes (DAC 255, STBY_REQ high) at 10 ns.

## Run

tests/logic/run_icarus.sh, first run.
