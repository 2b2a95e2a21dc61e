# Pump testbench: transient stops with the PFD in the deck

## What failed
The deck that drives the pump from the PFD (tb_cp_pfd.sp) stopped at tt with "Timestep too small" at the fifth falling clock edge (8.50 ns, later 8.72 ns after the clock was moved). The failing node named by ngspice changed from run to run (venp, vddp, vmp). Trap and gear both failed. The PFD alone with the same sources ran through.

## Cause
Not found. The circuit waveforms up to the failing time are clean, and the failure follows the clock edge rather than any circuit event.

## Fix
The deck runs with a 0.7 ps step. A 0.8 ps step ceiling also runs, and both give the same charge per cycle within 3 %. A 2 ps step runs as well but is not used.

## Runs
build/pfd_cp/tb_cp_tt with the debug copies n.sp, s.sp, u.sp, only_pfd.sp, op2.sp, pg.sp, p2.sp, p3.sp and p4.sp.
