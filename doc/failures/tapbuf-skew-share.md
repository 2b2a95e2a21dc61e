# Tap buffers: share of the tap 4 skew above 1.2 ps

## What failed

The buffers' part of the tap 4 skew on the combiner's path, b4 - (b0 + b8)/2, reads 1.28 ps rms at ss and -40 C and 1.38 ps at 125 C over 30 seeded samples with a second stage of 5 and 4 fins (`python3 benches/tapbuf_mismatch.py`, commit 16c03ce), against the 1.2 ps that the 3.5 ps skew target leaves them beside the line.

## Cause

Each buffer's delay error is 0.75 to 1.34 ps rms, most of it the first stage's switching point on the 2 mV/ps edge. The first stage keeps the 144 fins of gate (28 + 28 nmos, 44 + 44 pmos) that the line is sized against, and the tap 4 error takes three buffers, so it is about 1.22 times one buffer's error.

## Attempts

Series pairs of 36 and 56 fins (184 fins of gate) gave 1.15 ps cold and 1.26 ps hot, with the duty at 1 GHz at 49.5, 50.1 and 48.8% (tt, ss, ff) and 94 uW more at tt. That load is 28% more than the line is sized against, so the 144-fin stage was kept.

The second stage then went down to 3 fins a side to hold the duty at the crossings (doc/failures/tapbuf-crossing-duty.md). Its own threshold spread now shows on the first stage's output edge, and the share rose to 1.38 ps cold and 1.57 ps hot, with each buffer at 0.83 to 1.50 ps (commit 0d59dcb, and the same on commit 2bba195). This is the figure that stands. The 184-fin first stage would bring it back to about 1.2 and 1.4 ps if the line can take the load.

## Runs

`python3 benches/tapbuf_mismatch.py` and `python3 benches/combiner_run.py --no-wire` with each netlist.
