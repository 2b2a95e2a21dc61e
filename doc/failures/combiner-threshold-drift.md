# Combiner: pulse width follows the gate threshold over the corners

## What failed

With the line locked on the PFD path at 1 GHz (benches/line_spacing.py, build/before), the spine duty differed from the line's own duty by a different amount at each corner:

| Corner | Line duty, four cycles (%) | Spine duty, four cycles (%) |
|---|---|---|
| tt | 49.59 51.36 49.04 51.49 | 50.13 52.40 49.56 51.96 |
| ss | 49.57 50.93 49.21 49.93 | 53.95 55.47 53.46 54.16 |
| ff | 50.24 52.21 49.75 52.81 | 48.03 50.60 47.98 50.58 |

CKI carried the same error, so the buffer was not the cause.

## Cause

The taps cross mid-rail at about 2 mV/ps and take 300 ps from 10 to 90%, so a pulse gate whose threshold sits above mid-rail starts its pulse early on the falling TAP2jN and ends it late on the rising TAP(2j+1)P. Each millivolt of threshold moves the width by about 1 ps. A DC sweep of the rvt pulse gate (build/vm) put its threshold 2 to 7 mV above mid-rail at tt, 12 to 19 mV above at ss and 2 to 5 mV below at ff, so the pulses ran 12 ps long at ss. On the 80 ps ramps of benches/combiner_run.py the same gate had looked balanced.

The threshold of a CMOS gate follows the pmos to nmos strength ratio, which moves with temperature. A sweep of flavours and fins (build/vm/grid.py, tt, ss, ff and the two crossings) found no NOR2 whose threshold stays within 10 mV of mid-rail at every corner. A complementary NAND latched to the NOR, so that the two thresholds cancel, was tried with four sizes (build/cshape/var/L*). Its width still moved by 2 to 4%, and three of the four sizes stopped switching at ss.

## Fix

The pulse and dummy gates (N1 to N36) are slvt with 4-fin nmos and a 7-fin series pmos pair. Their width still sits below the line's half-cycle, but it moves by only about 1% over tt, ss and ff at both reference ends, because at this size the threshold and the corners' different tap slopes offset each other. The gates were chosen by replaying the taps of locked line runs, retimed to ideal spacing, into the combiner and buffer (CKI duty, build/cshape/run2 and run3):

| Gates | tt 1 GHz | ss 1 GHz | ff 1 GHz | tt 600 MHz | ss 600 MHz | ff 600 MHz |
|---|---|---|---|---|---|---|
| rvt 2 and 3 fins | 50.60 | 54.68 | 47.83 | 51.29 | 54.75 | 48.62 |
| slvt 4 and 7 fins | 48.99 | 49.19 | 47.92 | 49.36 | 48.91 | 48.16 |

The remaining shortfall of about 1% is taken up in the line by the header of kielo_dcell, now 290 fins instead of 296, so the rise is slower than the fall by as much as the combiner shortens the pulse. doc/sizing.md gives the spine duty at the six points.

## Runs

benches/line_spacing.py at 1 GHz and 600 MHz (build/before, build/t2, build/t3, build/final/spacing), the gate sweeps in build/vm and the replay runs in build/cshape.
