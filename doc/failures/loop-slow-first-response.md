# Loop: the first corrections after wake fall short of the pump charge

## What failed

At tt, 1 GHz and -50 ps the phase-step model missed the transistors by 21.8 % of the step, over the 20 % limit, while the other three tt runs agreed within 3 to 8 %. The phase error after wake ran -43.9, -39.4, -29.4, -20.5, -13.1, -8.5 ps and settled at -2.5 ps, so the first correction was 4.5 ps where the model, with a = 0.34 from the block runs, expects about 14 ps, and the later corrections were larger than the model's.

## Cause

Not isolated. The pump delivered the expected charge: the first DN pulse was 45.8 ps wider than the reset pulse and moved VC by 24.7 mV, the second by 21 mV. The edge launched with the first pulse (tap 0 at 4.030 ns after STBY fell, the pulse from 4.044 to 4.147 ns) came out only 4.5 ps later, where K_line of 0.617 ps/mV and a bias that follows within about 150 ps predict about 12 ps. Over the whole step, VC fell by about 82 mV and the phase moved by 41 ps, an average K_line of 0.50 ps/mV against 0.617 ps/mV measured at the locked point. Two effects therefore add up: K_line rises by about a fifth from VMID to VMID - 82 mV, which the block gain taken at the locked point does not see, and part of the VC step reaches the line's delay only over the next two or three edges, which the step bench (`benches/bias_step.py`, edge 0 sharing 1.00 to 1.05 of the change) does not show. The slow part was not found in this revision.

## Fix

None yet. The block gain should be taken over the VC span that the step covers, and the loop deck's bias nodes and starved rails compared edge by edge with those of the step bench.

## Runs

`signoff sim signoff/kielo.toml loop --corner tt` (build/signoff/kielo.sim.loop/spec/loop/tt_fref_1000000000.0_wake_error_ps_-50), with the pulse widths and VC read from its loop/loop.txt.
