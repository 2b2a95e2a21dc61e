# Pump testbench: transient stops with the PFD in the deck

## What failed
The deck that drives the pump from the PFD (tb_cp_pfd.sp) stopped at tt with "Timestep too small" at the fifth falling clock edge (8.50 ns). The failing node named by ngspice changed from run to run (venp, vddp, vmp). Trap and gear both failed. A deck with the PFD and its loads alone stopped the same way at 9.33 ns, and ran through once its clock started at 1.21 ns instead of 1 ns. With the pump added, the 1.21 ns clock stopped again at 8.72 ns.

## Cause
Not found. The circuit waveforms up to the failing time are clean, and the failure follows the clock edge rather than any circuit event.

## Fix
The deck runs with a 0.7 ps step and the clock at 1 ns. A 0.8 ps step ceiling also runs, and the two give the same charge per cycle within 3 %.

## Runs
build/pfd_cp/tb_cp_tt with the debug copies n.sp, s.sp, u.sp, only_pfd.sp, op2.sp, pg.sp, p2.sp, p3.sp, p4.sp and c1.sp, then benches/tb_cp.py at tt, ss and ff.
