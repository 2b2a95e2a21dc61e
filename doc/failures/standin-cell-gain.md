# Behavioural delay cell ignored its bias current

## What failed
In the bring-up loop on behavioural stand-ins (tt, 600 MHz), the control voltage climbed from 0.35 V to 0.59 V over twenty reference cycles while the phase error stayed near +190 ps. The line delay (tap 0 to tap 8) stayed at 1.84 to 1.88 ns whatever the stand-in bias current was.

## Cause
The stand-in cell charged its output through a soft tanh switch and added the band load through a `ddt()` current source. The switch's own transition set most of the delay, so the delay hardly moved with the current. The first run also showed a flop stand-in whose digital node names (`q`, `qb`) were the same as its ports (`Q`, `QB`) in SPICE's case-blind namespace, which left its outputs at the bridge's undefined level.

## Fix
The flop stand-ins use distinct digital node names. The stand-in cell was not worth refining: the loop's sign, the standby sequencing (line gate, PFD release after the first tap 0 edge) and the pairing of tap 8 with the next tap 0 were seen to work in that run, and the transistor blocks replaced the stand-ins from there on.
