# PFD and pump: net charge at zero error off zero and growing with VC

## What failed
With the replica-biased pump matched within 0.13 % and the PFD as it was, the PFD and pump bench read a net charge at zero phase error of +4.4, +2.3 and +2.9 ps of I_cp at tt with VC at VMID - 100 mV, VMID and VMID + 100 mV, +3.9, +1.9 and +3.0 ps at ss and +4.6, +2.4 and +3.7 ps at ff, against the 1.5 ps of the project's row.

## Cause
Three parts, taken apart with the bench and with scratch decks that replay the recorded PFD outputs into the pump alone:

1. UPB and DNB (two inverters) led UP and DN (a transmission gate and an inverter) by 1 to 5 ps, so both pairs crossed low (0.24 V) at the start of a pulse and high (0.45 to 0.51 V) at its end. The DN sink was then cut off at the start and the UP source at the end of every pulse. Ideal drives with mid-rail crossings gave -0.6 to +0.2 ps into the same pump at every corner and offset.
2. The dummy follower sat 5 to 12 mV above VC at VMID and below, and each source shared its drain charge with VC by that offset. An ideal follower took 1.2 ps off at VMID - 100 mV and 0.5 ps at VMID at tt.
3. At VMID + 100 mV the nmos pair still crosses below the level where both switches conduct, which adds about 1 ps that the other parts do not cancel.

## Attempts
Every row is the bench at tt, ss and ff and VMID - 100, 0 and +100 mV (`python3 benches/pfd_cp.py`, scratch copies of the netlists). UPB n/p are the fins of N27/N28 (mirrored in N52/N51), UP n/p those of N31/N32 (mirrored in N56/N55), up_q n/p those of N25/N26 (mirrored in N50/N49).

| UPB n/p | UP n/p | up_q n/p | Follower | Worst (ps) | Range (ps) |
|---|---|---|---|---|---|
| 6/6 | 10/10 | 6/6 | single | 4.64 | +1.86 to +4.64 |
| 3/3 | 10/10 | 6/6 | single | 2.21 | +0.83 to +2.21 |
| 2/3 | 10/10 | 6/6 | single | 4.19 | -4.19 to -0.73 |
| 4/5 | 10/10 | 6/6 | series pairs | 2.05 | -1.08 to +2.05 |
| 4/5 | 12/10 | 6/6 | series pairs | 2.29 | -2.29 to +1.97 |
| 6/3 | 12/6 | 6/6 | series pairs | 4.09 | +2.11 to +4.09 |
| 6/3 | 12/6 | 5/5 | series pairs | 2.49 | +0.55 to +2.49 |
| 6/3 | 12/6 | 4/4 | series pairs | 2.55 | -2.55 to +0.42 |
| 6/3 | 12/6 | 6/5 | series pairs | 1.86 | -0.40 to +1.86 |
| 6/3 | 12/7 | 6/5 | series pairs | 2.35 | +0.92 to +2.35 |
| 4/3 | 12/8 | 6/5 | series pairs | 1.64 | -1.64 to +0.54 |
| 5/3 | 13/7 | 6/5 | series pairs | 1.39 | -1.31 to +1.39 |
| 5/3 | 12/7 | 6/5 | series pairs | 1.39 | -0.74 to +1.39 |

The uneven final inverters make both pairs cross on the side where their switches conduct, and the weaker pull-up of up_q (and pull-down of dn_q) delays the fall of UPB and the rise of DNB, which sets the middle of the range. One fin in those stages moves the charge by 1 to 4 ps, so the range cannot be centred more finely with these devices.

## Fix
The last row is kept, with the follower's devices as series pairs. The net charge is -0.74 to +1.39 ps over the nine points, and the worst is at ff and VMID with 0.11 ps to spare. Channel-charge dummies on VC and on the dummy node (four 24-fin devices driven by UP, DNB, UPB and DN) moved the charge by about -0.7 ps and the VC kick by a third, and were not kept.

## In the loop
The charge left at zero error is a charge (about +0.07 to +0.09 fC at ff), so it weighs more where a band runs the pump at a lower current. At ff and 600 MHz (band 4, code 40, 28 uA) the PFD and pump give +3.6 ps of I_cp and the loop settles at -4.85 and -4.00 ps for the two wake signs. At ff and 1 GHz they give +1.01 ps at VMID + 113 mV (band 2, code 113) and +0.28 ps at VMID - 103 mV (band 1, code 80), and the loop settles 1.38 ps apart (-1.45 and -0.07 ps), over the 1 ps aimed at. The other 0.65 ps of that spread was not traced.

## Runs
The bench and the scratch copies on the netlists of commit d474053 and then of commit 13f9b30, which holds the kept version (`signoff sim signoff/kielo.toml pfd_cp --corner C` on commit 1235bc1 for the final figures in doc/pfd_cp.md).
