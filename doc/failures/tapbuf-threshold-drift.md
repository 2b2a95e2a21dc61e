# Tap buffers: first stage switching point moves the duty over the corners

## What failed

With an rvt first stage of 72 fins a side, the combiner bench (`python3 benches/combiner_run.py`, taps of 2 mV/ps from a line tap's load) gave a spine duty of 52.3% at ss and 47.4% at ff at 1 GHz, about 5 points apart. The buffer delay of a falling tap (0N) and a rising tap (1P) differed by +7 ps at ss and -9 ps at ff.

## Cause

Each pulse runs from a falling N tap to a rising P tap, so an offset of the first stage's switching point from mid-rail moves the start and the end of the pulse in opposite directions, about 1 ps a millivolt on the line's edge. A DC sweep of the 72/72 rvt inverter put its switching point at -2.5 mV (tt), +6.0 mV (ss) and -9.3 mV (ff). The pmos to nmos strength ratio moves with process and temperature, and the sign-off corners pair them so that the two add.

## Attempts

| First stage | Switching point, tt / ss / ff (mV) | Duty at 1 GHz, tt / ss / ff (%) | Combiner power, tt 1 GHz (uW) |
|---|---|---|---|
| rvt 72 / 72 | -2.5 / +6.0 / -9.3 | 49.7 / 52.3 / 47.4 | 201 |
| rvt 60 / 84, pulse gate pmos 3 fins, second stage 6 / 4 | | 49.7 / 51.2 / 48.0 | 198 |
| slvt 62 / 82 | -2.3 / +3.3 / -5.4 | 50.0 / 51.2 / 49.1 | 1535 |
| slvt series pairs 28 / 44, pulse gate pmos 4 fins, second stage 5 / 4 | +2.0 / +9.5 / -2.3 | 49.7 / 50.4 / 49.0 | 375 |
| the same, second stage 3 / 3 | | 49.3 / 49.8 / 48.6 | 374 |

Single slvt devices hold the point best but draw four times the power through the slow edge. Series pairs of slvt devices cut that current, and the pulse gates' 4-fin pmos pair, whose slow rise shortens the pulses most at ss, takes up most of their remaining drift. The row before last is the netlist of commit 16c03ce. The second stage went down to 3 fins a side in commit 0d59dcb to hold the duty at the crossings (doc/failures/tapbuf-crossing-duty.md).

## Still open

The duty still follows temperature at the crossings (doc/failures/tapbuf-crossing-duty.md).

## Runs

`python3 benches/combiner_run.py` with each netlist, and DC sweeps of the first stage with a 4-fin load at the corners and crossings (build/trip).
