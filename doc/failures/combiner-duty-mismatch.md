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
Not fixed. The pulse gates need their own impedance level scaling. To bring the combiner's part under 0.5 point, the gate thresholds must spread by about 2 mV, which takes 25 to 50 times the fins, and that much more tap load moves the bands. The tap slope could instead be made steeper with a buffer stage ahead of each gate, which adds its own mismatch and delay.

## Runs
`signoff sim signoff/kielo.toml mismatch -j 2` on commit 20fa0a3 (/work/runs/mismatch_ss). The split into line and combiner parts was computed from the waveforms of the same run folders.
