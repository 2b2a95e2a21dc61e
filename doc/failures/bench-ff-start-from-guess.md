# Benches: the ff operating point from an earlier run's node voltages

## What failed
Every ff tuning run starts from a quiet transient of 4 ns in 2 ps steps, which takes about 22 s of one core, a third of a gain run (doc/failures/line-ff-operating-point.md). The quiet start was to be paid once a bench run: a later run would take the node voltages at the start of the run before (ngspice prints them as the initial transient solution) as node sets, and search its operating point from there, as benches/mismatch.py does with the clean line's point. None of the tries saved time without moving a figure.

| Guess for the operating point, ff | Search | Result |
|---|---|---|
| gain run of band 0, code 0, from its own quiet start | Newton only (gminsteps=0, srcsteps=0) | fails, and ngspice's own transient start then stops on its time step |
| the same | as drawn (dynamic gmin stepping) | converges, 8 s in all against 22 s for the quiet start |
| gain run of band 0, code 0, for the gain run of band 1, code 0 | as drawn | dynamic gmin, true gmin and source stepping all fail, 23 s lost before the quiet start |
| band-end run of band 0, code 0 (line gate open, VC at VMID), for the gain run of band 0, code 0 | as drawn | converges, first edge off steady +1.234 ps against +1.151 ps from the quiet start, edges within 0.1 ps |

Only a run of the same band, code and gate could reuse its own point, and no two runs of the blocks bench share all three. The gain run from the band-end run's point took 101 s of one core against 72 s from the quiet start (the machine was running other simulations meanwhile, so the CPU figures are rough), and its first edge moved by 0.08 ps, which is not well under the 0.1 ps that the start may move it.

## Cause
The continuation of ngspice fails on the -40 C models from every start but one close to the answer, as in doc/failures/line-ff-operating-point.md. A point 4 ns after a quiet start is not a DC point either. The nodes held only by leakage (the idle pump and PFD stacks) are still moving then, so the operating point that Newton finds differs from the quiet start's, and the first edge with it.

## Fix
None. Every ff tuning run keeps its own quiet start, and the bench starts it with the step and ceiling known to work there (2 ps steps, 3 ps ceiling), so no run pays for a start that fails.

## Runs
The runs are tuning_run calls of benches/kielo_bench.py with a node-set guess added to the deck, in /work/runs/blockscpu2_exp: ff_g0_same (Newton only, its own point), ff_g1_p_guess (Newton only, band 1 at its band-end period from band 0's point, which fails too), gtest (the same deck with the stepping as drawn, run by hand to 0.21 ns), ff_g1_guess (band 1 from band 0), ff_g0_fromend2 (band 0 from the clean-clone CI's band-end run of commit e654d38), against ff_g0_base (quiet start). The quiet start's own cost is from qcost, the gain deck of ff_g0_base stopped at 0.21 ns, with 2 and 5 ps steps (22 and 12 s).
