# PFD and pump: static phase error under mismatch

## What failed
With the specification's mismatch (25 mV over the root of nfin) on every device of kielo_pfd and kielo_cp, the zero-charge phase of the replica-biased pump spread by 15.9, 17.3 and 15.3 ps rms at tt, ss and ff over 20 seeded samples, and 10, 12 and 10 of them lay beyond the 10 ps limit (worst -34.5 ps at ss). The nominal PFD and pump read within 1.5 ps, and the loop and PFD and pump benches ran nominal devices only, so neither showed it.

In the loop at tt and 1 GHz, a sample at -20.8 ps in the bench settled at -18.5 ps with a fourth output cycle of 45.6 % duty, and a sample at +27.4 ps ran VC out of its span and never locked. On the calibrated pump they settle at -2.63 and +0.27 ps (doc/failures/pfd-cp-mismatch-loop.md).

## Cause
The amplifier set the UP source so that a quarter-size replica of the output branch balanced, not the DN sink itself. The replica's devices (12 and 16 fins) and the output branch's run in weak inversion, where gm/ID is near 30 /V, so their offsets parted UP and DN by 15 to 23 % rms. That difference reached VC over the reset overlap (51 ps at tt, 75 ps at ss), and through the dummy node, which took the difference while both sources were idle and which the follower held off VC by it, so every switching shared the sources' drain charge with VC. With offsets on the PFD alone, the same bench read 2.6 ps rms at tt (worst 6.0 ps), so the pump set most of the spread.

## Fix
The pump now trims its UP source on its own output branch. Both idle sources flow into the dummy node, which integrates UP - DN, and an amplifier that compares the dummy node with VC moves the UP source's gate until the dummy node sits at VC (doc/pfd_cp.md). The replica, the follower and the bleed are gone, and kielo_cp has 40 devices instead of 47. What is left is the PFD's timing and the amplifier's offset, about 4.5 mV sigma at 0.15 ps a mV. The change of the pump exposed a trend of the net charge over VC, which the PFD's output stage now flattens (doc/failures/cp-calibrated-net-charge-trend.md). The row `static_phase_mismatch` holds the rms to 10 ps at tt, ss and ff.

## Runs
`python3 benches/pfd_cp_mismatch.py --corner C` on commit 5bd512e gave the figures before the fix. The PFD-only figure came from the same bench with its cell list cut to kielo_pfd in a scratch copy.
