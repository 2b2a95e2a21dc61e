# Combiner: output duty spreads by 2 to 4 points under mismatch

## What failed
In the mismatch bench (benches/mismatch.py, 30 seeded samples at ss and 600 MHz), the duty of each output cycle at CKI, taken over a quarter of the sample's own line delay, has a sigma of 2.2 to 2.6 points at -40 C and 2.7 to 3.8 points at 125 C. The worst sample is 6.9 and 7.5 points off 50%. The duty_cycle row (3% at 1 GHz) is judged on the clean loop, so no row sees this.

| Temperature | Line part, sigma (points) | Combiner part, sigma (points) | CKI duty, sigma (points) |
|---|---|---|---|
| -40 C | 1.2 to 1.5 | 1.4 to 2.1 | 2.2 to 2.6 |
| 125 C | 0.5 to 0.8 | 2.5 to 3.6 | 2.7 to 3.8 |

The line part is each cycle's high time from the tap times (TAP2jN fall to TAP(2j+1)P rise), and the combiner part is the CKI duty less the line part, per sample and cycle.

## Cause
The pulse gates of kielo_combiner are slvt devices of 4 fins (nmos) and 7 fins (pmos), whose threshold offsets are 12.5 and 9.4 mV rms. The taps cross mid-rail at about 2 mV/ps, so every millivolt of gate threshold moves a pulse edge by about 1 ps (doc/failures/combiner-threshold-drift.md), about 10 ps rms on each pulse, which is 2.5 points of a 417 ps cycle. The line's own part is the header and footer mismatch of design review R16, larger cold.

## Fix
Every tap, P and N, now passes a buffer ahead of the pulse gates (doc/combiner.md), so the 4-fin pulse gates see edges of 33 to 90 mV/ps and move a pulse edge by 0.15 to 0.4 ps for 12 mV of threshold. Only the buffer's first stage sees the slow tap edge. The buffers, combiner and output buffer alone, driven by ideal taps of a line locked at 600 MHz, first spread the duty by 0.51 to 0.72 points a cycle at ss and -40 C and 0.59 to 0.82 points at 125 C over the same 30 seeds. Offsets on the merge and join gates alone gave 0.39 to 0.65 points, so those gates were doubled, and the spread is now 0.39 to 0.61 points cold and 0.44 to 0.69 points hot (`python3 benches/tapbuf_mismatch.py`, commit 2bba195).

## Still open
On the whole line's mismatch bench (`signoff sim signoff/kielo.toml mismatch --corner ss -j 2`, commit 2bba195) the duty spreads by 1.32 to 1.77 points a cycle at -40 C and 1.01 to 1.27 points at 125 C, against 2.2 to 3.8 points before the buffers. The line's own part of 1.2 to 1.5 points cold is not changed by the buffers and alone exceeds the 1 point.

## On the coupled line
With the coupled delay cell, its series-pair starve devices and header pairs 7 % over the footers,
the whole line's mismatch bench reads a duty spread of 0.53, 0.63, 0.91 and 0.66 points for cycles 0
to 3 at -40 C and 0.69, 0.78, 1.13 and 0.80 points at 125 C (the clean-clone `signoff run
signoff/kielo.toml` of commit 616a383, 30 samples at ss and 600 MHz). Three changes have been made
and measured against it: the tap buffers, the doubled merge and join gates, and the coupled line.
Cycle 2 at 125 C still misses the 1 point of the project's row (pending `kielo:spec:duty_sigma_mismatch`).

## Runs
`signoff sim signoff/kielo.toml mismatch -j 2` on commit 20fa0a3 (/work/runs/mismatch_ss). The split into line and combiner parts was computed from the waveforms of the same run folders.
