# Bias: the stand-in line drifts 10 % with a VDD-proportional current

## What failed
With the compensated reference, I/VDD of the current into VBN stays within 1.0 to 2.0 % of its
middle over -40 to 125 C and 0.665 to 0.735 V at every process corner and code. The stand-in
line of benches/bias_drift.py (8 pseudo-differential starved inverters, series-pair starve
devices of 384 fins, 100 fF a side) still moves its delay at code 128 by +-10.1 % at tt, 9.6 % at
ss and 10.1 % at ff (a ratio of 1.21 to 1.23), against 5 % for the locked line
(`python3 benches/bias_drift.py`, 6b81257).

## Cause
The delay falls by about 10 % from 0.665 to 0.735 V and by about 9 % from -40 to 125 C at every
corner. A starved stage begins to switch once its input passes the threshold of its own input
device, not mid-supply, so its delay is about C times that threshold over I. A current that
follows VDD then shortens the delay with the supply, and the falling threshold shortens it hot.

## Open
This is the stand-in's law, not the new cell's. The delay cell must make its delay follow its
swing (VDD) over I, or the reference must follow the cell's own law, which needs a reference
voltage that does not follow VDD. The final drift comes from the real line.

## Outcome
The real line needs a current that falls by about 0.16 %/K and barely follows VDD, and the
reference now takes VR from a diode to give it. The stand-in line then spreads by 6.9 to 7.4 %
(`python3 benches/bias_drift.py`, f0833c9), while the real line at band 2 and code 128 holds
within +-1.2 % (doc/failures/bias-line-drift-fixed-codes.md).

