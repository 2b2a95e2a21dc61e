# PFD testbench: no operating point at ff

## What failed
The first offset sweep (13 PFDs and one enable copy in one deck) failed at ff with "Timestep too small, initial timepoint". Dynamic gmin stepping, true gmin stepping and source stepping all failed. At tt and ss the same deck converged after gmin stepping.

## Cause
Every PFD holds three latches per side, and the operating point with EN high from time zero has no preferred state, so the solver had to pick one for 14 copies at once.

## Fix
The testbench ramps VDD from 0 to the corner supply in 0.1 ns and holds EN low until 0.2 ns, so the latches start from the reset state. The measurements skip the first 0.3 ns because the outputs can glitch while the supply ramps (DN crossed mid-rail at 90 ps in the enable copy at ff).

## Runs
benches/tb_pfd.py at ff, build/pfd_cp/tb_pfd_ff.
