# Output buffer: spine does not settle at ss

## What failed
The first buffer was a NAND2 gate and one 24-fin inverter. At ss and 4 GHz, Y reached only 0.613 V of 0.665 V, its 10 to 90 % rise took 107 ps, and the duty at Y was 48.0 % while CKI was at 50.8 %.

## Cause
One stage of 24 fins is too weak for 60 fF (50 fF times cspread) within a 125 ps half cycle at ss, so each edge started from a different level.

## Fix
The buffer is a NAND2 and three inverters tapered by about 3 (7, 18 and 46 fins on each side). A first taper with pmos sized 4 to 3 over nmos stretched the high time by 4 to 5 ps, so nmos and pmos now have equal fins. The duty at Y is 50.2 % at tt, 49.9 % at ss and 50.0 % at ff (4 GHz).

## Runs
benches/combiner_run.py, run folders build/combiner/ss_1000ps and build/combiner/tt_1000ps.
