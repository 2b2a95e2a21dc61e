# Mismatch bench: no operating point at ss and -40 C with the sparse solver

## What failed
The first sample deck of benches/mismatch.py (flattened line, reference buffer and combiner, kielo_bias, PFD and pump) found no operating point at ss and -40 C. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed after about 3 minutes of one core, and every node came out as NaN. The same deck at 125 C converged by dynamic gmin stepping in 5 s.

| Attempt at -40 C | Result |
|---|---|
| `.op` as drawn | fails |
| `.nodeset` on every node at a 125 C solution | fails |
| `.nodeset` on every node at the -40 C point of a `.dc temp 125 -40 -55` sweep, which converged | fails |
| start from a supply ramp, REF held low, 20 ps ceiling | stops on its time step at 160 ps |
| `.options klu` | converges by dynamic gmin stepping in 8 s |

## Cause
As in doc/failures/line-ff-operating-point.md, the failure lies in the continuation of the sparse solver on the -40 C models. Even the exact solution given as a node set did not converge, while the temperature sweep, which starts every point from the one before, did. The exact step that fails was not isolated.

## Fix
The bench's decks use KLU. Each sample then starts from the clean line's operating point as a node set, which brings Newton to the sample's own operating point in 5 iterations instead of about 1000, and gives the same tap times to 0.001 ps. KLU refuses a node set on a node that a source drives (VC here), so those nodes get none.

## Runs
/work/runs/mismatch_proto/a/opcold (op.log, op3.log, dct.log, op4.log, op5.log) and rampcold, and the node-set comparison in /work/runs/mismatch_try_hot/sample_01.

## Later failure: KLU at -40 C with the lower window ladder
With the window ladder of kielo_bias lowered to a quarter of its resistance, the first deck at ss and -40 C found no operating point with KLU either, and the cold run of the clean-clone `signoff run` of commit 66be996 stopped. The deck now starts from a quiet transient where the operating point fails (optran, 5 ps steps, then 2 ps), as the tuning decks do at ff. A quiet start of 4 ns left the bias short at -40 C, so the first edge took 350 ps to reach tap 0 and the line ran 25 % slow; after 12 and 25 ns the tap times agreed, so the bench gives the quiet start 12 ns. Only the runs before the clean line's operating point is known start this way, and the samples start from that point as a node set. Runs: the probe deck with optran over 4, 12 and 25 ns in /work/runs/mm_optran and /work/runs/mmq_*, and the cold bench with the fix in `signoff sim signoff/kielo.toml mismatch --at temp=-40` on commit 9007bb7 (/work/runs/fig3_mm, 641 s of one core, the same figures as before).
