# Loop: the first corrections after wake fall short of the pump charge

## What failed

At tt, 1 GHz and -50 ps the phase-step model missed the transistors by 21.8 % of the step, over the 20 % limit, while the other three tt runs agreed within 3 to 8 %. The phase error after wake ran -43.9, -39.4, -29.4, -20.5, -13.1, -8.5 ps and settled at -2.5 ps, so the first correction was 4.5 ps where the model, with a = 0.34 from the block runs, expects about 14 ps, and the later corrections were larger than the model's.

## Cause

The pump delivered the expected charge (the first DN pulse moved VC by 24.7 mV), and the edge launched with it saw the new VC in full. The first correction was small because the edge before it, the first edge after wake, was slow. The line delays of that run, each set against the tuning run's delay at the VC that the edge saw (band 1, code 87, 949.3, 993.5 and 1018.2 ps at VMID, VMID - 80 mV and VMID - 120 mV), were:

| Edge after wake | 0 | 1 | 2 | 3 | settled |
|---|---|---|---|---|---|
| Loop delay (ps) | 955.5 | 961.2 | 971.4 | 980.2 | 997.5 |
| Over the tuning run (ps) | +6.3 | -0.5 | -1.3 | -1.2 | +2.8 |

The +6.3 ps of edge 0 is the kick that the opening preset switch gave VMID, which the bias passed on to VBN and VBP while that edge crossed the line, and it is gone by edge 1 (doc/failures/loop-first-comparison-shift.md). The first difference lost those 6 ps. Two smaller effects remain after the fix.

1. K_line rises away from VMID. A quadratic through the three tuning points gives 0.51 ps/mV at VMID and 0.62 ps/mV at VMID - 100 mV, where the bench takes the block gain. The first corrections of a -50 ps step, taken near VMID, are therefore about a sixth smaller than the model's, and the last ones larger.
2. The loop's line runs 2 to 3 ps slower than the tuning deck at the same VC once the pump pulses every cycle, and about 1 ps faster while the first large pulses last (edges 1 to 3 above). This also shows on edge 0, which meets the first pump pulse as it reaches tap 8.

## Fix

The preset switch and the ladder of doc/failures/loop-first-comparison-shift.md. At tt, 1 GHz and -50 ps the phase error now runs -47.8, -38.6, -27.5, -18.4, -12.1, -8.0 ps, and the model agrees within 12.6 % of the step (clean-clone `signoff run` of commit 66be996), against 21.8 % before. Effects 1 and 2 are left as they are. Effect 1 is the current law of the cells (the delay follows 1 / I and the current is linear in VC), and it would belong in the model's gain, taken over the span the step covers. Effect 2 is open in the other note.

## Runs

Before: `python3 benches/kielo_bench.py loop --corner tt --fref 1e9 --wake-error -50` through a probing wrapper (/work/runs/wake_base_tt), which repeats the figures of `signoff sim signoff/kielo.toml loop --corner tt` on the earlier netlists. After: the same wrapper (/work/runs/wake_g6l4_tt_-50) and `signoff sim signoff/kielo.toml loop --corner tt -j 3 --out /work/runs/wake_tt`.
