# Tap buffers: spine duty over 53% at ff, 125 C and 0.665 V

## What failed

With the second stage at 5 fins (nmos) and 4 (pmos), the combiner's crossing run (`python3 benches/crossings.py --blocks combiner`, commit a2b0d0a) gave a spine duty of 53.22% at ff, 125 C and 0.665 V against the 47 to 53% of its criterion, and 47.51% at ss and -40 C, while tt, ss and ff read 49.68, 50.35 and 48.98%.

## Cause

The first stage's switching point follows temperature far more than process. A DC sweep of the slvt series pairs put it at +9.5 and +9.6 mV at 125 C (ss and ff) and at -0.7 and -2.3 mV at -40 C. The pulse gates' weak pull-up, which takes up the drift between ss and ff, shortens the pulses with the slow process, so at the crossings it adds to the drift where at the corners it cancels it. The spine duty moves by about 5.6 points from ss, -40 C to ff, 125 C whatever the second stage and pulse gate sizes.

## Attempts

| Pulse gate pmos, second stage nmos / pmos | tt | ss | ff | ss, -40 C | ff, 125 C, 0.665 V | ff, passives 1.2 | ss, passives 0.8 |
|---|---|---|---|---|---|---|---|
| 4, 5 / 4 | 49.68 | 50.35 | 48.98 | 47.51 | 53.22 | 48.49 | 52.25 |
| 5, 5 / 4 | 50.83 | 52.28 | 49.72 | 49.04 | 54.25 | 49.41 | 53.73 |
| 4, 4 / 4 | 49.17 | 49.58 | 48.60 | 46.98 | 52.60 | 48.09 | 51.52 |
| 4, 5 / 5 | 49.11 | 49.46 | 48.57 | 46.90 | 52.55 | 48.06 | 51.42 |
| 4, 4 / 3 | 50.05 | 50.94 | 49.22 | 47.93 | 53.60 | 48.75 | 52.77 |
| 4, 3 / 3 | 49.28 | 49.77 | 48.64 | 47.12 | 52.67 | 48.14 | 51.67 |
| 4, 3 / 2 | 50.87 | 52.20 | 49.77 | 48.87 | 54.42 | 49.35 | 53.89 |

All figures are the spine duty at 1 GHz in percent. With the merge and join gates then doubled (commit 2bba195) the last-but-one row reads 49.14, 49.96, 48.39, 47.26, 52.23, 48.05 and 51.38%, because the faster tree follows the corners less.

## Fix

The second stage has 3 fins a side (commit 0d59dcb). Every condition of the crossing run is then within 47 to 53%, with 0.12 points to spare at ss, -40 C, and 0.26 points since the merge gates were doubled. The corners read 49.14 (tt), 49.96 (ss) and 48.39% (ff) on commit 2bba195, so the worst corner moved from 1.02 to 1.61 points off 50%, over the 1.2 points that the combiner and output buffer have in the duty budget. A first stage whose switching point does not follow temperature would need single slvt devices at equal fins, which hold it within 2 mV over temperature but sit 18 mV below mid-rail and draw four times the power.

## Runs

`python3 benches/crossings.py --blocks combiner --conditions tt,ss,ff,ss_cold,ff_hot_lowv,ff_rc_high,ss_rc_low` with each netlist, and DC sweeps of the first stage with its load at the corners and crossings (build/trip).
